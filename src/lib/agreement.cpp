#include "agreement.hpp"

#include <algorithm>
#include <cmath>
#include <string>

#include "input_error.hpp"

double Series::at(double t) const {
  const auto after = std::upper_bound(time.begin(), time.end(), t);
  if (after == time.begin() || (after == time.end() && t > time.back()))
    throw InputError("time " + std::to_string(t) + " s is outside the series");
  if (after == time.end()) return value.back();
  const std::size_t i = after - time.begin();
  const double span = time[i] - time[i - 1];
  const double x = span > 0.0 ? (t - time[i - 1]) / span : 1.0;
  return value[i - 1] + x * (value[i] - value[i - 1]);
}

namespace {

void check_cover(const Series& series, const char* name, double from, double to, double max_gap) {
  if (series.time.size() < 2 || series.time.size() != series.value.size())
    throw InputError(std::string(name) + " series has fewer than two samples");
  if (series.time.front() > from || series.time.back() < to)
    throw InputError(std::string(name) + " series covers " + std::to_string(series.time.front()) + " to " +
                     std::to_string(series.time.back()) + " s, not the window " + std::to_string(from) + " to " +
                     std::to_string(to) + " s");
  for (std::size_t i = 1; i < series.time.size(); ++i) {
    if (series.time[i] < series.time[i - 1]) throw InputError(std::string(name) + " series goes back in time");
    if (series.time[i] > from && series.time[i - 1] < to && series.time[i] - series.time[i - 1] > max_gap)
      throw InputError(std::string(name) + " series has a gap of " +
                       std::to_string(series.time[i] - series.time[i - 1]) + " s at " +
                       std::to_string(series.time[i - 1]) + " s");
  }
}

}  // namespace

Agreement compare_series(const Series& model, const Series& transistor, double from, double to, Baseline baseline,
                         double period, double step, double max_gap) {
  if (!(to > from)) throw InputError("the window must end after it starts");
  if (!(step > 0.0) || (to - from) / step > 1e8) throw InputError("the step must be positive and give at most 1e8 samples");
  if (!(period > 0.0) || period > to - from) throw InputError("the averaging period must lie inside the window");
  check_cover(model, "model", from, to, max_gap);
  check_cover(transistor, "transistor", from, to, max_gap);

  // Trapezoid sums on a uniform grid, so both series weigh time alike.
  const int intervals = static_cast<int>(std::ceil((to - from) / step));
  const double h = (to - from) / intervals;
  const auto integrate = [&](double start, int count, auto&& f) {
    double sum = 0.0;
    for (int k = 0; k <= count; ++k) sum += (k == 0 || k == count ? 0.5 : 1.0) * f(start + k * h);
    return sum * h;
  };

  // BASELINE
  double level = transistor.at(from);
  if (baseline == Baseline::final) {
    const int count = std::max(1, static_cast<int>(std::round(period / h)));
    level = integrate(to - count * h, count, [&](double t) { return transistor.at(t); }) / (count * h);
  }

  // RMS
  const double difference =
      integrate(from, intervals, [&](double t) { return std::pow(model.at(t) - transistor.at(t), 2); });
  const double excursion = integrate(from, intervals, [&](double t) { return std::pow(transistor.at(t) - level, 2); });
  const double span = to - from;
  const double difference_rms = std::sqrt(difference / span);
  const double excursion_rms = std::sqrt(excursion / span);
  if (!(excursion_rms > 1e-9))
    throw InputError("the transistors' signal does not move from its baseline, so agreement has no scale");
  return {100.0 * difference_rms / excursion_rms, difference_rms, excursion_rms, level, intervals + 1};
}

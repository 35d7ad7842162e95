#include "crossing.hpp"

namespace {

// The cubic through four samples, evaluated at t.
double lagrange(const double* times, const double* values, double t) {
  double sum = 0.0;
  for (int j = 0; j < 4; ++j) {
    double weight = 1.0;
    for (int k = 0; k < 4; ++k)
      if (k != j) weight *= (t - times[k]) / (times[j] - times[k]);
    sum += values[j] * weight;
  }
  return sum;
}

std::vector<double> find_crossings(const std::vector<double>& time, const std::vector<double>& value, double level,
                                   Edge edge, double from, double to, bool cubic) {
  const double sign = edge == Edge::rising ? 1.0 : -1.0;
  std::vector<double> result;
  for (std::size_t i = 1; i < time.size(); ++i) {
    const double before = sign * (value[i - 1] - level);
    const double after = sign * (value[i] - level);
    if (!(before < 0.0 && after >= 0.0)) continue;

    double t = time[i - 1] + (time[i] - time[i - 1]) * before / (before - after);
    if (cubic && i >= 2 && i + 1 < time.size()) {
      const double times[4] = {time[i - 2], time[i - 1], time[i], time[i + 1]};
      const double values[4] = {sign * (value[i - 2] - level), before, after, sign * (value[i + 1] - level)};
      if (values[0] <= values[1] && values[2] <= values[3]) {
        double low = times[1];
        double high = times[2];
        for (int step = 0; step < 60; ++step) {
          const double middle = 0.5 * (low + high);
          (lagrange(times, values, middle) < 0.0 ? low : high) = middle;
        }
        t = 0.5 * (low + high);
      }
    }
    if (t >= from && t <= to) result.push_back(t);
  }
  return result;
}

}  // namespace

std::vector<double> crossings(const std::vector<double>& time, const std::vector<double>& value,
                              double level, Edge edge, double from, double to) {
  return find_crossings(time, value, level, edge, from, to, false);
}

std::vector<double> smooth_crossings(const std::vector<double>& time, const std::vector<double>& value,
                                     double level, Edge edge, double from, double to) {
  return find_crossings(time, value, level, edge, from, to, true);
}

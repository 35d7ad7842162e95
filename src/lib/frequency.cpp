#include "frequency.hpp"

#include <algorithm>
#include <cmath>
#include <string>

#include "input_error.hpp"

double mean_frequency(const std::vector<double>& edges) {
  if (edges.size() < 3)
    throw InputError("need at least 3 crossings, found " + std::to_string(edges.size()));
  const double span = edges.back() - edges.front();
  if (!(span > 0.0)) throw InputError("crossings span no time");
  return static_cast<double>(edges.size() - 1) / span;
}

double mean_frequency_both(const std::vector<double>& rising, const std::vector<double>& falling) {
  std::vector<double> edges(rising);
  edges.insert(edges.end(), falling.begin(), falling.end());
  std::sort(edges.begin(), edges.end());
  for (std::size_t i = 1; i < edges.size(); ++i)
    if (!(edges[i] > edges[i - 1])) throw InputError("two crossings at one time");
  return 0.5 * mean_frequency(edges);
}

double amplitude(const std::vector<double>& time, const std::vector<double>& value, double from, double to) {
  if (time.size() != value.size()) throw InputError("time and value differ in length");
  bool seen = false;
  double low = 0.0;
  double high = 0.0;
  for (std::size_t i = 0; i < time.size(); ++i) {
    if (time[i] < from || time[i] > to) continue;
    low = seen ? std::min(low, value[i]) : value[i];
    high = seen ? std::max(high, value[i]) : value[i];
    seen = true;
  }
  if (!seen) throw InputError("no sample between the window's ends");
  return 0.5 * (high - low);
}

double AmplitudeHalves::change_pct() const {
  if (!(second > 0.0)) throw InputError("the signal does not swing in the window");
  return 100.0 * std::fabs(second - first) / second;
}

AmplitudeHalves amplitude_halves(const std::vector<double>& time, const std::vector<double>& value, double from,
                                 double to) {
  if (!(from < to)) throw InputError("the window is empty");
  const double middle = 0.5 * (from + to);
  return {amplitude(time, value, from, middle), amplitude(time, value, middle, to)};
}

#include "crossing.hpp"

std::vector<double> crossings(const std::vector<double>& time, const std::vector<double>& value,
                              double level, Edge edge, double from, double to) {
  const double sign = edge == Edge::rising ? 1.0 : -1.0;
  std::vector<double> result;
  for (std::size_t i = 1; i < time.size(); ++i) {
    const double before = sign * (value[i - 1] - level);
    const double after = sign * (value[i] - level);
    if (!(before < 0.0 && after >= 0.0)) continue;

    const double t = time[i - 1] + (time[i] - time[i - 1]) * before / (before - after);
    if (t >= from && t <= to) result.push_back(t);
  }
  return result;
}

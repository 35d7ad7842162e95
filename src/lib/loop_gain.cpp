#include "loop_gain.hpp"

#include <cmath>
#include <string>

#include "input_error.hpp"

namespace {

constexpr double pi = 3.14159265358979323846;

double closed_loop_db(const LoopValues& loop, double f_hz) {
  const std::complex<double> gain = open_loop_gain(loop, f_hz);
  return 20.0 * std::log10(std::abs(gain / (1.0 + gain)));
}

// Bisection on a log frequency axis; the sign of below(f) must change between low and high.
template <typename Predicate>
double boundary(double low, double high, Predicate below) {
  for (int i = 0; i < 80; ++i) {
    const double middle = std::sqrt(low * high);
    if (below(middle))
      high = middle;
    else
      low = middle;
  }
  return std::sqrt(low * high);
}

}  // namespace

std::complex<double> filter_impedance(const LoopValues& loop, double f_hz) {
  const std::complex<double> s(0.0, 2.0 * pi * f_hz);
  const std::complex<double> series = loop.r1_ohm + 1.0 / (s * loop.c1_f);
  const std::complex<double> shunt = 1.0 / (s * loop.c2_f);
  return series * shunt / (series + shunt);
}

std::complex<double> open_loop_gain(const LoopValues& loop, double f_hz) {
  const std::complex<double> j(0.0, 1.0);
  return loop.icp_a / (2.0 * pi) * filter_impedance(loop, f_hz) * 2.0 * pi * loop.kvco_hz_per_v /
         (j * 2.0 * pi * f_hz) / loop.divide_ratio;
}

LoopFigures loop_figures(const LoopValues& loop) {
  const double values[] = {loop.icp_a, loop.r1_ohm, loop.c1_f, loop.c2_f, loop.kvco_hz_per_v, loop.divide_ratio};
  for (double value : values)
    if (!(value > 0.0) || !std::isfinite(value))
      throw InputError("loop values must be positive and finite");

  // The open-loop magnitude falls with frequency, so unity is found by bisection
  LoopFigures figures{};
  const double f_start = 1e2;
  const double f_stop = 1e11;
  if (std::abs(open_loop_gain(loop, f_start)) < 1.0 || std::abs(open_loop_gain(loop, f_stop)) > 1.0)
    throw InputError("loop gain does not cross unity between 100 Hz and 100 GHz");
  figures.crossover_hz =
      boundary(f_start, f_stop, [&](double x) { return std::abs(open_loop_gain(loop, x)) < 1.0; });
  const std::complex<double> at_crossover = open_loop_gain(loop, figures.crossover_hz);
  figures.margin_deg = 180.0 + std::arg(at_crossover) * 180.0 / pi;

  // Closed-loop peak on a fine grid around the crossover
  const int points = 600;
  const double ratio = std::pow(1000.0, 1.0 / points);
  double peak_f = figures.crossover_hz / 30.0;
  double peak_db = closed_loop_db(loop, peak_f);
  for (double f = peak_f; f < figures.crossover_hz * 30.0; f *= ratio) {
    const double level = closed_loop_db(loop, f);
    if (level > peak_db) {
      peak_db = level;
      peak_f = f;
    }
  }
  figures.peaking_db = std::max(0.0, peak_db);

  // -3 dB point: first drop below -3 dB above the peak
  const double limit = -3.0103;
  double upper = peak_f;
  while (closed_loop_db(loop, upper) > limit) {
    upper *= ratio;
    if (upper > f_stop) throw InputError("closed loop does not fall 3 dB below 100 GHz");
  }
  figures.bandwidth_hz = boundary(upper / ratio, upper, [&](double x) { return closed_loop_db(loop, x) < limit; });
  return figures;
}

#pragma once

#include <vector>

// One sampled signal on its own time base, times increasing.
struct Series {
  std::vector<double> time;    // s
  std::vector<double> value;

  double at(double t) const;   // linear between samples, t inside the series
};

enum class Baseline { initial, final };

struct Agreement {
  double percent;          // 100 * difference_rms / excursion_rms
  double difference_rms;   // model - transistor
  double excursion_rms;    // transistor - baseline
  double baseline;
  int samples;
};

// Both series on a common time base (t = 0 at the first reference edge at the
// detector). The initial baseline is the transistors' value at from, the final
// one their mean over the last period of the window, which averages the pump
// ripple. Every series must cover [from, to] with no gap wider than max_gap.
Agreement compare_series(const Series& model, const Series& transistor, double from, double to, Baseline baseline,
                         double period, double step, double max_gap);

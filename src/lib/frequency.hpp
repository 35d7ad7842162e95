#pragma once

#include <vector>

// Mean frequency over the rising edges given: (n - 1) / (t_last - t_first).
double mean_frequency(const std::vector<double>& edges);

// Mean frequency over the rising and falling crossings of a symmetric signal
// (a differential sine at zero), merged in time order: (n - 1) / 2 over the
// span. A short window of a slow oscillator then holds enough crossings.
double mean_frequency_both(const std::vector<double>& rising, const std::vector<double>& falling);

// Half the peak-to-peak swing of the samples with from <= time <= to.
double amplitude(const std::vector<double>& time, const std::vector<double>& value, double from, double to);

// The amplitudes of the two halves of [from, to], for judging whether an
// oscillator has settled before its frequency is taken.
struct AmplitudeHalves {
  double first;
  double second;
  double change_pct() const;  // |second - first| over second, in percent
};
AmplitudeHalves amplitude_halves(const std::vector<double>& time, const std::vector<double>& value, double from,
                                 double to);

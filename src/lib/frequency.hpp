#pragma once

#include <vector>

// Mean frequency over the rising edges given: (n - 1) / (t_last - t_first).
double mean_frequency(const std::vector<double>& edges);

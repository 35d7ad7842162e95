#pragma once

#include <vector>

// Edges of the fast clock in each period [slow[k], slow[k + 1]) of the slow one.
std::vector<int> edges_per_period(const std::vector<double>& fast, const std::vector<double>& slow);

#include "ratio.hpp"

#include <algorithm>

std::vector<int> edges_per_period(const std::vector<double>& fast, const std::vector<double>& slow) {
  std::vector<int> counts;
  for (std::size_t k = 1; k < slow.size(); ++k) {
    const auto first = std::lower_bound(fast.begin(), fast.end(), slow[k - 1]);
    const auto last = std::lower_bound(fast.begin(), fast.end(), slow[k]);
    counts.push_back(static_cast<int>(last - first));
  }
  return counts;
}

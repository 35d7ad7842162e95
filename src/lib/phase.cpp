#include "phase.hpp"

#include <algorithm>
#include <cmath>
#include <string>

#include "input_error.hpp"

std::vector<EdgePair> pair_edges(const std::vector<double>& reference, const std::vector<double>& feedback) {
  if (reference.empty()) return {};
  std::vector<int> claimed(reference.size(), -1);

  for (std::size_t i = 0; i < feedback.size(); ++i) {
    const double t = feedback[i];
    std::size_t nearest = std::lower_bound(reference.begin(), reference.end(), t) - reference.begin();
    if (nearest == reference.size() || (nearest > 0 && t - reference[nearest - 1] <= reference[nearest] - t))
      --nearest;

    const int previous = claimed[nearest];
    if (previous < 0 || std::fabs(t - reference[nearest]) < std::fabs(feedback[previous] - reference[nearest]))
      claimed[nearest] = static_cast<int>(i);
  }

  std::vector<EdgePair> pairs;
  for (std::size_t j = 0; j < reference.size(); ++j)
    if (claimed[j] >= 0) pairs.push_back({reference[j], feedback[claimed[j]]});
  return pairs;
}

PhaseSummary summarize_phase(const std::vector<EdgePair>& pairs, int last, double band) {
  const int cycles = static_cast<int>(pairs.size());
  if (last < 1) throw InputError("the window must hold at least one cycle");
  if (cycles < last + 1)
    throw InputError("need at least " + std::to_string(last + 1) + " edge pairs, found " + std::to_string(cycles));

  // WINDOW MEAN AND SPREAD
  const auto window = pairs.end() - last;
  double sum = 0.0;
  for (auto pair = window; pair != pairs.end(); ++pair) sum += pair->error();
  const double mean = sum / last;
  double settled = 0.0;
  for (auto pair = window; pair != pairs.end(); ++pair) settled = std::max(settled, std::fabs(pair->error() - mean));

  // FIRST CYCLE THAT STAYS IN BAND
  int first = cycles;
  while (first > 0 && std::fabs(pairs[first - 1].error() - mean) <= band) --first;
  std::optional<double> settled_at;
  if (first < cycles) settled_at = pairs[first].reference;

  return {cycles, pairs.front().error(), pairs.back().error(), mean, settled, settled_at};
}

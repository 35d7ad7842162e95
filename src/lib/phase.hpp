#pragma once

#include <optional>
#include <vector>

struct EdgePair {
  double reference;   // s
  double feedback;    // s

  double error() const { return feedback - reference; }   // positive: feedback late
};

struct PhaseSummary {
  int cycles;
  double first_error;             // s
  double final_error;
  double mean_error;              // over the last cycles
  double settled;                 // largest |error - mean| over the last cycles
  std::optional<double> settled_at;   // reference edge from which every error stays in band
};

// Each feedback edge takes its nearest reference edge. A reference edge
// claimed twice keeps the closer feedback edge, and the other is dropped.
std::vector<EdgePair> pair_edges(const std::vector<double>& reference, const std::vector<double>& feedback);

PhaseSummary summarize_phase(const std::vector<EdgePair>& pairs, int last, double band);

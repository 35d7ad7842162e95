#pragma once

#include <cstdio>
#include <string>
#include <vector>

#include "loop.hpp"
#include "params.hpp"

// LINEAR
struct LoopPoint {
  int band = -1;
  double vctrl = 0.0;
  double value = 0.0;
};

struct LinearSummary {
  LoopPoint bw_min, bw_max, pm_min, kvco_min, kvco_max;  // Hz, degrees, Hz/V
  int points = 0;
};

// Every band and every vctrl on a 1 mV grid over the control range where the band's
// frequency lies inside [f_low, f_high], at the reset trim code
LinearSummary linear_analysis(const ModelParams& params, double f_low = 6.24e9, double f_high = 6.56e9);

// PHASE ERROR
struct PhaseSummary {
  double mean = 0.0;     // over the last cycles, s
  double settled = 0.0;  // largest distance from that mean over the same cycles, s
  double entered = -1.0; // time of the first sample after which every sample stays within the band
};

// Samples in [from, to) only
PhaseSummary summarize_phase(const std::vector<PhaseSample>& samples, int last, double band, double from = -1e300,
                             double to = 1e300);

// TRANSIENT
struct TransientSetup {
  int band = 8;
  double vctrl = 0.6;
  double reference_hz = 200e6;
  double phase_s = 100e-12;     // first feedback edge after the first reference edge
  double stop_s = 1.5e-6;
  double step_at_s = -1.0;      // reference frequency step, off when negative
  double step_hz = 0.0;
  double phase_step_at_s = -1.0;  // reference edges delayed from then on, off when negative
  double phase_step_s = 0.0;
  double sample_s = 0.1e-9;
};

// Writes vctrl every sample_s to 'vctrl_out' when it is given and returns the loop
// after the run
Loop run_transient(const ModelParams& params, const TransientSetup& setup, std::FILE* vctrl_out);

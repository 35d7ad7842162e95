#pragma once

#include <complex>
#include <functional>
#include <string>
#include <vector>

#include "loop_gain.hpp"

// Noise levels are simulated device noise from the block benches, so every
// figure built on them is an estimate. PSDs are one-sided.
struct NoiseLevels {
  double output_hz;           // carrier
  double temperature_c;
  double osc_white_dbc;       // L(1 MHz) of the 1/f^2 part, dBc/Hz
  double osc_flicker_hz;      // 1/f^3 corner
  double pump_a2hz;           // white, averaged over the reference cycle
  double pump_flicker_hz;
  double divider_s2hz;        // edge jitter at the detector
  double pfd_s2hz;
  double refbuf_s2hz;
  double bias_v2hz;           // referred to vctrl
  double outbuf_s2hz;         // edge jitter at the output
};

struct SourceJitter {
  std::string name;
  double rms_s;
};

using TransferFunction = std::function<std::complex<double>(double)>;
using Spectrum = std::function<double(double)>;

// Trapezoids on a log frequency axis
double integrate_spectrum(const Spectrum& psd, double f_low, double f_high, int points_per_decade = 2000);

// rms jitter from a single-sideband phase noise L(f) in dBc/Hz (S_phi = 2 L)
double phase_noise_jitter_s(const Spectrum& ssb_dbc_hz, double output_hz, double f_low, double f_high);

// rms output jitter of a white edge jitter at the detector, through G/(1+G)
double reference_side_jitter_s(const TransferFunction& open_loop, double edge_s2hz, double f_low, double f_high);

std::vector<SourceJitter> jitter_by_source(const LoopValues& loop, const NoiseLevels& noise, double f_low = 10e3,
                                           double f_high = 100e6);

double total_jitter_s(const std::vector<SourceJitter>& sources);  // root sum square

struct JitterCase {
  LoopValues loop;
  NoiseLevels noise;
};

struct WorstJitter {
  std::size_t index;  // into the cases
  std::vector<SourceJitter> sources;
  double total_s;
};

// The case with the largest total; a tie keeps the first
WorstJitter worst_jitter(const std::vector<JitterCase>& cases, double f_low = 10e3, double f_high = 100e6);

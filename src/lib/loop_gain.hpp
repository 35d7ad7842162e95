#pragma once

#include <complex>

struct LoopValues {
  double icp_a;
  double r1_ohm;
  double c1_f;
  double c2_f;
  double kvco_hz_per_v;
  double divide_ratio;
};

// R1 + 1/sC1 in parallel with 1/sC2, ohms
std::complex<double> filter_impedance(const LoopValues& loop, double f_hz);

// Icp/(2 pi) * Z * 2 pi Kvco / (j 2 pi f) / N
std::complex<double> open_loop_gain(const LoopValues& loop, double f_hz);

struct LoopFigures {
  double crossover_hz;
  double bandwidth_hz;  // closed loop G/(1+G), -3 dB
  double margin_deg;
  double peaking_db;
};

LoopFigures loop_figures(const LoopValues& loop);

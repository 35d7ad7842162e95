#pragma once

struct Tank {
  double f0;                  // Hz
  double q;
  double amplitude;           // V, differential peak
  double resistance;          // ohm, differential parallel
  double noise_factor = 3.0;
  double temperature = 27.0;  // C
};

double leeson_dbc_hz(const Tank& tank, double offset);

double figure_of_merit(double phase_noise_dbc_hz, double f0, double offset, double dc_power);
double figure_of_merit_tuning(double fom, double range_percent);

#include "leeson.hpp"

#include <cmath>

// Leeson's equation and the two figures of merit follow Chen, Development of
// the Compact Low Phase Noise Voltage Controlled Oscillator Using Integrated
// High-Q Resonator: Chapter 2.3 (eq. 2.13 with Posc = v^2 / 2R from eq. 2.10),
// Table 4.1 for FoM and Table 4.3 for FoM_T. The tables print FoM with the
// opposite sign, and here a better oscillator gets the larger figure. FoM_T
// adds 20 log10 of the tuning range over 10%, the form that reproduces the
// FoM_T values tabulated there.

namespace {
constexpr double boltzmann = 1.380649e-23;   // J/K
constexpr double kelvin_offset = 273.15;
}

double leeson_dbc_hz(const Tank& tank, double offset) {
  const double kelvin = tank.temperature + kelvin_offset;
  const double signal_power = tank.amplitude * tank.amplitude / (2.0 * tank.resistance);
  const double shaping = tank.f0 / (2.0 * tank.q * offset);
  return 10.0 * std::log10(2.0 * tank.noise_factor * boltzmann * kelvin / signal_power * (1.0 + shaping * shaping));
}

double figure_of_merit(double phase_noise_dbc_hz, double f0, double offset, double dc_power) {
  return -phase_noise_dbc_hz + 20.0 * std::log10(f0 / offset) - 10.0 * std::log10(dc_power / 1e-3);
}

double figure_of_merit_tuning(double fom, double range_percent) {
  return fom + 20.0 * std::log10(range_percent / 10.0);
}

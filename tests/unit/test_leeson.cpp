#include "check.hpp"
#include "leeson.hpp"

int main() {
  // 6.4 GHz TANK
  // Psig = 0.6^2 / 600 = 0.6 mW, 2FkT/Psig = 2 x 3 x 1.380649e-23 x 300.15 / 6e-4
  // = 4.14402e-17, (6.4e9 / 14e6)^2 + 1 = 208980.6, so L = 10 log10(8.66019e-12)
  // = -110.6247 dBc/Hz.
  Tank tank;
  tank.f0 = 6.4e9;
  tank.q = 7.0;
  tank.amplitude = 0.6;
  tank.resistance = 300.0;
  tank.noise_factor = 3.0;
  tank.temperature = 27.0;
  const double phase_noise = leeson_dbc_hz(tank, 1e6);
  CHECK_NEAR(phase_noise, -110.6247, 0.001);

  // At 10 MHz: (6.4e9 / 14e7)^2 + 1 = 2090.8, so -130.6227 dBc/Hz.
  CHECK_NEAR(leeson_dbc_hz(tank, 10e6), -130.6227, 0.001);

  // FIGURES OF MERIT
  // FoM = 110.6247 + 20 log10(6400) - 10 log10(3) = 110.6247 + 76.1236 - 4.7712 = 181.9771 dB
  const double fom = figure_of_merit(phase_noise, 6.4e9, 1e6, 3e-3);
  CHECK_NEAR(fom, 181.9771, 0.001);

  // FoM_T at 14% = FoM + 20 log10(1.4) = 181.9771 + 2.9226 = 184.8997 dB
  CHECK_NEAR(figure_of_merit_tuning(fom, 14.0), 184.8997, 0.001);

  // COLD
  // At -40 C, T = 233.15 K: 10 log10(300.15 / 233.15) = 1.0970 dB lower.
  tank.temperature = -40.0;
  CHECK_NEAR(leeson_dbc_hz(tank, 1e6), -111.7218, 0.001);

  return check::finish();
}

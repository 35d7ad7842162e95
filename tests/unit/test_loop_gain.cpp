#include <cmath>

#include "check.hpp"
#include "loop_gain.hpp"

int main() {
  // FIRST FILTER
  // 10k, 21p, 1.3p with 200 uA, 335 MHz/V and N = 32: crossover 3.14 MHz,
  // closed-loop -3 dB at 4.77 MHz with 62.9 deg of margin.
  const LoopValues first{200e-6, 10e3, 21e-12, 1.3e-12, 335e6, 32.0};
  const LoopFigures old_figures = loop_figures(first);
  CHECK_NEAR(old_figures.crossover_hz, 3.14e6, 0.02e6);
  CHECK_NEAR(old_figures.bandwidth_hz, 4.77e6, 0.03e6);
  CHECK_NEAR(old_figures.margin_deg, 62.9, 0.2);
  CHECK(old_figures.peaking_db > 0.5 && old_figures.peaking_db < 2.5);

  // PLAN FILTER
  const LoopValues plan{200e-6, 8.8e3, 24e-12, 1.5e-12, 335e6, 32.0};
  const LoopFigures new_figures = loop_figures(plan);
  CHECK_NEAR(new_figures.bandwidth_hz, 4.21e6, 0.03e6);
  CHECK_NEAR(new_figures.margin_deg, 62.6, 0.2);

  // IMPEDANCE
  // At 1 MHz: R1 + 1/(j w C1) = 8800 - j 6631.5, 1/(j w C2) = -j 106103, so the
  // parallel combination is 7747.9 - j 6846.2 ohm.
  const std::complex<double> z = filter_impedance(plan, 1e6);
  CHECK_NEAR(z.real(), 7747.9, 1.0);
  CHECK_NEAR(z.imag(), -6846.2, 1.0);

  // Gain falls as 1/f^2 well below the zero with phase -180 deg.
  const std::complex<double> low = open_loop_gain(plan, 1e3);
  CHECK_NEAR(std::abs(open_loop_gain(plan, 2e3)) / std::abs(low), 0.25, 0.002);
  CHECK(low.real() < 0.0);

  // Doubling Icp moves the bandwidth far outside the tolerance above.
  LoopValues doubled = plan;
  doubled.icp_a *= 2.0;
  CHECK(loop_figures(doubled).bandwidth_hz > 6e6);

  // A zero or negative value is an input error.
  LoopValues broken = plan;
  broken.c1_f = 0.0;
  CHECK_THROWS(loop_figures(broken));

  return check::finish();
}

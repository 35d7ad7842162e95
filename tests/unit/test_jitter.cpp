#include <cmath>
#include <complex>

#include "check.hpp"
#include "jitter.hpp"

namespace {

constexpr double pi = 3.14159265358979323846;

NoiseLevels silent() {
  NoiseLevels noise{};
  noise.output_hz = 6.4e9;
  noise.temperature_c = 27.0;
  noise.osc_white_dbc = -400.0;
  return noise;
}

double source(const std::vector<SourceJitter>& sources, const std::string& name) {
  for (const auto& entry : sources)
    if (entry.name == name) return entry.rms_s;
  return std::nan("");
}

}  // namespace

int main() {
  // WHITE PHASE NOISE
  // L = -140 dBc/Hz from 10 kHz to 100 MHz: S_phi = 2e-14 rad^2/Hz, so
  // sigma = sqrt(2e-14 x 99.99e6) / (2 pi 6.4 GHz) = 35.1668 fs.
  CHECK_NEAR(integrate_spectrum([](double) { return 3.0; }, 10e3, 100e6), 3.0 * (100e6 - 10e3), 1e-3);
  CHECK_NEAR(phase_noise_jitter_s([](double) { return -140.0; }, 6.4e9, 10e3, 100e6), 35.16685e-15, 0.0001e-15);

  // OSCILLATOR WITHOUT A LOOP
  // A pump of 1 fA leaves G near zero, so the oscillator passes whole:
  // 2 x 1e-11 x 1e12 x (1/10 kHz - 1/100 MHz) = 1.9998e-3 rad^2, 1.11207 ps.
  NoiseLevels oscillator = silent();
  oscillator.osc_white_dbc = -110.0;
  const LoopValues open_loop{1e-15, 8.8e3, 24e-12, 1.5e-12, 335e6, 32.0};
  CHECK_NEAR(source(jitter_by_source(open_loop, oscillator), "oscillator"), 1.112073e-12, 0.000005e-12);

  // FIRST-ORDER TRANSFER
  // G = fc / (j f) gives |G/(1+G)|^2 = 1 / (1 + (f/fc)^2). With 1e-30 s^2/Hz and
  // fc = 2 MHz the integral is 1e-30 x 2e6 x (atan 50 - atan 0.005) = 3.09158e-24 s^2.
  const auto first_order = [](double f) { return std::complex<double>(0.0, -2e6 / f); };
  CHECK_NEAR(reference_side_jitter_s(first_order, 1e-30, 10e3, 100e6), 1.758294e-12, 0.000002e-12);

  // PUMP AGAINST A REFERENCE-SIDE SOURCE
  // A pump current noise i is a reference edge shift of i / (Icp fref), so the
  // pump through Z Kvco must match that edge jitter through G/(1+G).
  const LoopValues loop{200e-6, 8.8e3, 24e-12, 1.5e-12, 335e6, 32.0};
  NoiseLevels pump = silent();
  pump.pump_a2hz = 1e-23;
  const double reference_hz = 6.4e9 / 32.0;
  const double edge = pump.pump_a2hz / std::pow(loop.icp_a * reference_hz, 2);
  NoiseLevels divider = silent();
  divider.divider_s2hz = edge;
  const auto pump_sources = jitter_by_source(loop, pump);
  CHECK_NEAR(source(pump_sources, "pump"), source(jitter_by_source(loop, divider), "divider"), 1e-20);
  CHECK_NEAR(source(pump_sources, "pump"),
             reference_side_jitter_s([&](double f) { return open_loop_gain(loop, f); }, edge, 10e3, 100e6), 1e-20);
  CHECK(source(pump_sources, "pump") > 0.0);

  // OUTPUT BUFFER
  // Added at the output without shaping: sqrt(1e-36 x 99.99e6) = 9.9995 fs.
  NoiseLevels buffer = silent();
  buffer.outbuf_s2hz = 1e-36;
  CHECK_NEAR(source(jitter_by_source(loop, buffer), "outbuf"), 9.9995e-15, 0.0001e-15);

  // FILTER RESISTOR WITHOUT A LOOP
  // With G near zero and C1 of 1 F, R1's 4kTR reaches vctrl through the pole of R1
  // and C2 (fp = 12.057 MHz), so S_phi = (Kvco/f)^2 4kTR / (1 + (f/fp)^2), whose
  // integral is (Kvco)^2 4kTR [-1/f - atan(f/fp)/fp] between the band's ends: 1.00550 ps.
  const LoopValues resistor_only{1e-15, 8.8e3, 1.0, 1.5e-12, 335e6, 32.0};
  CHECK_NEAR(source(jitter_by_source(resistor_only, silent()), "filter_resistor"), 1.005505e-12, 0.000005e-12);

  // WORST OF TWO LOCK POINTS, BOTH ORDERS
  // Oscillator noise inside the loop bandwidth is suppressed more by the higher gain,
  // so the 200 MHz/V point is worse than the 400 MHz/V point.
  const JitterCase low_gain{{200e-6, 8.8e3, 24e-12, 1.5e-12, 200e6, 32.0}, oscillator};
  const JitterCase high_gain{{200e-6, 8.8e3, 24e-12, 1.5e-12, 400e6, 32.0}, oscillator};
  const auto forward = worst_jitter({low_gain, high_gain});
  const auto backward = worst_jitter({high_gain, low_gain});
  CHECK(forward.index == 0);
  CHECK(backward.index == 1);
  CHECK_NEAR(forward.total_s, backward.total_s, 1e-24);
  CHECK(forward.total_s > total_jitter_s(jitter_by_source(high_gain.loop, oscillator)));
  CHECK_NEAR(forward.total_s, total_jitter_s(jitter_by_source(low_gain.loop, oscillator)), 1e-24);

  // ROOT SUM SQUARE
  CHECK_NEAR(total_jitter_s({{"a", 3e-15}, {"b", 4e-15}}), 5e-15, 1e-24);

  // BAD INPUT
  CHECK_THROWS(integrate_spectrum([](double) { return 1.0; }, 100e6, 10e3));
  CHECK_THROWS(integrate_spectrum([](double) { return 1.0; }, 0.0, 10e3));
  CHECK_THROWS(integrate_spectrum([](double) { return -1.0; }, 10e3, 100e6));
  CHECK_THROWS(worst_jitter({}));

  return check::finish();
}

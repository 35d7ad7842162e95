#include <cmath>

#include "check.hpp"
#include "filter.hpp"

namespace {

// Fourth-order Runge-Kutta with 1 ps steps, as an independent reference
FilterState integrate(const FilterValues& values, FilterState state, double current, bool preset, double span) {
  auto slope = [&](const FilterState& x) {
    double into_vctrl = current - (x.vctrl - x.zero) / values.r1_ohm;
    double into_zero = (x.vctrl - x.zero) / values.r1_ohm;
    if (preset) {
      into_vctrl += (values.vmid - x.vctrl) / values.preset_ohm;
      into_zero += (values.vmid - x.zero) / values.preset_zero_ohm;
    }
    return FilterState{into_vctrl / values.c2_f, into_zero / values.c1_f};
  };
  const double h = 1e-12;
  const long steps = std::lround(span / h);
  for (long i = 0; i < steps; ++i) {
    const FilterState k1 = slope(state);
    const FilterState k2 = slope({state.vctrl + h / 2 * k1.vctrl, state.zero + h / 2 * k1.zero});
    const FilterState k3 = slope({state.vctrl + h / 2 * k2.vctrl, state.zero + h / 2 * k2.zero});
    const FilterState k4 = slope({state.vctrl + h * k3.vctrl, state.zero + h * k3.zero});
    state.vctrl += h / 6 * (k1.vctrl + 2 * k2.vctrl + 2 * k3.vctrl + k4.vctrl);
    state.zero += h / 6 * (k1.zero + 2 * k2.zero + 2 * k3.zero + k4.zero);
  }
  return state;
}

}  // namespace

int main() {
  const FilterValues values{8.8e3, 24e-12, 1.5e-12, 2e3, 1.2e3, 0.6};
  const LoopFilter filter(values);

  // CHARGE STEP
  // 200 uA for 1 ns from rest: tau = R1 C1 C2 / (C1 + C2) = 12.4235 ns, the voltage
  // across R1 heads for I tau / C2 = 1.65647 V and reaches 1.65647 (1 - exp(-1/12.4235))
  // = 128.108 mV. The 200 fC then share C1 + C2, so vctrl = (200 fC + 24 pF x 128.108 mV)
  // / 25.5 pF = 128.416 mV and the zero node 0.3074 mV.
  const FilterState pulse = filter.evolve({0.0, 0.0}, 200e-6, false, 1e-9);
  CHECK_NEAR(pulse.vctrl, 128.416e-3, 0.002e-3);
  CHECK_NEAR(pulse.zero, 0.3074e-3, 0.0002e-3);

  // Both nodes end on the shared charge, 200 fC / 25.5 pF = 7.843 mV
  const FilterState shared = filter.evolve(pulse, 0.0, false, 2e-6);
  CHECK_NEAR(shared.vctrl, 7.843e-3, 0.001e-3);
  CHECK_NEAR(shared.zero, 7.843e-3, 0.001e-3);

  // A current out of the node is the same step with the sign turned
  const FilterState down = filter.evolve({0.6, 0.6}, -200e-6, false, 1e-9);
  CHECK_NEAR(down.vctrl, 0.6 - 128.416e-3, 0.002e-3);

  // Splitting an interval gives the same state
  const FilterState split = filter.evolve(filter.evolve({0.1, 0.4}, 150e-6, false, 0.3e-9), 150e-6, false, 0.7e-9);
  const FilterState whole = filter.evolve({0.1, 0.4}, 150e-6, false, 1e-9);
  CHECK_NEAR(split.vctrl, whole.vctrl, 1e-12);
  CHECK_NEAR(split.zero, whole.zero, 1e-12);

  // PRESET
  // Unequal nodes on both sides of vmid, against a small-step integration
  const FilterState start{0.9, 0.2};
  const FilterState exact = filter.evolve(start, 50e-6, true, 20e-9);
  const FilterState reference = integrate(values, start, 50e-6, true, 20e-9);
  CHECK_NEAR(exact.vctrl, reference.vctrl, 1e-7);
  CHECK_NEAR(exact.zero, reference.zero, 1e-7);
  const FilterState reversed = filter.evolve({0.2, 0.9}, 0.0, true, 20e-9);
  const FilterState reversed_reference = integrate(values, {0.2, 0.9}, 0.0, true, 20e-9);
  CHECK_NEAR(reversed.vctrl, reversed_reference.vctrl, 1e-7);
  CHECK_NEAR(reversed.zero, reversed_reference.zero, 1e-7);

  // Long enough, 50 uA splits between the 2 kOhm switch and R1 plus the 1.2 kOhm zero switch:
  // vctrl = 0.6 V + 50 uA x (2k || 10k) = 0.68333 V, zero = 0.6 V + 83.33 mV x 1.2k / 10k = 0.61 V
  const FilterState settled = filter.evolve(start, 50e-6, true, 5e-6);
  CHECK_NEAR(settled.vctrl, 0.6 + 50e-6 * 2e3 * 10e3 / 12e3, 1e-8);
  CHECK_NEAR(settled.zero, 0.61, 1e-8);

  // Without the preset the same run is a ramp, not a settle
  const FilterState open = filter.evolve({0.0, 0.0}, 50e-6, false, 20e-9);
  const FilterState open_reference = integrate(values, {0.0, 0.0}, 50e-6, false, 20e-9);
  CHECK_NEAR(open.vctrl, open_reference.vctrl, 1e-7);
  CHECK_NEAR(open.zero, open_reference.zero, 1e-7);

  CHECK_THROWS(LoopFilter({8.8e3, 0.0, 1.5e-12, 2e3, 1.2e3, 0.6}));
  CHECK_THROWS(LoopFilter({8.8e3, 24e-12, 1.5e-12, 2e3, 0.0, 0.6}));
  return check::finish();
}

#include "filter.hpp"

#include <cmath>

#include "input_error.hpp"

LoopFilter::LoopFilter(const FilterValues& values) : values_(values) {
  if (!(values.r1_ohm > 0.0 && values.c1_f > 0.0 && values.c2_f > 0.0 && values.preset_ohm > 0.0 &&
        values.preset_zero_ohm > 0.0))
    throw InputError("filter values must be positive");
  const double c1 = values.c1_f;
  const double c2 = values.c2_f;
  const double r1 = values.r1_ohm;
  tau_open_ = r1 * c1 * c2 / (c1 + c2);

  // PRESET CLOSED
  a11_ = -(1.0 / r1 + 1.0 / values.preset_ohm) / c2;
  a12_ = 1.0 / (r1 * c2);
  a21_ = 1.0 / (r1 * c1);
  a22_ = -(1.0 / r1 + 1.0 / values.preset_zero_ohm) / c1;
  const double trace = a11_ + a22_;
  const double determinant = a11_ * a22_ - a12_ * a21_;
  const double root = std::sqrt(trace * trace / 4.0 - determinant);
  lambda1_ = trace / 2.0 + root;
  lambda2_ = trace / 2.0 - root;
}

FilterState LoopFilter::evolve(const FilterState& start, double current_a, bool preset, double dt) const {
  const double c1 = values_.c1_f;
  const double c2 = values_.c2_f;

  if (!preset) {
    // Charge on both capacitors ramps, the difference across R1 relaxes
    const double charge = c1 * start.zero + c2 * start.vctrl + current_a * dt;
    const double final_difference = current_a * tau_open_ / c2;
    const double difference =
        final_difference + (start.vctrl - start.zero - final_difference) * std::exp(-dt / tau_open_);
    const double vctrl = (charge + c1 * difference) / (c1 + c2);
    return {vctrl, vctrl - difference};
  }

  // The pump current splits between the vctrl switch and R1 with the zero switch
  const double r1 = values_.r1_ohm;
  const double rz = values_.preset_zero_ohm;
  const double settled_vctrl = values_.vmid + current_a / (1.0 / values_.preset_ohm + 1.0 / (r1 + rz));
  const double settled_zero = values_.vmid + (settled_vctrl - values_.vmid) * rz / (r1 + rz);

  // exp(A t) from its two real eigenvalues
  const double x1 = start.vctrl - settled_vctrl;
  const double x2 = start.zero - settled_zero;
  const double e1 = std::exp(lambda1_ * dt);
  const double e2 = std::exp(lambda2_ * dt);
  const double span = lambda1_ - lambda2_;
  const double m11 = (e1 * (a11_ - lambda2_) - e2 * (a11_ - lambda1_)) / span;
  const double m12 = (e1 - e2) * a12_ / span;
  const double m21 = (e1 - e2) * a21_ / span;
  const double m22 = (e1 * (a22_ - lambda2_) - e2 * (a22_ - lambda1_)) / span;
  return {settled_vctrl + m11 * x1 + m12 * x2, settled_zero + m21 * x1 + m22 * x2};
}

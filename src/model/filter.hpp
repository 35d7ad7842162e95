#pragma once

// R1 in series with C1, in parallel with C2, fed by a current and, while the preset
// is closed, with vctrl and the zero node each tied to vmid through its own switch.
struct FilterValues {
  double r1_ohm;
  double c1_f;
  double c2_f;
  double preset_ohm;       // vctrl switch
  double preset_zero_ohm;  // zero-node switch
  double vmid;
};

struct FilterState {
  double vctrl;  // across C2
  double zero;   // across C1
};

class LoopFilter {
 public:
  explicit LoopFilter(const FilterValues& values);

  // Exact solution after dt seconds of a constant current into vctrl
  FilterState evolve(const FilterState& start, double current_a, bool preset, double dt) const;

 private:
  FilterValues values_;
  double tau_open_;        // R1 C1 C2 / (C1 + C2)
  double a11_, a12_, a21_, a22_;  // state matrix with the preset closed
  double lambda1_, lambda2_;
};

#include <cmath>
#include <sstream>

#include "analysis.hpp"
#include "check.hpp"
#include "loop_gain.hpp"

namespace {

// f = 6.0 GHz + 0.1 GHz x band + gain x (vctrl - 0.3 V), gain 0.4 GHz/V except in two bands
ModelParams table(double gain_band1, double gain_band3) {
  std::ostringstream text;
  text << "vdd = 1.2\nvctrl_low = 0.3\nvctrl_high = 0.9\nr1_ohm = 8.8e3\nc1_f = 24e-12\nc2_f = 1.5e-12\n"
       << "pump 0.3 200e-6 200e-6\npump 0.6 200e-6 200e-6\npump 0.9 200e-6 200e-6\n";
  for (int band = 0; band < 16; ++band) {
    const double gain = band == 1 ? gain_band1 : band == 3 ? gain_band3 : 0.4e9;
    for (double vctrl : {0.3, 0.5, 0.7, 0.9})
      text << "osc " << band << " " << vctrl << " " << 6.0e9 + 0.1e9 * band + gain * (vctrl - 0.3) << "\n";
  }
  std::istringstream input(text.str());
  return ModelParams::parse(input, "inline");
}

double bandwidth(double kvco) { return loop_figures({200e-6, 8.8e3, 24e-12, 1.5e-12, kvco, 32.0}).bandwidth_hz; }

}  // namespace

int main() {
  // HIGH GAIN IN BAND 3
  // Band 1 reaches 6.24 GHz at 0.9 V with 0.24 GHz/V, band 3 is the steepest at 0.5 GHz/V.
  const LinearSummary first = linear_analysis(table(0.24e9, 0.5e9));
  CHECK(first.kvco_max.band == 3);
  CHECK(first.kvco_min.band == 1);
  CHECK_NEAR(first.kvco_max.value, 0.5e9, 1e3);
  CHECK_NEAR(first.kvco_min.value, 0.24e9, 1e3);
  CHECK(first.bw_max.band == 3);
  CHECK(first.bw_min.band == 1);
  CHECK_NEAR(first.bw_max.value, bandwidth(0.5e9), 1e3);
  CHECK_NEAR(first.bw_min.value, bandwidth(0.24e9), 1e3);
  CHECK(first.bw_min.vctrl > 0.883);  // band 1 reaches 6.24 GHz only above 0.8833 V

  // THE OTHER WAY ROUND
  const LinearSummary second = linear_analysis(table(0.5e9, 0.24e9));
  CHECK(second.kvco_max.band == 1);
  CHECK(second.kvco_min.band == 3);
  CHECK(second.bw_max.band == 1);
  CHECK(second.bw_min.band == 3);
  CHECK_NEAR(second.bw_max.value, bandwidth(0.5e9), 1e3);

  // Only lock points inside 6.24 to 6.56 GHz count: band 6 starts at 6.6 GHz
  CHECK(second.bw_min.band < 6 && second.bw_max.band < 6 && second.pm_min.band < 6);

  // The worst margin lies in one of the two odd bands, away from the common 0.4 GHz/V
  CHECK(second.pm_min.band == 1 || second.pm_min.band == 3);
  CHECK(second.pm_min.value < loop_figures({200e-6, 8.8e3, 24e-12, 1.5e-12, 0.4e9, 32.0}).margin_deg);

  // The typical hand-made file, at the reset trim code
  const LinearSummary typical = linear_analysis(ModelParams::read(case_path("model_tt.txt")));
  CHECK(typical.bw_min.value > 3e6 && typical.bw_max.value < 6e6);
  CHECK(typical.pm_min.value > 55.0);
  return check::finish();
}

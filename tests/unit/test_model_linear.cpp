#include <cmath>
#include <fstream>
#include <sstream>
#include <string>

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

  // Bands 0 and 15 of that file lie above and below the output range. Cut to
  // their 0.3 and 0.4 V rows and to their 0.8 and 0.9 V rows, they give every
  // figure as before, and band 8 without its 0.3 V row, inside the range, is
  // refused.
  std::ifstream file(case_path("model_tt.txt"));
  std::string cut, inside;
  for (std::string line; std::getline(file, line);) {
    std::istringstream words(line);
    std::string kind;
    int band = -1;
    double vctrl = 0.0;
    words >> kind >> band >> vctrl;
    const bool outer = kind == "osc" && ((band == 0 && vctrl > 0.45) || (band == 15 && vctrl < 0.75));
    if (!outer) cut += line + "\n";
    if (!(kind == "osc" && band == 8 && vctrl < 0.35)) inside += line + "\n";
  }
  std::istringstream cut_input(cut);
  const LinearSummary trimmed =
      linear_analysis(ModelParams::parse(cut_input, "cut", ModelParams::Bands::short_ends));
  CHECK(trimmed.points == typical.points);
  CHECK(trimmed.bw_min.value == typical.bw_min.value && trimmed.bw_max.value == typical.bw_max.value);
  CHECK(trimmed.pm_min.value == typical.pm_min.value && trimmed.kvco_max.value == typical.kvco_max.value);
  std::istringstream inside_input(inside);
  CHECK_THROWS(linear_analysis(ModelParams::parse(inside_input, "inside", ModelParams::Bands::short_ends)));
  return check::finish();
}

#include <cmath>
#include <sstream>

#include "check.hpp"
#include "params.hpp"
#include "tool_run.hpp"

namespace {

ModelParams from_text(const std::string& text) {
  std::istringstream input(text);
  return ModelParams::parse(input, "inline");
}

// Three rows in every band, f = 6 GHz + 0.1 GHz x band + 0.4 GHz/V x (vctrl - 0.3 V)
std::string straight_bands() {
  std::ostringstream text;
  for (int band = 0; band < 16; ++band)
    for (double vctrl : {0.3, 0.6, 0.9}) text << "osc " << band << " " << vctrl << " " << 6e9 + 0.1e9 * band + 0.4e9 * (vctrl - 0.3) << "\n";
  return text.str();
}

}  // namespace

int main() {
  // GOOD FILE
  const ModelParams params = ModelParams::read(case_path("model_tt.txt"));
  CHECK_NEAR(params.scalar("r1_ohm"), 8.8e3, 1e-9);
  CHECK_NEAR(params.scalar("c2_f"), 1.5e-12, 1e-24);
  CHECK_NEAR(params.scalar("vmid"), 0.6, 1e-12);
  CHECK(params.has_leakage());
  CHECK(!params.has("noise_pump_a2hz"));
  CHECK_THROWS(params.scalar("noise_pump_a2hz"));

  // The curve passes through every row, and the slope lies between the secants beside it
  CHECK_NEAR(params.frequency(8, 0.6), 6.350751e9, 1.0);
  CHECK_NEAR(params.frequency(8, 0.5), 6.315673e9, 1.0);
  const double left = (6.350751e9 - 6.315673e9) / 0.1;
  const double right = (6.385794e9 - 6.350751e9) / 0.1;
  CHECK(params.gain(8, 0.6) <= std::max(left, right) + 1.0 && params.gain(8, 0.6) >= std::min(left, right) - 1.0);
  CHECK(params.frequency(15, 0.3) < params.frequency(0, 0.3));
  CHECK_NEAR(params.frequency(15, 0.3), 5.849e9, 1e3);
  CHECK_NEAR(params.frequency(0, 0.9), 7.091e9, 1e3);
  CHECK_NEAR(params.frequency(0, 1.1), 7.091e9, 1e3);  // held beyond the table

  // Lock point round trip, and none where the band can't reach
  const double lock = params.lock_vctrl(8, 6.4e9);
  CHECK(lock > 0.3 && lock < 0.9);
  CHECK_NEAR(params.frequency(8, lock), 6.4e9, 1.0);
  CHECK(std::isnan(params.lock_vctrl(0, 6.4e9)));
  CHECK(std::isnan(params.lock_vctrl(15, 6.4e9)));

  // Pump: halfway between the 0.3 V and 0.6 V rows, and between the 0.9 V row
  // and the one at vdd (up 0, down 212 uA) or the 0.3 V row and the one at 0 V
  // (up 180 uA, down 0)
  CHECK_NEAR(params.pump(0.45).up, 197.55e-6, 1e-10);
  CHECK_NEAR(params.pump(0.45).down, 197.05e-6, 1e-10);
  CHECK_NEAR(params.pump(1.05).up, 0.5 * 209.7e-6, 1e-10);
  CHECK_NEAR(params.pump(1.05).down, 210.85e-6, 1e-10);
  CHECK_NEAR(params.pump(0.15).down, 0.5 * 187.9e-6, 1e-10);
  CHECK_NEAR(params.pump(0.15).up, 184.4e-6, 1e-10);
  CHECK_NEAR(params.pump(1.2).up, 0.0, 1e-12);
  CHECK_NEAR(params.pump(1.25).down, 212e-6, 1e-12);  // held beyond a row at vdd

  // TRIM
  // 0.6 to 1.6 times nominal over the codes, relative to the reset code 3
  CHECK_NEAR(trim_scale(3), 1.0, 1e-12);
  CHECK_NEAR(trim_scale(0), 0.6 / (0.6 + 3.0 / 7.0), 1e-12);
  CHECK_NEAR(trim_scale(7), 1.6 / (0.6 + 3.0 / 7.0), 1e-12);
  CHECK(trim_scale(4) > trim_scale(3));
  CHECK_THROWS(trim_scale(8));

  // FREQUENCY SCALE
  ModelParams slow = params;
  slow.scale_frequency(0.95);
  CHECK_NEAR(slow.frequency(8, 0.6), 0.95 * 6.350751e9, 1.0);
  CHECK_NEAR(slow.gain(8, 0.6), 0.95 * params.gain(8, 0.6), 1.0);

  // STRAIGHT TABLE
  // Rows in any order; the gain is exactly the table's slope
  const std::string pump = "pump 0.9 1e-4 1e-4\npump 0.3 1e-4 1e-4\npump 0.6 1e-4 1e-4\nvdd = 1.2\n";
  const ModelParams straight = from_text(pump + straight_bands());
  CHECK_NEAR(straight.gain(5, 0.47), 0.4e9, 1.0);
  CHECK_NEAR(straight.frequency(5, 0.47), 6.5e9 + 0.4e9 * 0.17, 1.0);
  // A pump table that stops short of the rails tapers to zero at them
  CHECK_NEAR(straight.pump(1.05).up, 0.5e-4, 1e-12);
  CHECK_NEAR(straight.pump(1.05).down, 1e-4, 1e-12);
  CHECK_NEAR(straight.pump(0.1).down, 1e-4 / 3.0, 1e-12);

  // ROWS BEYOND THE CONTROL RANGE
  // Band 4 gets flat rows below 0.3 V and above 0.9 V. Inside the range its
  // curve and gain are those of its own rows, and beyond it the outer rows hold.
  {
    const std::string range = "vctrl_low = 0.3\nvctrl_high = 0.9\n";
    const ModelParams inside = from_text(pump + range + straight_bands());
    const ModelParams reached = from_text(pump + range + straight_bands() + "osc 4 0 6.39e9\nosc 4 1.2 6.65e9\n");
    for (double vctrl : {0.3, 0.31, 0.6, 0.89, 0.9, 0.3 + 0.6 * 599.0 / 599.0, 0.9 + 1e-12}) {
      CHECK_NEAR(reached.gain(4, vctrl), inside.gain(4, vctrl), 1.0);
      CHECK_NEAR(reached.frequency(4, vctrl), inside.frequency(4, vctrl), 1.0);
    }
    CHECK(reached.frequency(4, 1.1) > 6.64e9 && reached.frequency(4, 1.1) < 6.65e9);
    CHECK(reached.frequency(4, 0.1) > 6.39e9 && reached.frequency(4, 0.1) < 6.4e9);
    CHECK_NEAR(reached.frequency(4, 1.2), 6.65e9, 1.0);
  }

  // ROWS FROM 0 TO VDD
  // A band that flattens towards both rails: flat from 0 to 0.1 V and from 1.1
  // to 1.2 V. The curve never overshoots a row, holds the flat parts exactly
  // and never falls.
  {
    const std::string rails = pump + "osc 4 0 6.2e9\nosc 4 0.1 6.2e9\nosc 4 0.2 6.23e9\nosc 4 0.3 6.28e9\n"
                                     "osc 4 0.6 6.4e9\nosc 4 0.9 6.52e9\nosc 4 1.0 6.56e9\nosc 4 1.1 6.575e9\n"
                                     "osc 4 1.2 6.575e9\n";
    std::istringstream input(rails);
    const ModelParams flat = ModelParams::parse(input, "inline", ModelParams::Bands::listed);
    CHECK_NEAR(flat.frequency(4, 0.05), 6.2e9, 1e-3);
    CHECK_NEAR(flat.gain(4, 0.05), 0.0, 1e-3);
    CHECK_NEAR(flat.frequency(4, 1.15), 6.575e9, 1e-3);
    CHECK_NEAR(flat.frequency(4, 1.3), 6.575e9, 1e-3);
    bool rising = true;
    for (int i = 1; i <= 1200; ++i)
      if (flat.frequency(4, i * 1e-3) < flat.frequency(4, (i - 1) * 1e-3) - 1e-3 || flat.gain(4, i * 1e-3) < -1e-3)
        rising = false;
    CHECK(rising);
    CHECK(flat.frequency(4, 1.05) <= 6.575e9 && flat.frequency(4, 1.05) >= 6.56e9);
    CHECK(flat.frequency(4, 0.15) <= 6.23e9 && flat.frequency(4, 0.15) >= 6.2e9);
  }

  // BAD FILES
  CHECK_THROWS(ModelParams::read(case_path("model_garbled.txt")));
  CHECK_THROWS(ModelParams::read(case_path("model_unknown_line.txt")));
  CHECK_THROWS(ModelParams::read(case_path("model_missing_band.txt")));
  CHECK_THROWS(ModelParams::read(case_path("model_missing_pump.txt")));

  // A lock-only file may leave bands out, and only those bands are refused
  const auto listed = ModelParams::read(case_path("model_missing_band.txt"), ModelParams::Bands::listed);
  CHECK(listed.frequency(12, 0.6) > 5e9);
  CHECK_THROWS(listed.frequency(11, 0.6));
  CHECK_THROWS(listed.gain(11, 0.6));
  CHECK_THROWS(ModelParams::read(case_path("model_missing_pump.txt"), ModelParams::Bands::listed));
  CHECK_THROWS(ModelParams::read(case_path("no_such_file.txt")));
  CHECK_THROWS(from_text(pump + straight_bands() + "vdd = 1.3\n"));                 // given twice
  CHECK_THROWS(from_text(pump + straight_bands() + "osc 16 0.6 6e9\n"));            // no band 16
  CHECK_THROWS(from_text(pump + straight_bands() + "osc 4 0.6 6.4e9\n"));           // same row twice
  CHECK_THROWS(from_text(pump + straight_bands() + "osc 4 0.65\n"));                // short row
  CHECK_THROWS(from_text(pump + straight_bands() + "pump 0.7 -1e-6 1e-4\n"));       // negative current
  CHECK_THROWS(from_text(pump + straight_bands() + "vmid = nan\n"));
  CHECK_THROWS(from_text(pump + straight_bands() + "vctrl_low = 0.2\n"));           // table starts at 0.3 V

  // SHORT ENDS
  // Band 0 of the straight table spans 6.00 to 6.24 GHz and band 9 6.90 to
  // 7.14 GHz. Without its 0.3 V row band 0 starts at 6.12 GHz, and without its
  // 0.9 V row band 9 ends at 7.02 GHz, so both may stop short for an output
  // range of 6.25 to 6.85 GHz, but not for one that takes in either row.
  const std::string scalars = pump + "vctrl_low = 0.3\nvctrl_high = 0.9\n";
  std::string trimmed;
  {
    std::istringstream rows(straight_bands());
    for (std::string line; std::getline(rows, line);)
      if (line.rfind("osc 0 0.3 ", 0) != 0 && line.rfind("osc 9 0.9 ", 0) != 0) trimmed += line + "\n";
  }
  std::istringstream trimmed_input(scalars + trimmed);
  const ModelParams short_ends = ModelParams::parse(trimmed_input, "inline", ModelParams::Bands::short_ends);
  short_ends.check_reach(6.25e9, 6.85e9);
  CHECK_THROWS(short_ends.check_reach(6.11e9, 6.85e9));   // band 0's first row, 6.12 GHz, lies inside
  CHECK_THROWS(short_ends.check_reach(6.25e9, 7.03e9));   // band 9's last row, 7.02 GHz, lies inside
  CHECK_NEAR(short_ends.frequency(0, 0.3), 6.12e9, 1.0);  // held at its first row
  CHECK_THROWS(from_text(scalars + trimmed));             // every band must span the range otherwise
  std::string falling = trimmed;
  falling.replace(falling.find("osc 0 0.9 "), std::string("osc 0 0.9 6.24e+09").size(), "osc 0 0.9 5.9e+09");
  std::istringstream falling_input(scalars + falling);
  CHECK_THROWS(
      ModelParams::parse(falling_input, "inline", ModelParams::Bands::short_ends).check_reach(6.25e9, 6.85e9));
  std::string lonely;
  {
    std::istringstream rows(trimmed);
    for (std::string line; std::getline(rows, line);)
      if (line.rfind("osc 0 0.6 ", 0) != 0) lonely += line + "\n";
  }
  std::istringstream lonely_input(scalars + lonely);
  CHECK_THROWS(ModelParams::parse(lonely_input, "inline", ModelParams::Bands::short_ends));  // one row left

  // The tool stops with a non-zero exit and no figures
  const ToolRun garbled = run_tool("pllmodel", "linear " + case_path("model_garbled.txt"));
  CHECK(garbled.status != 0);
  CHECK(garbled.output.empty());
  CHECK(run_tool("pllmodel", "linear " + case_path("model_missing_band.txt")).status != 0);
  CHECK(run_tool("pllmodel", "linear " + case_path("model_tt.txt")).status == 0);

  // A run that cannot settle (band 12 of this table never reaches 6.4 GHz) exits 3, a band left out of a lock-only file 2
  const std::string start = " --vctrl 0.6 --ref-hz 200e6 --phase-ps 100 --stop 150e-9 --out /dev/null";
  CHECK(run_tool("pllmodel", "transient " + case_path("model_missing_band.txt") + " --band 12" + start).status == 3);
  CHECK(run_tool("pllmodel", "transient " + case_path("model_missing_band.txt") + " --band 11" + start).status == 2);

  // CURVE
  // Band 5 of the table runs 6.441951 GHz at 0.3 V and 6.557672 GHz at 0.6 V,
  // about 386 MHz/V, so 6.5 GHz lies near 0.45 V and 6.6 GHz near 0.71 V.
  const ToolRun curve = run_tool("pllmodel", "curve " + case_path("model_tt.txt") + " --band 5 --step 0.1 --lock-hz 6.5e9");
  CHECK(curve.status == 0);
  CHECK_NEAR(figure(curve, "lock_vctrl"), 0.451, 0.003);
  CHECK_NEAR(figure(curve, "lock_freq_hz"), 6.5e9, 1e3);
  CHECK_NEAR(figure(curve, "lock_gain_hz_v"), 386e6, 5e6);
  CHECK(curve.output.find("curve 0.300000 6.441951000e+09") != std::string::npos);
  CHECK(curve.output.find("curve 0.900000 6.673428000e+09") != std::string::npos);
  CHECK(curve.output.find("curve 1.000000") == std::string::npos);
  CHECK(run_tool("pllmodel", "curve " + case_path("model_tt.txt") + " --band 5 --lock-hz 6.8e9").status == 2);
  CHECK(run_tool("pllmodel", "curve " + case_path("model_tt.txt") + " --band 5 --step 0").status == 2);
  CHECK(run_tool("pllmodel", "curve " + case_path("model_missing_band.txt") + " --band 11").status == 2);
  CHECK(run_tool("pllmodel", "curve " + case_path("model_garbled.txt") + " --band 5").status == 2);

  return check::finish();
}

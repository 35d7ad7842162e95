#include <cmath>
#include <sstream>

#include "check.hpp"
#include "loop.hpp"
#include "relock.hpp"
#include "tool_run.hpp"

namespace {

// Band 8 on exactly 6.4 GHz at 0.6 V (0.35 GHz/V), a flat 200 uA pump, a 0.4 ns
// reset pulse, no offsets and no leakage
std::string flat_table(double divider_delay, const std::string& extra) {
  std::ostringstream text;
  text << "vdd = 1.2\nvmid = 0.6\nvctrl_low = 0.3\nvctrl_high = 0.9\n"
       << "r1_ohm = 8.8e3\nc1_f = 24e-12\nc2_f = 1.5e-12\npreset_ohm = 2e3\npreset_zero_ohm = 1.2e3\n"
       << "pfd_reset_s = 0.4e-9\npfd_offset_s = 0\npfd_centroid_s = 0.2e-9\npfd_moment_cs = 0\n"
       << "divider_delay_s = " << divider_delay << "\n";
  for (double vctrl : {0.0, 0.6, 1.2}) text << "pump " << vctrl << " 200e-6 200e-6\n";
  for (int band = 0; band < 16; ++band)
    for (double vctrl : {0.3, 0.6, 0.9})
      text << "osc " << band << " " << vctrl << " " << 6.4e9 + 0.05e9 * (8 - band) + 0.35e9 * (vctrl - 0.6) << "\n";
  return text.str() + extra;
}

ModelParams params_of(const std::string& text) {
  std::istringstream input(text);
  return ModelParams::parse(input, "inline");
}

// The oscillator running at once with no offset after either standby
const std::string running = "restart 0.25e-6 0 0\nrestart 0.25e-6 1e-6 0\nrestart 100e-6 0 0\nrestart 100e-6 1e-6 0\n";

// Oscillator on and the dividers and detector held from time 0; at 21 ns the
// logic releases them, so the retimer passes the release on at the reference
// edge at 25 ns. Runs to 'until'.
Loop released(const ModelParams& params, double error, bool pump, double until) {
  Loop loop(params, 200e6);
  loop.set_filter({0.6, 0.6});
  loop.set_release_error(error);
  Controls controls;
  controls.band = 8;
  controls.vco_en = true;
  loop.apply(controls);
  while (loop.advance(21e-9) != Event::None) {
  }
  controls.pfd_rst = false;
  controls.div_release = true;
  controls.pump_en = pump;
  loop.apply(controls);
  while (loop.advance(until) != Event::None) {
  }
  return loop;
}

}  // namespace

int main() {
  // FIRST FEEDBACK EDGE
  // Released at 25 ns, so at 32 cycles a period the first feedback edge reaches
  // the detector at 30 ns + e, and pairs with the reference edge at 30 ns.
  for (double error : {0.3e-9, -0.3e-9}) {
    for (double delay : {0.0, 0.45e-9}) {
      const Loop loop = released(params_of(flat_table(delay, running)), error, false, 40e-9);
      CHECK(loop.releases().size() == 1);
      CHECK_NEAR(loop.releases().front().time, 25e-9, 1e-18);
      CHECK(!loop.phase_errors().empty());
      CHECK_NEAR(loop.phase_errors().front().time, 30e-9, 1e-18);
      CHECK_NEAR(loop.phase_errors().front().error, error, 1e-15);
      CHECK_NEAR(loop.phase_errors()[1].error, error, 1e-15);  // no pump, no correction
    }
  }

  // The detector does not see the edge at 25 ns: the first pulse is the up or
  // down current for |e| alone, 200 uA x 0.3 ns = 60 fC, with e's sign
  CHECK_NEAR(released(params_of(flat_table(0.0, running)), 0.3e-9, true, 32e-9).pump_pulses().front().charge, 60e-15,
             0.5e-15);
  CHECK_NEAR(released(params_of(flat_table(0.0, running)), -0.3e-9, true, 32e-9).pump_pulses().front().charge,
             -60e-15, 0.5e-15);

  // A restart offset of +6.4 MHz moves the edge as a faster tank would: with a
  // 0.45 ns divider delay the divider counts 32 x (5.3 - 0.45) / 5 = 31.04
  // cycles from 25 ns
  {
    const std::string fast = "restart 100e-6 0 6.4e6\nrestart 100e-6 1e-6 6.4e6\n";
    const Loop loop = released(params_of(flat_table(0.45e-9, fast)), 0.3e-9, false, 40e-9);
    const double expected = 25e-9 + 31.04 / 6.4064e9 + 0.45e-9;
    CHECK_NEAR(loop.phase_errors().front().error, expected - 30e-9, 1e-15);
    CHECK_NEAR(loop.releases().front().offset, 6.4e6, 1e-6);
  }

  // A release with no release error chosen stops the run
  {
    const ModelParams params = params_of(flat_table(0.0, running));
    Loop loop(params, 200e6);
    Controls controls;
    controls.vco_en = true;
    controls.div_release = true;
    loop.apply(controls);
    CHECK_THROWS(while (loop.advance(20e-9) != Event::None){});
  }

  // RESTART TABLE
  // Short standby +1 MHz, long +3 MHz, in either order in the file. The choice
  // is nearest on a log scale (the boundary is at 5 us), a cold start takes the
  // longest.
  const std::string short_rows = "restart 0.25e-6 0.05e-6 1e6\nrestart 0.25e-6 1e-6 1e6\n";
  const std::string long_rows = "restart 100e-6 0.05e-6 3e6\nrestart 100e-6 1e-6 3e6\n";
  for (const std::string& rows : {short_rows + long_rows, long_rows + short_rows}) {
    const ModelParams params = params_of(flat_table(0.0, rows));
    CHECK(params.restart_sets().size() == 2);
    CHECK_NEAR(params.restart_after(0.3e-6).offset_at(0.5e-6), 1e6, 1e-6);
    CHECK_NEAR(params.restart_after(4e-6).offset_at(0.5e-6), 1e6, 1e-6);
    CHECK_NEAR(params.restart_after(6e-6).offset_at(0.5e-6), 3e6, 1e-6);
    CHECK_NEAR(params.restart_after(200e-6).offset_at(0.5e-6), 3e6, 1e-6);
    CHECK_NEAR(params.restart_cold().offset_at(0.5e-6), 3e6, 1e-6);
    CHECK_NEAR(params.restart_cold().standby_s, 100e-6, 1e-18);

    // Through the loop: off before the first row, then band 8 at 0.6 V plus
    // the offset of the set that the time off chooses
    Loop loop(params, 200e6);
    loop.set_filter({0.6, 0.6});
    Controls controls;
    controls.band = 8;
    controls.vco_en = true;
    loop.apply(controls);
    while (loop.advance(0.04e-6) != Event::None) {
    }
    CHECK(!loop.oscillating());
    CHECK_NEAR(loop.frequency(), 0.0, 0.0);
    while (loop.advance(0.1e-6) != Event::None) {
    }
    CHECK_NEAR(loop.frequency(), 6.4e9 + 3e6, 1e-3);  // cold start
    for (const auto& [off, offset] : {std::pair{0.25e-6, 1e6}, std::pair{100e-6, 3e6}, std::pair{0.3e-6, 1e6}}) {
      controls.vco_en = false;
      loop.apply(controls);
      const double back = loop.time() + off;
      while (loop.advance(back) != Event::None) {
      }
      controls.vco_en = true;
      loop.apply(controls);
      while (loop.advance(back + 0.2e-6) != Event::None) {
      }
      CHECK_NEAR(loop.frequency(), 6.4e9 + offset, 1e-3);
    }
  }
  // Linear between rows, the first offset before the first row, the last held
  {
    const ModelParams params = params_of(flat_table(0.0, "restart 1e-6 0.1e-6 -20e6\nrestart 1e-6 0.3e-6 -4e6\n"));
    CHECK_NEAR(params.restart_cold().offset_at(0.2e-6), -12e6, 1e-6);
    CHECK_NEAR(params.restart_cold().offset_at(0.05e-6), -20e6, 1e-6);
    CHECK_NEAR(params.restart_cold().offset_at(5e-6), -4e6, 1e-6);
  }
  // No restart rows: a start of the oscillator stops the run
  {
    const ModelParams params = params_of(flat_table(0.0, ""));
    CHECK_THROWS(params.restart_cold());
    Loop loop(params, 200e6);
    Controls controls;
    controls.vco_en = true;
    CHECK_THROWS(loop.apply(controls));
  }

  // LEAKAGE
  // Linear between rows, held beyond them, none without rows
  {
    const ModelParams params = params_of(flat_table(0.0, running + "leak 0.3 1e-9\nleak 0.9 4e-9\n"));
    CHECK_NEAR(params.leakage(0.45), 1.75e-9, 1e-18);
    CHECK_NEAR(params.leakage(0.1), 1e-9, 1e-18);
    CHECK_NEAR(params.leakage(1.1), 4e-9, 1e-18);
    CHECK_NEAR(params_of(flat_table(0.0, running)).leakage(0.6), 0.0, 0.0);
  }
  // Positive current discharges vctrl: 100 nA for 1 us from 0.6 V takes 0.1 pC
  // off 25.5 pF, 3.92 mV, and the share through R1 drops 0.78 mV more across
  // it; negative charges it
  for (double leak : {100e-9, -100e-9}) {
    ModelParams params = params_of(flat_table(0.0, running + "leak 0 7e-9\nleak 1.2 7e-9\n"));
    params.set_leakage(leak);
    Loop loop(params, 200e6);
    loop.set_filter({0.6, 0.6});
    while (loop.advance(1e-6) != Event::None) {
    }
    CHECK_NEAR(loop.vctrl(), 0.6 - leak * (1e-6 / 25.5e-12 + 8.8e3 * (24.0 / 25.5) * (24.0 / 25.5)), 0.002e-3);
  }

  // WORST OF THE FOUR
  CHECK(slowest({0.8e-6, 0.9e-6, 1.1e-6, 1.0e-6}) == 2);
  CHECK(slowest({1.1e-6, 1.0e-6, 0.9e-6, 0.8e-6}) == 0);
  CHECK(slowest({0.8e-6, 0.9e-6, 1.0e-6, 1.1e-6}) == 3);
  CHECK(slowest({0.8e-6, std::nan(""), 1.1e-6, 1.0e-6}) == 1);  // never settled
  CHECK(slowest({1.1e-6, 1.0e-6, std::nan(""), 0.8e-6}) == 2);
  CHECK_THROWS(slowest({}));

  // GARBLED AND MISSING ROWS
  const std::string base = flat_table(0.0, "");
  CHECK_THROWS(params_of(base + "restart 0.25e-6 0.1e-6\n"));                          // short row
  CHECK_THROWS(params_of(base + "restart 0.25e-6 0.1e-6 1e6 2\n"));                    // long row
  CHECK_THROWS(params_of(base + "restart 0 0.1e-6 1e6\nrestart 0 0.2e-6 1e6\n"));     // no standby
  CHECK_THROWS(params_of(base + "restart 1e-6 -0.1e-6 1e6\nrestart 1e-6 0.2e-6 1e6\n"));  // before vco_en
  CHECK_THROWS(params_of(base + "restart 1e-6 0.1e-6 1e6\nrestart 1e-6 0.1e-6 2e6\n"));  // same time twice
  CHECK_THROWS(params_of(base + "restart 1e-6 0.1e-6 1e6\n"));                          // one row
  CHECK_THROWS(params_of(base + "restart 1e-6 0.1e-6 1MHz\nrestart 1e-6 0.2e-6 0\n"));  // unit suffix
  CHECK_THROWS(params_of(base + "leak 0.6\n"));
  CHECK_THROWS(params_of(base + "leak 0.6 1nA\nleak 0.9 1e-9\n"));
  CHECK_THROWS(params_of(base + "leak 0.6 1e-9\n"));                                   // one row
  CHECK_THROWS(params_of(base + "leak 0.6 1e-9\nleak 0.6 2e-9\n"));                    // same vctrl twice
  CHECK_THROWS(params_of(base + "release_error_min_s = 0.6e-9\nrelease_error_max_s = 0.5e-9\n"));
  CHECK_THROWS(params_of(base).release_error(ReleaseEnd::min));                        // missing
  CHECK_THROWS(params_of(base + "release_error_min_s = -0.5e-9\n").release_error(ReleaseEnd::max));
  CHECK_NEAR(params_of(base + "release_error_min_s = -0.5e-9\nrelease_error_max_s = 0.4e-9\n").release_error(ReleaseEnd::max),
             0.4e-9, 1e-21);

  // THE TOOL
  // The hand-made typical file: the worst of the four cases is the figure, each
  // first comparison lies at its release error, and nothing searches or presets
  const std::string typical = case_path("model_tt.txt");
  const ToolRun relock = run_tool("pllmodel", "relock " + typical + " --standby 0.25e-6");
  CHECK(relock.status == 0);
  double worst = 0.0;
  for (const char* name : {"high_min", "high_max", "low_min", "low_max"}) {
    const std::string prefix = name;
    worst = std::max(worst, figure(relock, prefix + "_relock_us"));
    CHECK_NEAR(figure(relock, prefix + "_first_error_ps"), figure(relock, prefix + "_release_error_ps"), 5.0);
    CHECK(figure(relock, prefix + "_lost") == 0 && figure(relock, prefix + "_search") == 0 &&
          figure(relock, prefix + "_preset") == 0);
  }
  CHECK_NEAR(figure(relock, "relock_us"), worst, 0.0);
  CHECK(figure(relock, "relock_us") > 0.3 && figure(relock, "relock_us") < 2.0);
  CHECK(figure(relock, "high_min_vctrl") > figure(relock, "low_min_vctrl"));
  CHECK_NEAR(figure(relock, "high_min_release_error_ps"), -500.0, 1e-6);
  CHECK_NEAR(figure(relock, "high_max_release_error_ps"), 500.0, 1e-6);

  // Inputs that can't serve stop it: rows that stop at 0.3 and 0.9 V, no pump
  // table, a garbled file, no standby
  CHECK(run_tool("pllmodel", "relock " + case_path("model_tt_measured.txt") + " --standby 0.25e-6").status == 2);
  CHECK(run_tool("pllmodel", "relock " + case_path("model_missing_pump.txt") + " --standby 0.25e-6").status == 2);
  CHECK(run_tool("pllmodel", "relock " + case_path("model_garbled.txt") + " --standby 0.25e-6").status == 2);
  CHECK(run_tool("pllmodel", "relock " + typical).status == 2);
  CHECK(run_tool("pllmodel", "relock-points " + case_path("model_garbled.txt")).status == 2);
  return check::finish();
}

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>

#include "analysis.hpp"
#include "check.hpp"
#include "tool_run.hpp"

namespace {

// Every band straight at 0.35 GHz/V, band 8 on 6.4 GHz at 0.6 V, steps of 50 MHz;
// a flat pump, a 0.4 ns reset pulse and no offsets; a down switch delay and a
// skew in s are written as the centroid and the first moment that give them
std::string smooth_table(double up, double down, double offset, double leak, double delay = 0.0, double skew = 0.0) {
  std::ostringstream text;
  text << "vdd = 1.2\nvmid = 0.6\nvctrl_low = 0.3\nvctrl_high = 0.9\n"
       << "r1_ohm = 8.8e3\nc1_f = 24e-12\nc2_f = 1.5e-12\npreset_ohm = 2e3\npreset_zero_ohm = 1.2e3\n"
       << "pfd_reset_s = 0.4e-9\npfd_offset_s = " << offset << "\npfd_centroid_s = " << delay + 0.5 * (0.4e-9 + skew)
       << "\npfd_moment_cs = " << skew * 0.5 * (up + down) * 0.4e-9 << "\ndivider_delay_s = 0\n"
       << "leak 0 " << leak << "\nleak 1.2 " << leak << "\n";
  for (double vctrl : {0.3, 0.6, 0.9}) text << "pump " << vctrl << " " << up << " " << down << "\n";
  for (int band = 0; band < 16; ++band)
    for (double vctrl : {0.3, 0.45, 0.6, 0.75, 0.9})
      text << "osc " << band << " " << vctrl << " " << 6.4e9 + 0.05e9 * (8 - band) + 0.35e9 * (vctrl - 0.6) << "\n";
  return text.str();
}

ModelParams params_of(const std::string& text) {
  std::istringstream input(text);
  return ModelParams::parse(input, "inline");
}

// A loop started in lock at 0.6 V with both pump sources on, the feedback edge
// 'late' after the reference edge at 0, run to 'until'
Loop pulse_run(const ModelParams& params, double late, double until) {
  Loop loop(params, 200e6);
  loop.set_filter({0.6, 0.6});
  Controls controls;
  controls.band = 8;
  controls.pump_en = true;
  controls.pfd_rst = false;
  controls.vco_en = true;
  controls.div_release = true;
  loop.start_locked(controls, late);
  while (loop.advance(until) != Event::None) {
  }
  return loop;
}

PhaseSummary settle(const ModelParams& params, const TransientSetup& setup) {
  const Loop loop = run_transient(params, setup, nullptr);
  return summarize_phase(loop.phase_errors(), 20, 10e-12);
}

}  // namespace

int main() {
  const ModelParams ideal = params_of(smooth_table(200e-6, 200e-6, 0.0, 0.0));
  TransientSetup setup;
  setup.band = 8;
  setup.vctrl = 0.6;
  setup.reference_hz = 200e6;
  setup.phase_s = 100e-12;
  setup.stop_s = 1.5e-6;

  // PHASE STEP
  // Feedback 100 ps late at lock: the error dies away to nothing
  const Loop stepped = run_transient(ideal, setup, nullptr);
  const auto& errors = stepped.phase_errors();
  CHECK_NEAR(errors.front().error, 100e-12, 1e-15);
  CHECK_NEAR(errors.front().time, 0.0, 1e-15);
  CHECK(errors[1].error < errors[0].error && errors[1].error > 50e-12);
  const PhaseSummary phase = summarize_phase(errors, 20, 10e-12);
  CHECK(phase.settled < 0.05e-12);
  CHECK_NEAR(phase.mean, 0.0, 0.05e-12);
  CHECK(phase.entered > 0.1e-6 && phase.entered < 1e-6);
  CHECK_NEAR(stepped.vctrl(), 0.6, 0.1e-3);

  // A feedback edge that is early gives a mirror image
  TransientSetup early = setup;
  early.phase_s = -100e-12;
  const Loop mirrored = run_transient(ideal, early, nullptr);
  CHECK_NEAR(mirrored.phase_errors().front().error, -100e-12, 1e-15);
  CHECK_NEAR(mirrored.phase_errors()[5].error, -errors[5].error, 0.5e-12);

  // Reference edges 100 ps late from 1.005 us on make the settled feedback 100 ps early
  TransientSetup delayed = setup;
  delayed.phase_s = 0.0;
  delayed.phase_step_at_s = 1.0025e-6;
  delayed.phase_step_s = 100e-12;
  delayed.stop_s = 2.5e-6;
  const Loop late = run_transient(ideal, delayed, nullptr);
  const auto after = std::find_if(late.phase_errors().begin(), late.phase_errors().end(),
                                  [](const PhaseSample& sample) { return sample.time > 1e-6; });
  CHECK(after != late.phase_errors().end());
  CHECK_NEAR(after->error, -100e-12, 0.5e-12);
  CHECK_NEAR(after->time, 1.005e-6 + 100e-12, 1e-15);
  CHECK(summarize_phase(late.phase_errors(), 20, 10e-12).settled < 0.05e-12);

  // FIRST PUMP PULSE
  // Up alone for the first 100 ps: 200 uA into the filter from rest lifts vctrl by
  // (20 fC + 24 pF x 1.65647 V x (1 - exp(-0.1 / 12.4235))) / 25.5 pF = 13.283 mV
  char folder[] = "/tmp/test_model_transient_XXXXXX";
  CHECK(mkdtemp(folder) != nullptr);
  const std::string vctrl_file = std::string(folder) + "/model_transient_vctrl.txt";
  const std::string phase_file = std::string(folder) + "/model_transient_phase.txt";
  const ToolRun tool = run_tool("pllmodel", "transient inline_unused --band 8 --vctrl 0.6 --ref-hz 200e6 --phase-ps 100 "
                                            "--stop 1e-6 --out " + vctrl_file);
  CHECK(tool.status != 0);  // no such parameter file
  std::ofstream(phase_file + ".params") << smooth_table(200e-6, 200e-6, 0.0, 0.0);
  const ToolRun good = run_tool("pllmodel", "transient " + phase_file + ".params --band 8 --vctrl 0.6 --ref-hz 200e6 "
                                            "--phase-ps 100 --stop 1e-6 --out " + vctrl_file + " --phase-out " + phase_file);
  CHECK(good.status == 0);
  CHECK(figure(good, "settled_ps") < 0.1);
  CHECK_NEAR(figure(good, "first_error_ps"), 100.0, 1e-3);
  std::ifstream vctrl_rows(vctrl_file);
  std::string header;
  std::getline(vctrl_rows, header);
  CHECK(header == "time_s vctrl_v");
  double time = 0.0, vctrl = 0.0;
  vctrl_rows >> time >> vctrl;
  CHECK_NEAR(time, 0.0, 1e-15);
  CHECK_NEAR(vctrl, 0.6, 1e-9);
  vctrl_rows >> time >> vctrl;
  CHECK_NEAR(time, 0.1e-9, 1e-15);
  CHECK_NEAR(vctrl, 0.6 + 13.283e-3, 0.002e-3);
  int rows = 2;
  while (vctrl_rows >> time >> vctrl) ++rows;
  CHECK(rows == 10001);
  std::ifstream phase_rows(phase_file);
  std::getline(phase_rows, header);
  CHECK(header == "time_s phase_error_s");

  // Options that don't go together, or are missing, stop the tool
  const std::string base = "transient " + phase_file + ".params --band 8 --vctrl 0.6 --ref-hz 200e6 --phase-ps 100 ";
  CHECK(run_tool("pllmodel", base + "--stop 1e-6").status != 0);
  CHECK(run_tool("pllmodel", base + "--stop 1e-6 --out " + vctrl_file + " --step-at 1e-7").status != 0);
  CHECK(run_tool("pllmodel", base + "--stop 1e-6 --out " + vctrl_file + " --band 16").status != 0);

  // REFERENCE STEP
  // 200 to 201 MHz: vctrl ends where 0.35 GHz/V gives 32 MHz more, 0.691429 V
  TransientSetup step = setup;
  step.phase_s = 0.0;
  step.step_at_s = 0.2e-6;
  step.step_hz = 201e6;
  step.stop_s = 2e-6;
  const Loop moved = run_transient(ideal, step, nullptr);
  CHECK_NEAR(moved.vctrl(), 0.691429, 0.05e-3);
  CHECK_NEAR(moved.frequency(), 6.432e9, 2e3);
  CHECK(summarize_phase(moved.phase_errors(), 20, 10e-12).settled < 0.05e-12);

  // STATIC ERROR
  // Up 2% strong: the feedback comes early, Iup 0.4 ns = Idn (0.4 ns - e), so
  // e = -0.4 ns x 4 / 200 = -8.0 ps
  CHECK_NEAR(settle(params_of(smooth_table(204e-6, 200e-6, 0.0, 0.0)), setup).mean, -8.0e-12, 0.05e-12);
  // Down 2% strong: Iup (e + 0.4 ns) = Idn 0.4 ns, e = +8.0 ps
  CHECK_NEAR(settle(params_of(smooth_table(200e-6, 204e-6, 0.0, 0.0)), setup).mean, 8.0e-12, 0.05e-12);
  // Detector offset, both signs
  CHECK_NEAR(settle(params_of(smooth_table(200e-6, 200e-6, 5e-12, 0.0)), setup).mean, 5e-12, 0.05e-12);
  CHECK_NEAR(settle(params_of(smooth_table(200e-6, 200e-6, -5e-12, 0.0)), setup).mean, -5e-12, 0.05e-12);
  // 100 nA of leakage needs 100 nA x 5 ns / 200 uA = 2.5 ps of extra up each cycle
  CHECK_NEAR(settle(params_of(smooth_table(200e-6, 200e-6, 0.0, 100e-9)), setup).mean, 2.5e-12, 0.05e-12);

  // SWITCH LAGS
  // 0.3 ns of common lag: no current before 0.3 ns, and the same 20 fC of net
  // charge (200 uA for the 100 ps that the feedback is late), complete once
  // the switches open 0.3 ns after the reset at 0.5 ns
  const ModelParams lagged = params_of(smooth_table(200e-6, 200e-6, 0.0, 0.0, 0.3e-9, 0.0));
  CHECK_NEAR(pulse_run(lagged, 100e-12, 0.25e-9).vctrl(), 0.6, 1e-12);
  const Loop lagged_cycle = pulse_run(lagged, 100e-12, 2e-9);
  const Loop plain_cycle = pulse_run(ideal, 100e-12, 2e-9);
  CHECK(lagged_cycle.pump_pulses().size() == 1 && plain_cycle.pump_pulses().size() == 1);
  CHECK_NEAR(lagged_cycle.pump_pulses().front().charge, 20e-15, 0.01e-15);
  CHECK_NEAR(plain_cycle.pump_pulses().front().charge, 20e-15, 0.01e-15);
  CHECK_NEAR(lagged_cycle.pump_pulses().front().time, 0.8e-9, 1e-15);
  CHECK_NEAR(plain_cycle.pump_pulses().front().time, 0.5e-9, 1e-15);
  // The up switch 50 ps behind the down switch, edges together: the down
  // current alone for 50 ps pulls C2 down by 200 uA x 50 ps / 1.5 pF = 6.67 mV
  // (R1 C2 is 13 ns), and the up current alone for 50 ps at the end gives it back.
  const ModelParams skewed = params_of(smooth_table(200e-6, 200e-6, 0.0, 0.0, 0.0, 50e-12));
  CHECK_NEAR(pulse_run(skewed, 0.0, 50e-12).vctrl(), 0.6 - 6.667e-3, 0.05e-3);
  const Loop skewed_cycle = pulse_run(skewed, 0.0, 2e-9);
  CHECK_NEAR(skewed_cycle.pump_pulses().front().charge, 0.0, 0.01e-15);
  CHECK_NEAR(skewed_cycle.pump_pulses().front().time, 0.45e-9, 1e-15);
  // The up switch ahead of the down switch: the same dip the other way
  const ModelParams ahead = params_of(smooth_table(200e-6, 200e-6, 0.0, 0.0, 0.1e-9, -50e-12));
  CHECK_NEAR(pulse_run(ahead, 0.0, 0.1e-9).vctrl(), 0.6 + 6.667e-3, 0.05e-3);
  // A skew leaves the mean error in lock alone
  CHECK_NEAR(settle(skewed, setup).mean, 0.0, 0.05e-12);
  // A switch can't close before its detector state
  CHECK_THROWS(Loop(params_of(smooth_table(200e-6, 200e-6, 0.0, 0.0, 0.0, -50e-12)), 200e6));
  CHECK_THROWS(Loop(params_of(smooth_table(200e-6, 200e-6, 0.0, 0.0, -0.1e-9, 0.0)), 200e6));
  // and a moment with no reset pulse gives no skew
  std::string no_reset = smooth_table(200e-6, 200e-6, 0.0, 0.0, 0.0, 50e-12);
  no_reset.replace(no_reset.find("pfd_reset_s = 0.4e-9"), 20, "pfd_reset_s = 0");
  CHECK_THROWS(Loop(params_of(no_reset), 200e6));

  // TRIM
  // Code 7 scales the pump by 1.6 / 1.0286, so the first pulse lifts vctrl that much more
  Loop trimmed(ideal, 200e6);
  trimmed.set_filter({0.6, 0.6});
  Controls controls;
  controls.band = 8;
  controls.icp_trim = 7;
  controls.pump_en = true;
  controls.pfd_rst = false;
  controls.vco_en = true;
  controls.div_release = true;
  trimmed.start_locked(controls, 100e-12);
  while (trimmed.advance(0.1e-9) != Event::None) {
  }
  CHECK_NEAR(trimmed.vctrl() - 0.6, 13.283e-3 * trim_scale(7), 0.005e-3);

  return check::finish();
}

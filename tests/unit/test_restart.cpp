#include <stdlib.h>

#include <cmath>
#include <cstdio>
#include <functional>
#include <string>
#include <vector>

#include "check.hpp"
#include "restart.hpp"
#include "tool_run.hpp"

namespace {

const double pi = std::acos(-1.0);

ToolRun pllmeasure(const std::string& arguments) { return run_tool("pllmeasure", arguments); }

std::string quoted(const std::string& name) { return "'" + case_path(name) + "'"; }

double ramp(double t, double at) { return std::min(1.0, std::max(0.0, (t - at) / 50e-12)); }

// A restart as the deck writes it: vco_en rises through 0.6 V at enable (its
// 50 ps ramp centred there), tail_bypass falls 100 ns later, and the tank's
// swing grows from 1 mV to 0.7 V between 8 and 18 ns after enable. The
// frequency is f0 plus offset(t after enable). With a standby before it,
// vco_en starts high and falls at 0.2 ns.
Waveform restart(double f0, const std::function<double(double)>& offset, bool standby_first = false,
                 double stop = 121e-9, double bypass_after = 100e-9) {
  const double enable = 1.025e-9;
  const double step = 1.0 / (100 * f0);
  Waveform waveform;
  waveform.names = {"time", "vdiff", "v(vco_en_drv)", "v(tail_bypass_drv)"};
  waveform.columns.resize(4);
  double phase = 0.0;
  for (double t = 0.0; t <= stop; t += step) {
    const double after = t - enable;
    phase += 2 * pi * (f0 + offset(after)) * step;
    const double swing = after < 8e-9 ? 1e-3 : std::min(0.7, 1e-3 + 0.699 * (after - 8e-9) / 10e-9);
    double enable_level = 1.2 * ramp(t, enable - 25e-12);
    if (standby_first) enable_level = std::max(enable_level, 1.2 * (1.0 - ramp(t, 0.2e-9)));
    waveform.columns[0].push_back(t);
    waveform.columns[1].push_back(swing * std::sin(phase));
    waveform.columns[2].push_back(enable_level);
    waveform.columns[3].push_back(1.2 * (1.0 - ramp(t, enable + bypass_after - 25e-12)));
  }
  return waveform;
}

// +20 MHz falling to zero over the first 60 ns, then -2 MHz once the bypass
// opens at 100 ns
double settling(double after) {
  if (after >= 100e-9) return -2e6;
  return after < 60e-9 ? 20e6 * (1.0 - after / 60e-9) : 0.0;
}

const RestartRow* row_at(const RestartFigures& figures, double time) {
  for (const auto& row : figures.rows)
    if (std::fabs(row.time - time) < 1e-12) return &row;
  return nullptr;
}

// The offset of the row that starts with the text, or NaN
double printed_offset(const std::string& output, const std::string& start) {
  const auto at = output.find("\n" + start);
  if (at == std::string::npos) return std::nan("");
  return std::stod(output.substr(at + 1 + start.size()));
}

// A whole-loop exit at a 100 MHz reference, edges at 5 ns + 10 ns n, with
// 100 ps ramps sampled every 10 ps: vco_en at 1 ns, the release at 51 ns, and
// a 400 MHz tank that runs offset_hz above that until the release. The
// feedback edge of the k-th pair after the release is error(k) late. vctrl
// holds 0.6 V until the release, then moves by sign times 0.12 V at 100 ns and
// settles to sign times 0.05 V from 200 ns on.
double control(double t, double sign) {
  if (t < 51e-9) return 0.6;
  if (t < 100e-9) return 0.6 + sign * 0.12 * (t - 51e-9) / 49e-9;
  if (t < 200e-9) return 0.6 + sign * (0.12 - 0.07 * (t - 100e-9) / 100e-9);
  return 0.6 + sign * 0.05;
}

Waveform loop_exit(double offset_hz, const std::function<double(int)>& error, double stop = 612e-9,
                   double sign = 1.0) {
  const double step = 10e-12, f0 = 400e6;
  auto square = [](double t, double edge) {
    return 1.2 * std::min(1.0, std::max(0.0, (t - edge + 50e-12) / 100e-12)) *
           std::min(1.0, std::max(0.0, (edge + 5e-9 + 50e-12 - t) / 100e-12));
  };
  Waveform waveform;
  waveform.names = {"time", "vdiff", "v(fref)", "v(fdiv)", "v(vctrl)"};
  waveform.columns.resize(5);
  double phase = 0.0;
  for (int i = 0; i * step <= stop; ++i) {
    const double t = i * step;
    phase += 2 * pi * (f0 + (t < 51e-9 ? offset_hz : 0.0)) * step;
    const int n = static_cast<int>(std::floor((t - 5e-9 + 2.5e-9) / 10e-9));
    const double edge = 5e-9 + 10e-9 * n;
    const int k = n - 5;
    waveform.columns[0].push_back(t);
    waveform.columns[1].push_back(0.5 * std::sin(phase));
    waveform.columns[2].push_back(n >= 0 ? square(t, edge) : 0.0);
    waveform.columns[3].push_back(k >= 0 ? square(t, edge + error(k)) : 1.2);
    waveform.columns[4].push_back(control(t, sign));
  }
  return waveform;
}

// 200 ps late at the first pair, 20 ps less each cycle, then 3 ps from the
// tenth pair on, so that the ninth (20 ps) is the last outside 10 ps of the mean.
double closing(int k) { return std::max(3e-12, 200e-12 - 20e-12 * k); }

void write_waveform(const std::string& path, const Waveform& waveform) {
  std::FILE* file = std::fopen(path.c_str(), "w");
  std::fprintf(file, "time vdiff v(fref) v(fdiv) v(vctrl)\n");
  for (std::size_t i = 0; i < waveform.time().size(); ++i)
    std::fprintf(file, "%.6e %.6e %.6e %.6e %.6e\n", waveform.columns[0][i], waveform.columns[1][i],
                 waveform.columns[2][i], waveform.columns[3][i], waveform.columns[4][i]);
  std::fclose(file);
}

}  // namespace

int main() {
  // CONTROL TIMES
  const auto exit = exit_times(0.2e-9, 0.3e-6, 20e-9);
  CHECK_NEAR(exit.vco_en, 0.2e-9, 1e-18);
  CHECK_NEAR(exit.tail_bypass, 300.2e-9, 1e-18);
  CHECK_NEAR(exit.stop, 320.2e-9, 1e-18);
  const auto entry = entry_times(3e-9, 0.25e-6);
  CHECK_NEAR(entry.vco_en, 3e-9, 1e-18);
  CHECK_NEAR(entry.tail_bypass, 3e-9, 1e-18);
  CHECK_NEAR(entry.stop, 253e-9, 1e-18);
  CHECK_THROWS(exit_times(0.2e-9, 0.0, 20e-9));
  CHECK_THROWS(entry_times(3e-9, -1e-9));
  CHECK(pllmeasure("restart-times --lead 0.2e-9 --hold 0.3e-6 --past 20e-9").output ==
        "vco_en_s = 2e-10\ntail_bypass_s = 3.002e-07\nstop_s = 3.202e-07\n");
  CHECK(pllmeasure("standby-times --running 3e-9 --standby 0.25e-6").output ==
        "vco_en_s = 3e-09\ntail_bypass_s = 3e-09\nstop_s = 2.53e-07\n");
  CHECK(pllmeasure("restart-times --lead 0.2e-9 --hold 0.3e-6").status == 2);

  // KNOWN RESTART
  // The swing passes 0.35 V at 13 ns, so the first row is the window from 15
  // to 20 ns, whose halves both swing more. Each window reads the mean offset
  // over its span.
  RestartSettings settings{0.6};
  settings.reference = 30e-9;
  const auto figures = restart_figures(restart(1e9, settling), "vdiff", "v(vco_en_drv)", "v(tail_bypass_drv)", settings);
  CHECK_NEAR(figures.enable, 1.025e-9, 1e-12);
  CHECK_NEAR(figures.bypass, 100e-9, 1e-12);
  CHECK_NEAR(figures.settled_frequency, 1e9, 1e3);
  CHECK_NEAR(figures.settled_amplitude, 0.7, 1e-3);
  CHECK_NEAR(figures.drift, 0.0, 1e3);
  CHECK(!figures.rows.empty());
  CHECK_NEAR(figures.rows.front().time, 17.5e-9, 1e-15);
  CHECK_NEAR(figures.rows.front().offset, 20e6 * (1.0 - 17.5 / 60), 0.1e6);
  CHECK_NEAR(figures.rows.back().time, 112.5e-9, 1e-15);
  CHECK(figures.rows.size() == 20);
  const auto* early = row_at(figures, 37.5e-9);
  CHECK(early != nullptr);
  if (early) {
    CHECK_NEAR(early->offset, 20e6 * (1.0 - 37.5 / 60), 0.1e6);
    CHECK_NEAR(early->frequency, 1e9 + early->offset, 1.0);
    CHECK_NEAR(early->amplitude, 0.7, 1e-3);
  }
  const auto* settled = row_at(figures, 87.5e-9);
  CHECK(settled && std::fabs(settled->offset) < 10e3);
  const auto* opened = row_at(figures, 102.5e-9);
  CHECK(opened && std::fabs(opened->offset + 2e6) < 10e3);

  // OTHER SIGN
  const auto falling = restart_figures(restart(1e9, [](double after) { return -settling(after); }), "vdiff",
                                       "v(vco_en_drv)", "v(tail_bypass_drv)", settings);
  CHECK_NEAR(falling.rows.front().offset, -20e6 * (1.0 - 17.5 / 60), 0.1e6);
  const auto* raised = row_at(falling, 102.5e-9);
  CHECK(raised && std::fabs(raised->offset - 2e6) < 10e3);

  // DRIFT
  // A frequency still rising by 1 MHz over the reference stretch reads about
  // 0.5 MHz from its first half to its second.
  const auto drifting = restart_figures(
      restart(1e9, [](double after) { return after < 100e-9 ? 1e6 * after / 30e-9 : 0.0; }), "vdiff",
      "v(vco_en_drv)", "v(tail_bypass_drv)", settings);
  CHECK_NEAR(drifting.drift, 0.5e6, 0.05e6);

  // STANDBY BEFORE THE EXIT
  // vco_en falls first, as in the short run, and times count from its rise.
  const auto short_run = restart_figures(restart(1e9, settling, true), "vdiff", "v(vco_en_drv)", "v(tail_bypass_drv)",
                                         settings);
  CHECK_NEAR(short_run.enable, 1.025e-9, 1e-12);
  CHECK_NEAR(short_run.rows.front().offset, figures.rows.front().offset, 1.0);

  // REFUSED RUNS
  const auto stops_early = restart(1e9, settling, false, 103e-9);
  CHECK_THROWS(restart_figures(stops_early, "vdiff", "v(vco_en_drv)", "v(tail_bypass_drv)", settings));
  const auto early_bypass = restart(1e9, settling, false, 121e-9, 20e-9);
  CHECK_THROWS(restart_figures(early_bypass, "vdiff", "v(vco_en_drv)", "v(tail_bypass_drv)", settings));
  auto never_enabled = restart(1e9, settling);
  for (auto& level : never_enabled.columns[2]) level = 0.0;
  CHECK_THROWS(restart_figures(never_enabled, "vdiff", "v(vco_en_drv)", "v(tail_bypass_drv)", settings));
  auto never_opened = restart(1e9, settling);
  for (auto& level : never_opened.columns[3]) level = 1.2;
  CHECK_THROWS(restart_figures(never_opened, "vdiff", "v(vco_en_drv)", "v(tail_bypass_drv)", settings));
  auto lifted = restart(1e9, settling);
  for (auto& value : lifted.columns[1]) value += 1.0;
  CHECK_THROWS(restart_figures(lifted, "vdiff", "v(vco_en_drv)", "v(tail_bypass_drv)", settings));
  CHECK_THROWS(restart_figures(restart(1e9, settling), "vdiff", "v(vco_en)", "v(tail_bypass_drv)", settings));

  // COMMAND
  // restart_known.txt is the known restart above at 400 MHz, sampled 25 times
  // a cycle to 121 ns.
  const auto run = pllmeasure("restart-offsets " + quoted("restart_known.txt") +
                              " --level 0.6 --standby 0.25e-6 --reference 30e-9 --table-hz 401e6");
  CHECK(run.status == 0);
  CHECK_NEAR(figure(run, "restart_bypass_s"), 100e-9, 1e-12);
  CHECK_NEAR(figure(run, "restart_settled_hz"), 400e6, 1e3);
  CHECK_NEAR(figure(run, "restart_settled_less_table_hz"), -1e6, 1e3);
  CHECK_NEAR(figure(run, "restart_first_s"), 17.5e-9, 1e-15);
  CHECK_NEAR(printed_offset(run.output, "restart 0.25e-6 1.75e-08 "), 20e6 * (1.0 - 17.5 / 60), 0.2e6);
  CHECK_NEAR(printed_offset(run.output, "restart 0.25e-6 1.025e-07 "), -2e6, 20e3);
  CHECK(pllmeasure("restart-offsets " + quoted("restart_garbled.txt") + " --level 0.6 --standby 0.25e-6").status == 2);
  CHECK(pllmeasure("restart-offsets " + quoted("no_such_file.txt") + " --level 0.6 --standby 0.25e-6").status == 2);
  CHECK(pllmeasure("restart-offsets " + quoted("restart_known.txt") + " --level 0.6").status == 2);

  // LEAKAGE
  // The source's current is the negative of what vctrl loses: -0.5 nA at
  // 0.6 V is 0.5 nA drawn out, and the pump side's +0.2 nA at 0 V is fed in.
  const auto leak = read_leak_rows(case_path("leak_known.log"), 1.2);
  CHECK(leak.size() == 13);
  CHECK_NEAR(leak.front().vctrl, 0.0, 1e-12);
  CHECK_NEAR(leak.front().current, -0.2e-9, 1e-15);
  CHECK_NEAR(leak[6].vctrl, 0.6, 1e-12);
  CHECK_NEAR(leak[6].current, 0.5e-9, 1e-15);
  CHECK_NEAR(leak.back().vctrl, 1.2, 1e-12);
  CHECK_THROWS(read_leak_rows(case_path("leak_known.log"), 1.26));
  const auto short_end = read_leak_rows(case_path("leak_short_end.log"), 1.14);
  CHECK(short_end.size() == 13);
  CHECK_NEAR(short_end.back().vctrl, 1.14, 1e-12);
  CHECK_NEAR(short_end[11].vctrl, 1.1, 1e-12);
  CHECK_THROWS(read_leak_rows(case_path("leak_short_end.log"), 1.2));
  CHECK_THROWS(read_leak_rows(case_path("leak_uneven.log"), 1.2));
  CHECK_THROWS(read_leak_rows(case_path("leak_garbled.log"), 1.2));
  CHECK_THROWS(read_leak_rows(case_path("no_such_file.log"), 1.2));
  const auto rows = pllmeasure("leak-rows " + quoted("leak_known.log") + " --vdd 1.2");
  CHECK(rows.status == 0);
  CHECK(rows.output.find("leak 0 -2.0000e-10\n") == 0);
  CHECK(rows.output.find("\nleak 0.6 5.0000e-10\n") != std::string::npos);
  CHECK(pllmeasure("leak-rows " + quoted("leak_garbled.log") + " --vdd 1.2").status == 2);
  // WHOLE-LOOP EXIT TIMES
  // 30 logic cycles of 10 ns at 200 MHz from vco_en to ARM, one more to ACQUIRE
  const auto loop_exit_edges = loop_exit_times(200e6, 1e-9, 1e-9, 30, 2e-6);
  CHECK_NEAR(loop_exit_edges.vco_en, 2e-9, 1e-18);
  CHECK_NEAR(loop_exit_edges.tail_bypass, 302e-9, 1e-18);
  CHECK_NEAR(loop_exit_edges.release, 312e-9, 1e-18);
  CHECK_NEAR(loop_exit_edges.stop, 2.022e-6, 1e-15);
  CHECK_NEAR(loop_exit_times(100e6, 1e-9, 1e-9, 30, 2e-6).tail_bypass, 602e-9, 1e-18);
  CHECK_THROWS(loop_exit_times(200e6, 1e-9, 5e-9, 30, 2e-6));
  CHECK_THROWS(loop_exit_times(200e6, 1e-9, 1e-9, 0, 2e-6));
  CHECK_THROWS(loop_exit_times(0.0, 1e-9, 1e-9, 30, 2e-6));
  CHECK(pllmeasure("exit-times --ref-hz 200e6 --ref-delay 1e-9 --lead 1e-9 --restart-cycles 30 --after 2e-6").output ==
        "vco_en_s = 2e-09\ntail_bypass_s = 3.02e-07\nrelease_s = 3.12e-07\nstop_s = 2.022e-06\n");
  CHECK(pllmeasure("exit-times --ref-hz 200e6 --ref-delay 1e-9 --lead 1e-9 --after 2e-6").status == 2);

  // WHOLE-LOOP EXIT FIGURES
  // The tenth pair after the release, at 155 ns, is where the error stays
  // within 10 ps: 154 ns after vco_en.
  const ExitSettings exit_settings{1e-9, 51e-9, 600e-9, 400e6, 0.6};
  const auto closed = exit_figures(loop_exit(2e6, closing), "vdiff", "v(fref)", "v(fdiv)", "v(vctrl)", exit_settings);
  CHECK_NEAR(closed.restart_frequency, 402e6, 0.05e6);
  CHECK_NEAR(closed.restart_offset, 2e6, 0.05e6);
  CHECK_NEAR(closed.first_error, 200e-12, 0.5e-12);
  CHECK_NEAR(closed.final_error, 3e-12, 0.5e-12);
  CHECK_NEAR(closed.mean_error, 3e-12, 0.5e-12);
  CHECK(closed.cycles == 55);
  CHECK(closed.relock.has_value());
  if (closed.relock) CHECK_NEAR(*closed.relock, 154e-9, 1e-12);
  CHECK_NEAR(closed.held_vctrl, 0.6, 1e-6);
  CHECK_NEAR(closed.excursion, 0.12, 1e-4);
  CHECK_NEAR(closed.final_vctrl, 0.65, 1e-6);

  // Feedback early and the tank slow: every sign turns
  const auto leading = exit_figures(loop_exit(-3e6, [](int k) { return -closing(k); }, 612e-9, -1.0), "vdiff",
                                  "v(fref)", "v(fdiv)",
                                  "v(vctrl)", exit_settings);
  CHECK_NEAR(leading.restart_offset, -3e6, 0.05e6);
  CHECK_NEAR(leading.first_error, -200e-12, 0.5e-12);
  CHECK_NEAR(leading.final_error, -3e-12, 0.5e-12);
  CHECK(leading.relock.has_value());
  if (leading.relock) CHECK_NEAR(*leading.relock, 154e-9, 1e-12);
  CHECK_NEAR(leading.excursion, 0.12, 1e-4);
  CHECK_NEAR(leading.final_vctrl, 0.55, 1e-6);

  // A ringing of +-30 ps to the end never settles
  const auto ringing = exit_figures(loop_exit(0.0, [](int k) { return k % 2 ? 30e-12 : -30e-12; }), "vdiff",
                                    "v(fref)", "v(fdiv)", "v(vctrl)", exit_settings);
  CHECK(!ringing.relock.has_value());

  // Refused: a release inside the first window, a run that stops early, a
  // missing column
  ExitSettings too_soon = exit_settings;
  too_soon.release = 4e-9;
  CHECK_THROWS(exit_figures(loop_exit(2e6, closing), "vdiff", "v(fref)", "v(fdiv)", "v(vctrl)", too_soon));
  CHECK_THROWS(exit_figures(loop_exit(2e6, closing, 500e-9), "vdiff", "v(fref)", "v(fdiv)", "v(vctrl)", exit_settings));
  CHECK_THROWS(exit_figures(loop_exit(2e6, closing), "vdiff", "v(ref)", "v(fdiv)", "v(vctrl)", exit_settings));
  CHECK_THROWS(exit_figures(loop_exit(2e6, closing), "vdiff", "v(fref)", "v(fdiv)", "v(ctrl)", exit_settings));

  // COMMAND
  char exit_folder[] = "/tmp/test_restart_XXXXXX";
  CHECK(mkdtemp(exit_folder) != nullptr);
  const std::string exit_wave = std::string(exit_folder) + "/exit.txt";
  write_waveform(exit_wave, loop_exit(2e6, closing));
  const std::string exit_options = " --level 0.6 --vco-en 1e-9 --release 51e-9 --after 600e-9 --table-hz 400e6";
  const auto exit_run = pllmeasure("exit-figures " + exit_wave + exit_options);
  CHECK(exit_run.status == 0);
  CHECK_NEAR(figure(exit_run, "restart_offset_mhz"), 2.0, 0.05);
  CHECK_NEAR(figure(exit_run, "first_error_ps"), 200.0, 0.5);
  CHECK_NEAR(figure(exit_run, "final_error_ps"), 3.0, 0.5);
  CHECK_NEAR(figure(exit_run, "relock_us"), 0.154, 1e-6);
  CHECK_NEAR(figure(exit_run, "excursion_mv"), 120.0, 0.1);
  CHECK_NEAR(figure(exit_run, "final_vctrl_v"), 0.65, 1e-4);
  const std::string ringing_wave = std::string(exit_folder) + "/ringing.txt";
  write_waveform(ringing_wave, loop_exit(0.0, [](int k) { return k % 2 ? 30e-12 : -30e-12; }));
  const auto ringing_run = pllmeasure("exit-figures " + ringing_wave + exit_options);
  CHECK(ringing_run.status == 3);
  CHECK(std::isnan(figure(ringing_run, "relock_us")));
  CHECK_NEAR(figure(ringing_run, "final_error_ps"), -30.0, 0.5);
  CHECK(pllmeasure("exit-figures " + quoted("restart_garbled.txt") + exit_options).status == 2);
  const std::string no_table = " --level 0.6 --vco-en 1e-9 --release 51e-9 --after 600e-9";
  CHECK(pllmeasure("exit-figures " + exit_wave + no_table).status == 2);
  std::remove(exit_wave.c_str());
  std::remove(ringing_wave.c_str());
  std::remove(exit_folder);
  return check::finish();
}

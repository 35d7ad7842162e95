#include <unistd.h>

#include <chrono>
#include <cmath>
#include <cstdio>
#include <string>

#include "check.hpp"
#include "parse.hpp"
#include "loop_figures.hpp"
#include "tool_run.hpp"

namespace {

ToolRun pllmeasure(const std::string& arguments) { return run_tool("pllmeasure", arguments); }

std::string quoted(const std::string& name) { return "'" + case_path(name) + "'"; }

bool has_line(const ToolRun& run, const std::string& line) {
  return run.output.find(line + "\n") != std::string::npos;
}

// v(ramp) = 0.1 V/ns from 0 to 10 ns, one sample a nanosecond
Series ramp() {
  Series series;
  for (int i = 0; i <= 10; ++i) {
    series.time.push_back(i * 1e-9);
    series.value.push_back(0.1 * i);
  }
  return series;
}

}  // namespace

int main() {
  // PRINTED TIMES
  CHECK(printed_time(1.23456789e-9) == 1.234568e-9);
  CHECK(printed_time(-1.23456749e-9) == -1.234567e-9);
  CHECK(as_printed("%.6f", 0.0000004) == 0.0);

  // SOURCE DELAY
  CHECK_NEAR(source_delay(11.9e-9, 0.2e-9, 5e-9), 1.7e-9, 1e-18);
  CHECK_NEAR(source_delay(-3e-9, 0.0, 5e-9), 2e-9, 1e-18);
  CHECK_NEAR(source_delay(10.2e-9, 0.2e-9, 5e-9), 5e-9, 1e-18);   // a whole period stays a period
  CHECK_NEAR(source_delay(0.2e-9, 0.2e-9, 5e-9), 5e-9, 1e-18);    // and zero becomes one
  CHECK_THROWS(source_delay(1e-9, 0.0, 0.0));
  CHECK_THROWS(source_delay(1.0, 0.0, 5e-9));

  // RUN START
  // Feedback edge at 12 ns, buffered reference edge 0.2 ns after the slice's
  // 5 ns source delay, 100 ps of phase error at 200 MHz.
  const auto start = loop_start(12e-9, 5.2e-9, 5e-9, 100, 200e6);
  CHECK_NEAR(start.buffer_delay, 0.2e-9, 1e-18);
  CHECK_NEAR(start.zero, 11.9e-9, 1e-18);
  CHECK_NEAR(start.period, 5e-9, 1e-18);
  CHECK_NEAR(start.reference_delay, 1.7e-9, 1e-18);
  CHECK_NEAR(start.detector_release, 5.9e-9, 1e-18);
  const auto early = loop_start(12e-9, 5.2e-9, 5e-9, -100, 200e6);
  CHECK_NEAR(early.zero, 12.1e-9, 1e-18);
  CHECK_NEAR(early.reference_delay, 1.9e-9, 1e-18);
  CHECK_THROWS(loop_start(12e-9, 5.2e-9, 5e-9, 100, 0.0));

  // WALKED REFERENCE
  // The second feedback edge of a slice at 201 MHz lies 10 ns after its
  // buffered edge, two periods and 47.752 ps, so with 2 ps of phase error the
  // edges walk 47.752 ps later from 0.5 ns after the buffered edge until 0.3 ns
  // before the detector's release, one period and 1 ns before zero.
  const auto slice = loop_start(15.1e-9, 5.1e-9, 5e-9, 2, 201e6);
  CHECK_NEAR(slice.detector_release, 9.122876e-9, 1e-18);
  const auto walk = reference_walk(slice, 5.1e-9, 0.5e-9);
  CHECK_NEAR(walk.shift, 47.752e-12, 1e-18);
  CHECK_NEAR(walk.from, 5.6e-9, 1e-18);
  CHECK_NEAR(walk.to, 8.822876e-9, 1e-18);
  CHECK_NEAR(reference_walk(slice, 5.2e-9, 0.5e-9).shift, -52.248e-12, 1e-18);   // earlier
  CHECK_THROWS(reference_walk(slice, 5.1e-9, 3.7e-9));   // 23 ps for 48 ps of walk

  const auto held = held_run(start, 12e-9, 600e-9, 50e-9);
  CHECK_NEAR(held.stop, 612e-9, 1e-18);
  CHECK_NEAR(held.output_from, 562e-9, 1e-18);
  CHECK_NEAR(held.last_cycle_from, 607e-9, 1e-18);

  // REFERENCE STEP
  // 600 ns is 120 periods, and 602.6 ns rounds to 121.
  const auto stepped = stepped_run(start, 600e-9, 480e-9, 100e-9);
  CHECK(stepped.step_cycles == 120);
  CHECK_NEAR(stepped.model_step_at, 600e-9, 1e-18);
  CHECK_NEAR(stepped.source_step_at, 611.7e-9, 1e-18);
  CHECK_NEAR(stepped.step_time, 611.9e-9, 1e-18);
  CHECK_NEAR(stepped.stop, 1091.9e-9, 1e-18);
  CHECK_NEAR(stepped.model_stop, 1080e-9, 1e-18);
  CHECK_NEAR(stepped.output_from, 511.9e-9, 1e-18);
  CHECK_NEAR(stepped.last_cycle_from, 606.9e-9, 1e-18);
  CHECK_NEAR(stepped.phase_step_to, 590e-9, 1e-18);
  CHECK_NEAR(stepped.reference_step_to, 1070e-9, 1e-18);
  CHECK(stepped_run(start, 602.6e-9, 480e-9, 100e-9).step_cycles == 121);
  CHECK(stepped_run(start, 602.4e-9, 480e-9, 100e-9).step_cycles == 120);
  CHECK_THROWS(stepped_run(start, 0.0, 480e-9, 100e-9));
  // a phase window shorter than the settling run
  const auto windowed = stepped_run(start, 1.2e-6, 480e-9, 100e-9, 600e-9);
  CHECK_NEAR(windowed.phase_step_to, 590e-9, 1e-18);
  CHECK_NEAR(windowed.model_step_at, 1.2e-6, 1e-18);
  CHECK_NEAR(windowed.reference_step_to, 1670e-9, 1e-18);
  CHECK_THROWS(stepped_run(start, 600e-9, 480e-9, 100e-9, 700e-9));

  // TEN CYCLES AT 201 MHZ
  // The period is taken as printed, 4.975124 ns.
  const auto faster = loop_start(12e-9, 5.2e-9, 5e-9, 100, 201e6);
  CHECK(faster.period == 4.975124e-9);
  const auto cycles = cycle_run(faster, 10);
  CHECK(cycles.stop == 6.265124e-8);
  CHECK(cycles.before_first == 11.4e-9);
  CHECK(cycles.last_middle == 5.916368e-8);
  CHECK_THROWS(cycle_run(faster, 0));

  // PACE
  // 88 s for a 12.5 ns slice projects 7.35 min for 62.65 ns.
  CHECK_NEAR(projected_minutes(88, 12.5e-9, 62.65e-9), 88 * 62.65 / 12.5 / 60, 1e-9);
  CHECK_THROWS(projected_minutes(88, 0.0, 62.65e-9));

  // WINDOW MEAN AND RISE
  const auto line = ramp();
  CHECK_NEAR(window_mean(line, 1.5e-9, 5.5e-9), 0.35, 1e-12);
  CHECK_NEAR(window_mean(line, 1.5e-9, 2.5e-9), 0.2, 1e-12);
  CHECK_THROWS(window_mean(line, 2.2e-9, 2.8e-9));
  CHECK_NEAR(printed_rise(line, 2.5e-9, 7.25e-9), 0.475, 1e-12);
  CHECK_NEAR(printed_rise(line, 7.25e-9, 2.5e-9), -0.475, 1e-12);
  // 0.4 uV and 0.6 uV print as 0 and 1 uV, so the rise is 1 uV.
  CHECK_NEAR(printed_rise(line, 4e-15, 6e-15), 1e-6, 1e-12);
  CHECK_THROWS(printed_rise(line, 2e-9, 11e-9));

  // OSCILLATOR
  CHECK_NEAR(tuning_gain(6.4e9, 6.4036e9, 0.01), 3.6e8, 1e-3);
  CHECK_NEAR(tuning_gain(6.4036e9, 6.4e9, 0.01), -3.6e8, 1e-3);
  CHECK_THROWS(tuning_gain(6.4e9, 6.4036e9, 0.0));
  CHECK(tunings_match(6.4, 364.3, 6.4004, 364.3));
  CHECK(tunings_match(6.4004, 364.3, 6.4, 364.3));
  CHECK(!tunings_match(6.4, 364.3, 6.4006, 364.3));
  CHECK(!tunings_match(6.4006, 364.3, 6.4, 364.3));
  CHECK(tunings_match(6.4, 364.3, 6.4, 367.0));
  CHECK(!tunings_match(6.4, 364.3, 6.4, 368.0));
  CHECK(!tunings_match(6.4, 364.3, 6.4, 360.5));
  CHECK(!tunings_match(6.4, 0.0, 6.4, 364.3));

  CHECK(oscillator_function(case_path("loop_curve.txt")) ==
        ".func oscillator_hz(v) { pwl(v, 0.300000, 6.319515000e+09, 0.310000, 6.322315614e+09, "
        "0.320000, 6.325130886e+09, 0.330000, 6.327960708e+09,\n+ 0.340000, 6.330804977e+09) }");
  CHECK_THROWS(oscillator_function(case_path("loop_curve_one_point.txt")));
  CHECK_THROWS(oscillator_function(case_path("loop_curve_garbled.txt")));
  CHECK_THROWS(oscillator_function(case_path("missing.txt")));

  // The nearest row after the others of the band, before them, and first and
  // last of a band split around another.
  const std::string table = case_path("loop_oscillator.txt");
  CHECK(nearest_amplitude(table, 6, 0.5624) == "0.749443333");
  CHECK(nearest_amplitude(table, 6, 0.53) == "0.744760641");
  CHECK(nearest_amplitude(table, 6, 0.2) == "0.734348659");
  CHECK(nearest_amplitude(table, 7, 0.58) == "0.740314089");
  CHECK(nearest_amplitude(table, 7, 0.45) == "0.700");
  CHECK_THROWS(nearest_amplitude(table, 5, 0.5624));
  CHECK_THROWS(nearest_amplitude(case_path("loop_oscillator_garbled.txt"), 6, 0.5624));

  // REFERENCE STEP COUNT
  CHECK(count_ok(10, 32, 32, 10, 32));
  CHECK(count_ok(9, 32, 32, 10, 32));
  CHECK(!count_ok(8, 32, 32, 10, 32));
  CHECK(!count_ok(10, 31, 32, 10, 32));
  CHECK(!count_ok(10, 32, 33, 10, 32));

  // ERROR SERIES
  // The second cycle differs by 2 ps, and only three cycles are in both. The
  // longer series starts with the header line of pllmeasure phase.
  const auto longer = read_error_series(case_path("loop_error_long.txt"));
  const auto shorter = read_error_series(case_path("loop_error_short.txt"));
  CHECK(longer.size() == 4);
  for (const auto& difference : {series_difference(longer, shorter), series_difference(shorter, longer)}) {
    CHECK(difference.cycles == 3);
    CHECK_NEAR(difference.rms, std::sqrt(4.0 / 3.0), 1e-12);
    CHECK_NEAR(difference.max, 2.0, 1e-12);
  }
  CHECK_THROWS(read_error_series(case_path("loop_error_garbled.txt")));
  CHECK_THROWS(read_error_series(case_path("missing.txt")));
  CHECK_THROWS(series_difference({}, shorter));

  // TOOL
  const std::string start_options = "--feedback-edge 12e-9 --buffered-edge 5.2e-9 --slice-delay 5e-9 "
                                    "--phase-error-ps 100 --ref-hz 200e6 ";
  const auto held_times = pllmeasure("loop-times " + start_options + "--hold 600e-9 --output-window 50e-9");
  CHECK(held_times.status == 0);
  CHECK(has_line(held_times, "ref_delay_s = 1.700000e-09"));
  CHECK(has_line(held_times, "pfd_release_s = 5.900000e-09"));
  CHECK(has_line(held_times, "stop_s = 6.120000e-07"));
  CHECK(has_line(held_times, "last_cycle_from_s = 6.070000e-07"));
  const auto stepped_times =
      pllmeasure("loop-times " + start_options + "--step-after 600e-9 --step-window 480e-9 --output-window 100e-9");
  CHECK(has_line(stepped_times, "source_step_at_s = 6.117000e-07"));
  CHECK(has_line(stepped_times, "reference_step_to_s = 1.070000e-06"));
  CHECK(has_line(pllmeasure("loop-times " + start_options +
                            "--step-after 1.2e-6 --step-window 480e-9 --output-window 100e-9 --phase-window 600e-9"),
                 "phase_step_to_s = 5.900000e-07"));
  const std::string slice_options = "--feedback-edge 15.1e-9 --buffered-edge 5.1e-9 --slice-delay 5e-9 "
                                    "--phase-error-ps 2 --ref-hz 201e6 --cycles 10 ";
  const auto walked_times = pllmeasure("loop-times " + slice_options + "--walk-after 0.5e-9");
  CHECK(walked_times.status == 0);
  CHECK(has_line(walked_times, "ref_delay_s = 5.000000e-09"));
  CHECK(has_line(walked_times, "shift_s = 4.775200e-11"));
  CHECK(has_line(walked_times, "shift_to_s = 8.822876e-09"));
  CHECK(pllmeasure("loop-times " + slice_options + "--walk-after 3.7e-9").status == 2);
  CHECK(pllmeasure("loop-times " + start_options +
                   "--step-after 600e-9 --step-window 480e-9 --output-window 100e-9 --walk-after 0.5e-9").status == 2);
  const auto cycle_times = pllmeasure("loop-times " + start_options + "--cycles 10");
  CHECK(has_line(cycle_times, "last_middle_s = 5.940000e-08"));

  const auto next = pllmeasure("next-edge " + quoted("clocks.txt") + " 'v(ref)' --level 0.6 --gap 1e-9");
  CHECK(next.status == 0);
  CHECK(has_line(next, "next_s = 3.025e-09"));
  CHECK(has_line(pllmeasure("next-edge " + quoted("clocks.txt") + " 'v(ref)' --level 0.6 --gap 2e-9"),
                 "next_s = 5.025e-09"));

  char folder[] = "/tmp/test_loop_figures_XXXXXX";
  CHECK(mkdtemp(folder) != nullptr);
  const std::string wave = std::string(folder) + "/ramp.txt";
  {
    std::FILE* file = std::fopen(wave.c_str(), "w");
    std::fprintf(file, "time v(ramp)\n");
    for (std::size_t i = 0; i < line.time.size(); ++i) std::fprintf(file, "%.6e %.6f\n", line.time[i], line.value[i]);
    std::fclose(file);
  }
  CHECK(has_line(pllmeasure("window-mean " + wave + " 'v(ramp)' --from 2e-9 --to 5e-9"), "mean = 0.350000"));
  const auto rising = pllmeasure("rise " + wave + " 'v(ramp)' --from 2.5e-9 --to 7.25e-9");
  CHECK(has_line(rising, "rise = 0.475000"));
  CHECK(has_line(rising, "rising = 1"));
  const auto falling = pllmeasure("rise " + wave + " 'v(ramp)' --from 7.25e-9 --to 2.5e-9");
  CHECK(has_line(falling, "rise = -0.475000"));
  CHECK(has_line(falling, "rising = 0"));
  CHECK(has_line(pllmeasure("rise " + wave + " 'v(ramp)' --from 4e-15 --to 4.1e-15"), "rising = 0"));

  CHECK(pllmeasure("output-freq --hz 199998093.75 --ratio 32").output == "output_ghz = 6.399939\n");
  CHECK(pllmeasure("output-freq --hz 6.4e9").output == "output_ghz = 6.400000\n");
  CHECK(pllmeasure("tuning --name osc_model --hz 6.4e9 --gain-hz-v 364302668").output ==
        "osc_model_ghz = 6.400000\nosc_model_gain_mhz_v = 364.30\n");
  CHECK(pllmeasure("tuning --name osc --hz 6.4e9 --high-hz 6.4036548e9 --step-v 0.01").output ==
        "osc_ghz = 6.400000\nosc_gain_mhz_v = 365.48\n");
  // central difference: the frequency at --hz, the gain from the two sides
  CHECK(pllmeasure("tuning --name osc --hz 6.4e9 --low-hz 6.3982e9 --high-hz 6.4018e9 --step-v 0.01").output ==
        "osc_ghz = 6.400000\nosc_gain_mhz_v = 360.00\n");
  CHECK(pllmeasure("tuning --name osc --hz 6.4e9 --low-hz 6.4018e9 --high-hz 6.3982e9 --step-v 0.01").output ==
        "osc_ghz = 6.400000\nosc_gain_mhz_v = -360.00\n");
  CHECK(has_line(pllmeasure("tuning-match --model-ghz 6.400000 --model-gain-mhz-v 364.30 --behavioural-ghz 6.400013 "
                            "--behavioural-gain-mhz-v 365.48"),
                 "tuning_match = 1"));
  CHECK(pllmeasure("vctrl-step --vctrl 0.5624 --step-v 0.01").output == "vctrl_v = 0.5724\n");
  CHECK(pllmeasure("vctrl-step --vctrl 0.5624 --step-v -0.005").output == "vctrl_v = 0.5574\n");
  CHECK(pllmeasure("curve-pwl " + quoted("loop_curve.txt")).output ==
        oscillator_function(case_path("loop_curve.txt")) + "\n");
  CHECK(pllmeasure("nearest-amplitude " + quoted("loop_oscillator.txt") + " --band 7 --vctrl 0.45").output ==
        "amp_v = 0.700\n");
  CHECK(has_line(pllmeasure("count-check --periods 10 --ratio-min 32 --ratio-max 32 --cycles 10 --ratio 32"),
                 "count_ok = 1"));
  CHECK(has_line(pllmeasure("count-check --periods 10 --ratio-min 31 --ratio-max 32 --cycles 10 --ratio 32"),
                 "count_ok = 0"));
  CHECK(pllmeasure("series-difference " + quoted("loop_error_long.txt") + " " + quoted("loop_error_short.txt")).output ==
        "compared_cycles = 3\nseries_rms_ps = 1.155\nseries_max_ps = 2.000\n");
  CHECK(pllmeasure("elapsed --seconds 93").output == "minutes = 1.6\n");
  const double now = std::chrono::duration<double>(std::chrono::system_clock::now().time_since_epoch()).count();
  const auto since = pllmeasure("elapsed --since " + std::to_string(now - 90.0));
  CHECK(figure(since, "seconds") >= 90.0 && figure(since, "seconds") < 150.0);
  CHECK(has_line(since, "minutes = 1.5") || has_line(since, "minutes = 1.6"));
  CHECK(pllmeasure("projection --seconds 88 --simulated 12.5e-9 --stop 62.65e-9").output ==
        "projected_minutes = 7.4\n");
  CHECK(pllmeasure("projection --seconds 400 --simulated 60e-9 --feedback-edge 12e-9 --hold 600e-9").output ==
        "projected_minutes = 68.0\n");

  // BAD INPUT
  const std::string missing = quoted("missing.txt");
  const std::string failing[] = {
      "loop-times " + start_options,
      "loop-times " + start_options + "--hold 600e-9",
      "loop-times " + start_options + "--hold 600e-9 --output-window 50e-9 --cycles 10",
      "loop-times " + start_options + "--cycles 10 --output-window 50e-9",
      "loop-times " + start_options + "--cycles 0",
      "loop-times --feedback-edge 12e-9 --buffered-edge 5.2e-9 --slice-delay 5e-9 --ref-hz 200e6 --cycles 10",
      "loop-times " + start_options + "--step-after 600e-9 --output-window 100e-9",
      "loop-times " + start_options + "--step-after 600e-9 --step-window 480e-9 --output-window 100e-9 --phase-window 1e-6",
      "loop-times " + start_options + "--cycles 10 --phase-window 600e-9",
      "next-edge " + quoted("clocks.txt") + " 'v(ref)' --level 0.6 --gap 1e-6",
      "next-edge " + quoted("clocks.txt") + " 'v(ref)' --level 2.0 --gap 1e-9",
      "next-edge " + missing + " 'v(ref)' --level 0.6 --gap 1e-9",
      "window-mean " + wave + " 'v(ramp)' --from 2.2e-9 --to 2.8e-9",
      "window-mean " + wave + " 'v(x)' --from 2e-9 --to 5e-9",
      "window-mean " + quoted("garbled_row.txt") + " 'v(a)' --from 0 --to 1",
      "rise " + wave + " 'v(ramp)' --from 2e-9 --to 11e-9",
      "rise " + wave + " 'v(ramp)' --from 2e-9",
      "output-freq --ratio 32",
      "output-freq --hz x",
      "tuning --name osc --hz 6.4e9",
      "tuning --name osc --hz 6.4e9 --gain-hz-v 3e8 --high-hz 6.5e9 --step-v 0.01",
      "tuning --hz 6.4e9 --gain-hz-v 3e8",
      "tuning --name osc --hz 6.4e9 --low-hz 6.39e9 --step-v 0.01",
      "tuning --name osc --hz 6.4e9 --gain-hz-v 3e8 --low-hz 6.39e9",
      "tuning --name osc --hz 6.4e9 --low-hz x --high-hz 6.41e9 --step-v 0.01",
      "tuning-match --model-ghz 6.4 --model-gain-mhz-v 364.3 --behavioural-ghz 6.4",
      "vctrl-step --vctrl 0.5624",
      "curve-pwl " + quoted("loop_curve_one_point.txt"),
      "curve-pwl " + quoted("loop_curve_garbled.txt"),
      "nearest-amplitude " + quoted("loop_oscillator.txt") + " --band 5 --vctrl 0.5",
      "nearest-amplitude " + quoted("loop_oscillator_garbled.txt") + " --band 6 --vctrl 0.5",
      "nearest-amplitude " + quoted("loop_oscillator.txt") + " --vctrl 0.5",
      "count-check --periods 10 --ratio-min 32 --ratio-max 32 --cycles 10",
      "series-difference " + quoted("loop_error_long.txt") + " " + quoted("loop_error_garbled.txt"),
      "series-difference " + quoted("loop_error_long.txt") + " " + missing,
      "elapsed",
      "elapsed --seconds 93 --since 1700000000",
      "projection --seconds 88 --simulated 0 --stop 62.65e-9",
      "projection --seconds 88 --simulated 12.5e-9 --stop 62.65e-9 --hold 600e-9",
  };
  for (const auto& arguments : failing) {
    const auto run = pllmeasure(arguments);
    check::expect(run.status == 2 && run.output.empty(), __FILE__, __LINE__,
                  "pllmeasure " + arguments + " exits 2 with nothing on stdout (status " + std::to_string(run.status) +
                      ")");
  }
  std::remove(wave.c_str());
  rmdir(folder);

  return check::finish();
}

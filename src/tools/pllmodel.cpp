#include <algorithm>
#include <cmath>
#include <cstdio>
#include <exception>
#include <map>
#include <set>
#include <string>
#include <vector>

#include "analysis.hpp"
#include "cold_lock.hpp"
#include "input_error.hpp"
#include "params.hpp"
#include "parse.hpp"
#include "relock.hpp"

namespace {

const char* const usage =
    "usage: pllmodel linear PARAMS\n"
    "       pllmodel coldlock PARAMS --ref-hz F [--stop S]\n"
    "       pllmodel relock-points PARAMS [--step HZ]\n"
    "       pllmodel relock PARAMS --standby S [--after S] [--step HZ]\n"
    "       pllmodel curve PARAMS --band B [--step V] [--lock-hz F]\n"
    "       pllmodel transient PARAMS --band B --vctrl V --ref-hz F --phase-ps P --stop S\n"
    "                          [--step-at T --step-hz F2] [--phase-step-at T --phase-step-ps P2]\n"
    "                          --out FILE [--phase-out FILE]\n";

constexpr double divide_ratio = 32.0;
constexpr double output_low_hz = 6.24e9;
constexpr double output_high_hz = 6.56e9;

// COMMAND LINE
struct Arguments {
  std::vector<std::string> positional;
  std::map<std::string, std::string> options;

  bool has(const std::string& name) const { return options.count(name) > 0; }

  double required(const std::string& name) const {
    if (!has(name)) throw InputError("--" + name + " is required");
    return parse_number(options.at(name), "--" + name);
  }

  double number(const std::string& name, double fallback) const { return has(name) ? required(name) : fallback; }

  std::string text(const std::string& name) const {
    if (!has(name)) throw InputError("--" + name + " is required");
    return options.at(name);
  }
};

Arguments parse_arguments(int argc, char** argv, std::size_t positional_count,
                          const std::set<std::string>& allowed) {
  Arguments arguments;
  for (int i = 2; i < argc; ++i) {
    const std::string word = argv[i];
    if (word.rfind("--", 0) != 0) {
      arguments.positional.push_back(word);
      continue;
    }
    const std::string name = word.substr(2);
    if (!allowed.count(name)) throw InputError("unknown option " + word);
    if (i + 1 >= argc) throw InputError(word + " needs a value");
    if (!arguments.options.emplace(name, argv[++i]).second) throw InputError(word + " given twice");
  }
  if (arguments.positional.size() != positional_count)
    throw InputError("expected " + std::to_string(positional_count) + " arguments besides the options");
  return arguments;
}

void print(const char* name, double value) { std::printf("%s = %.9g\n", name, value); }

void print(const char* name, int value) { std::printf("%s = %d\n", name, value); }

std::FILE* open_output(const std::string& path) {
  std::FILE* file = std::fopen(path.c_str(), "w");
  if (!file) throw InputError(path + ": cannot write");
  return file;
}

void close_output(std::FILE* file, const std::string& path) {
  if (std::fclose(file) != 0) throw InputError(path + ": write failed");
}

// SUBCOMMANDS
int linear_command(int argc, char** argv) {
  const auto arguments = parse_arguments(argc, argv, 1, {});
  const auto params = ModelParams::read(arguments.positional[0], ModelParams::Bands::short_ends);
  const auto summary = linear_analysis(params);

  print("bw_min_mhz", summary.bw_min.value * 1e-6);
  print("bw_min_band", summary.bw_min.band);
  print("bw_min_vctrl", summary.bw_min.vctrl);
  print("bw_max_mhz", summary.bw_max.value * 1e-6);
  print("bw_max_band", summary.bw_max.band);
  print("bw_max_vctrl", summary.bw_max.vctrl);
  print("pm_min_deg", summary.pm_min.value);
  print("pm_min_band", summary.pm_min.band);
  print("pm_min_vctrl", summary.pm_min.vctrl);
  print("kvco_min_mhz_v", summary.kvco_min.value * 1e-6);
  print("kvco_min_band", summary.kvco_min.band);
  print("kvco_min_vctrl", summary.kvco_min.vctrl);
  print("kvco_max_mhz_v", summary.kvco_max.value * 1e-6);
  print("kvco_max_band", summary.kvco_max.band);
  print("kvco_max_vctrl", summary.kvco_max.vctrl);
  print("lock_points", summary.points);
  return 0;
}

// The model's own f(vctrl) of one band, sampled for a behavioural oscillator
// that must describe the same oscillator, and its lock point.
int curve_command(int argc, char** argv) {
  const auto arguments = parse_arguments(argc, argv, 1, {"band", "step", "lock-hz"});
  const auto params = ModelParams::read(arguments.positional[0], ModelParams::Bands::listed);
  const int band = parse_count(arguments.text("band"), "--band");
  if (band >= ModelParams::band_count) throw InputError("--band must lie in 0..15");
  const double step = arguments.number("step", 0.01);
  if (!(step > 0.0)) throw InputError("--step must be positive");
  const double low = params.scalar("vctrl_low");
  const double high = params.scalar("vctrl_high");

  if (arguments.has("lock-hz")) {
    const double target = arguments.required("lock-hz");
    const double vctrl = params.lock_vctrl(band, target);
    if (std::isnan(vctrl))
      throw InputError("band " + std::to_string(band) + " does not reach " + arguments.text("lock-hz") + " Hz");
    print("lock_vctrl", vctrl);
    print("lock_freq_hz", params.frequency(band, vctrl));
    print("lock_gain_hz_v", params.gain(band, vctrl));
  }

  const int count = static_cast<int>(std::ceil((high - low) / step - 1e-9));
  for (int i = 0; i <= count; ++i) {
    const double vctrl = std::min(low + i * step, high);
    std::printf("curve %.6f %.9e %.9e\n", vctrl, params.frequency(band, vctrl), params.gain(band, vctrl));
  }
  return 0;
}

int transient_command(int argc, char** argv) {
  const auto arguments = parse_arguments(
      argc, argv, 1, {"band", "vctrl", "ref-hz", "phase-ps", "stop", "step-at", "step-hz", "phase-step-at", "phase-step-ps",
                        "out", "phase-out"});
  const auto params = ModelParams::read(arguments.positional[0], ModelParams::Bands::listed);

  TransientSetup setup;
  setup.band = parse_count(arguments.text("band"), "--band");
  if (setup.band >= ModelParams::band_count) throw InputError("--band must lie in 0..15");
  setup.vctrl = arguments.required("vctrl");
  setup.reference_hz = arguments.required("ref-hz");
  setup.phase_s = arguments.required("phase-ps") * 1e-12;
  setup.stop_s = arguments.required("stop");
  if (arguments.has("step-at") != arguments.has("step-hz"))
    throw InputError("--step-at and --step-hz go together");
  if (arguments.has("step-at")) {
    setup.step_at_s = arguments.required("step-at");
    setup.step_hz = arguments.required("step-hz");
    if (setup.step_at_s < 0.0) throw InputError("--step-at must not be negative");
  }
  if (arguments.has("phase-step-at") != arguments.has("phase-step-ps"))
    throw InputError("--phase-step-at and --phase-step-ps go together");
  if (arguments.has("phase-step-at")) {
    setup.phase_step_at_s = arguments.required("phase-step-at");
    setup.phase_step_s = arguments.required("phase-step-ps") * 1e-12;
    if (setup.phase_step_at_s < 0.0) throw InputError("--phase-step-at must not be negative");
  }

  const std::string out_path = arguments.text("out");
  std::FILE* out = open_output(out_path);
  const Loop loop = run_transient(params, setup, out);
  close_output(out, out_path);

  const auto& samples = loop.phase_errors();
  if (arguments.has("phase-out")) {
    const std::string phase_path = arguments.text("phase-out");
    std::FILE* phase = open_output(phase_path);
    std::fprintf(phase, "time_s phase_error_s\n");
    for (const auto& sample : samples) std::fprintf(phase, "%.6e %.6e\n", sample.time, sample.error);
    close_output(phase, phase_path);
  }

  const PhaseSummary summary = summarize_phase(samples, 20, 10e-12);
  print("cycles", static_cast<int>(samples.size()));
  print("first_error_ps", samples.front().error * 1e12);
  print("mean_error_ps", summary.mean * 1e12);
  print("settled_ps", summary.settled * 1e12);
  print("final_vctrl", loop.vctrl());
  print("final_freq_ghz", loop.frequency() * 1e-9);
  if (summary.entered < 0.0) {
    std::fprintf(stderr, "pllmodel transient: the phase error is not within 10 ps of its final mean at the end\n");
    return 3;  // unsettled, as pllmeasure's phase has it; 1 stays a failure
  }
  print("settle_us", summary.entered * 1e6);
  return 0;
}

int coldlock_command(int argc, char** argv) {
  const auto arguments = parse_arguments(argc, argv, 1, {"ref-hz", "stop"});
  const auto params = ModelParams::read(arguments.positional[0], ModelParams::Bands::short_ends);
  const double reference_hz = arguments.required("ref-hz");
  const double stop = arguments.number("stop", 40e-6);
  if (!(stop > 0.0 && stop <= 1e-3)) throw InputError("--stop must lie in (0, 1 ms]");
  // The search and the lock stay inside every band's rows at the target.
  params.check_reach(divide_ratio * reference_hz, divide_ratio * reference_hz);

  // Both ends of the release error, the slower one given in full
  const ColdLock early = run_cold_lock(params, reference_hz, stop, ReleaseEnd::min);
  const ColdLock late = run_cold_lock(params, reference_hz, stop, ReleaseEnd::max);
  const ColdLock& result = slowest({early.cold_lock, late.cold_lock}) == 0 ? early : late;
  print("band", result.band);
  print("cal_fail", result.cal_fail ? 1 : 0);
  if (std::isnan(result.cold_lock)) {
    std::fprintf(stderr, "pllmodel coldlock: the phase error never settles within 10 ps in %g s\n", stop);
    return 1;
  }
  print("cold_lock_us", result.cold_lock * 1e6);
  print("startup_us", result.startup * 1e6);
  print("search_us", result.search * 1e6);
  print("settle_us", result.settle * 1e6);
  print("final_error_ps", result.final_error * 1e12);
  print("release_error_ps", result.release_error * 1e12);
  if (std::isnan(result.lock_flag)) {
    std::fprintf(stderr, "pllmodel coldlock: the lock flag is not asserted at the end of the run\n");
    return 1;
  }
  print("lock_flag_us", result.lock_flag * 1e6);
  return 0;
}

// RELOCK
// The lock points are where the search, run by the logic itself, leaves the
// loop at the highest and lowest vctrl over the output range.
LockRange relock_points(const ModelParams& params, const Arguments& arguments) {
  const double step = arguments.number("step", 1e6);
  if (!(step > 0.0 && step <= 10e6)) throw InputError("--step must lie in (0, 10 MHz]");
  params.check_reach(output_low_hz, output_high_hz);
  return lock_range(params, output_low_hz, output_high_hz, step);
}

void print_point(const std::string& prefix, const LockPoint& point) {
  print((prefix + "_band").c_str(), point.band);
  print((prefix + "_vctrl").c_str(), point.vctrl);
  print((prefix + "_ref_hz").c_str(), point.reference_hz);
}

int relock_points_command(int argc, char** argv) {
  const auto arguments = parse_arguments(argc, argv, 1, {"step"});
  const auto params = ModelParams::read(arguments.positional[0], ModelParams::Bands::short_ends);
  const LockRange range = relock_points(params, arguments);
  print_point("high", range.high);
  print_point("low", range.low);
  print("searches", range.searches);
  return 0;
}

// Every input of the relock reaches from 0 to vdd, since a release can drive
// vctrl out of the control range. The lock bands are checked once found.
bool spans_rails(const ModelParams& params, ModelParams::Span span) {
  return span.low <= 1e-9 && span.high >= params.scalar("vdd") - 1e-9;
}

void check_relock_inputs(const ModelParams& params) {
  const std::string rails = " rows do not reach from 0 to vdd";
  if (!spans_rails(params, params.pump_span())) throw InputError(params.name() + ": the pump" + rails);
  if (!spans_rails(params, params.leak_span())) throw InputError(params.name() + ": the leak" + rails);
  params.restart_cold();
  params.release_error(ReleaseEnd::min);
}

void check_lock_bands(const ModelParams& params, const LockRange& range) {
  for (int band : {range.high.band, range.low.band})
    if (!spans_rails(params, params.band_span(band)))
      throw InputError(params.name() + ": the osc band " + std::to_string(band) + " rows do not reach from 0 to vdd");
}

void print_run(const std::string& prefix, const RelockRun& run) {
  auto name = [&](const char* figure) { return prefix + "_" + figure; };
  print(name("relock_us").c_str(), run.relock * 1e6);
  print_point(prefix, run.point);
  print(name("release_error_ps").c_str(), run.release_error * 1e12);
  print(name("first_error_ps").c_str(), run.first_error * 1e12);
  print(name("excursion_mv").c_str(), run.excursion * 1e3);
  print(name("locked_vctrl").c_str(), run.locked_vctrl);
  print(name("held_vctrl").c_str(), run.held_vctrl);
  print(name("leak_na").c_str(), run.leakage * 1e9);
  print(name("restart_offset_mhz").c_str(), run.restart_offset * 1e-6);
  print(name("lost").c_str(), run.lost ? 1 : 0);
  print(name("search").c_str(), run.searched ? 1 : 0);
  print(name("preset").c_str(), run.preset ? 1 : 0);
}

int relock_command(int argc, char** argv) {
  const auto arguments = parse_arguments(argc, argv, 1, {"standby", "after", "step"});
  const auto params = ModelParams::read(arguments.positional[0], ModelParams::Bands::short_ends);
  const double standby = arguments.required("standby");
  const double after = arguments.number("after", 8e-6);
  if (!(standby > 0.0 && standby <= 1e-3)) throw InputError("--standby must lie in (0, 1 ms]");
  if (!(after >= 3e-6 && after <= 100e-6)) throw InputError("--after must lie in [3 us, 100 us]");
  check_relock_inputs(params);
  const LockRange range = relock_points(params, arguments);
  check_lock_bands(params, range);

  std::vector<RelockRun> runs;
  std::vector<std::string> names;
  std::vector<double> times;
  for (const auto& [point, side] : {std::pair{range.high, "high"}, std::pair{range.low, "low"}})
    for (const auto& [release, end] : {std::pair{ReleaseEnd::min, "min"}, std::pair{ReleaseEnd::max, "max"}}) {
      runs.push_back(run_relock(params, point, release, standby, after));
      names.push_back(std::string(side) + "_" + end);
      times.push_back(runs.back().relock);
    }

  const std::size_t worst = slowest(times);
  print_run("worst", runs[worst]);
  print("relock_us", runs[worst].relock * 1e6);
  int status = 0;
  for (std::size_t i = 0; i < runs.size(); ++i) {
    print_run(names[i], runs[i]);
    const char* name = names[i].c_str();
    if (!runs[i].locked) {
      std::fprintf(stderr, "pllmodel relock: %s did not lock and settle before the standby\n", name);
      status = 1;
    } else if (std::isnan(runs[i].relock)) {
      std::fprintf(stderr, "pllmodel relock: %s never settles within 10 ps after the standby\n", name);
      status = 1;
    }
    if (runs[i].lost || runs[i].searched || runs[i].preset) {
      std::fprintf(stderr, "pllmodel relock: %s lost lock, searched or preset after the standby\n", name);
      status = 1;
    }
  }
  return status;
}

}  // namespace

int main(int argc, char** argv) {
  const std::map<std::string, int (*)(int, char**)> commands = {
      {"linear", linear_command},
      {"coldlock", coldlock_command},
      {"transient", transient_command},
      {"curve", curve_command},
      {"relock-points", relock_points_command},
      {"relock", relock_command},
  };
  if (argc < 2 || !commands.count(argv[1])) {
    std::fputs(usage, stderr);
    return 2;
  }

  try {
    return commands.at(argv[1])(argc, argv);
  } catch (const InputError& error) {
    std::fprintf(stderr, "pllmodel %s: %s\n", argv[1], error.what());
    return 2;
  } catch (const std::exception& error) {
    std::fprintf(stderr, "pllmodel %s: %s\n", argv[1], error.what());
    return 1;
  }
}

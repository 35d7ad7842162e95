#include <algorithm>
#include <cstdio>
#include <exception>
#include <map>
#include <set>
#include <string>
#include <vector>

#include "agreement.hpp"
#include "bands.hpp"
#include "bank.hpp"
#include "crossing.hpp"
#include "flow_report.hpp"
#include "frequency.hpp"
#include "input_error.hpp"
#include "leeson.hpp"
#include "parse.hpp"
#include "phase.hpp"
#include "ratio.hpp"
#include "wrdata.hpp"
#include "pump_figures.hpp"
#include "oscillator_figures.hpp"
#include <chrono>
#include "loop_figures.hpp"
#include <limits>
#include "block_figures.hpp"
#include "seed_spread.hpp"
#include "release.hpp"
#include "restart.hpp"

namespace {

const char* const usage =
    "usage: pllmeasure freq FILE SIGNAL [--from S] [--to S] [--level V] [--settled PCT]\n"
    "       pllmeasure phase FILE REF FB --level V [--last N] [--band PS] [--to S] [--series OUT]\n"
    "       pllmeasure edges FILE SIGNAL --level V [--from S] [--falling 1]\n"
    "       pllmeasure ratio FILE FAST SLOW --level V [--fast-level V] [--from S] [--to S]\n"
    "       pllmeasure agreement MODEL TRANSISTOR --from S --to S --baseline initial|final\n"
    "                            [--model-signal NAME] [--transistor-signal NAME] [--model-zero S]\n"
    "                            [--transistor-zero S] [--period S] [--step S] [--max-gap S]\n"
    "       pllmeasure overlap TABLE\n"
    "       pllmeasure bank TABLE [--freq HZ]\n"
    "       pllmeasure leeson --f0 HZ --q Q --amp V --rp OHM --pdc W --offset HZ\n"
    "                         [--noise-factor F] [--temp C] [--range PCT]\n"
    "       pllmeasure flow --slow REPORT --fast REPORT --typical REPORT --route LOG\n"
    "       pllmeasure pump-levels --vdd V --margin V\n"
    "       pllmeasure vctrl-sweep --vdd V --margin V --steps N\n"
    "       pllmeasure staircase-shifts --first PS --centre PS --step PS\n"
    "       pllmeasure reference-pwl SHIFTS --start S --period S --ramp S\n"
    "       pllmeasure cycle-windows --cycles 'K ...' --period S --lead S\n"
    "       pllmeasure staircase-fit CYCLES --centre PS --step PS\n"
    "       pllmeasure drive-amplitude --swing V\n"
    "       pllmeasure varactor-gain LOG --inductance H --freq HZ --points N\n"
    "       pllmeasure pump-figures TABLE --kvco MHZ_PER_V --ref HZ\n"
    "       pllmeasure zero-at TABLE --levels 'V ...' --vctrl V\n"
    "       pllmeasure control-range --vdd V\n"
    "       pllmeasure pushing-point BANDS --vctrl-low V --vctrl-high V [--freq HZ] [--vctrl V]\n"
    "       pllmeasure run-extremes RUNS\n"
    "       pllmeasure pushing PUSH\n"
    "       pllmeasure stress-worst STRESS [--where OUT]\n"
    "       pllmeasure band-model BAND:low:HZ BAND:low:HZ BAND:high:HZ\n"
    "       pllmeasure lock-start --f-low HZ --f-high HZ --target HZ --vctrl-low V --vctrl-high V\n"
    "       pllmeasure lock-refine --f-low HZ --f-high HZ --target HZ --vctrl-low V --vctrl-high V\n"
    "                              --vctrl V --freq HZ --tolerance HZ\n"
    "       pllmeasure middle-case CASES --target HZ --vctrl-low V --vctrl-high V\n"
    "       pllmeasure frequency-error --freq HZ --target HZ --tolerance HZ\n"
    "       pllmeasure worst-estimate ESTIMATES\n"
    "       pllmeasure case-figures ESTIMATES [--centre HZ]\n"
    "       pllmeasure cycle --freq HZ\n"
    "       pllmeasure tank-span --freq HZ --span FRACTION\n"
    "       pllmeasure sweep-schedule --settle S --spacing S --ports N --hold S\n"
    "       pllmeasure kick-schedule --start S --period S --spacing CYCLES --diff N --cm N --charge C\n"
    "                                --steps N --kicks OUT\n"
    "       pllmeasure triangle-pwl PULSES --width S\n"
    "       pllmeasure noise-table NOISE_OUT\n"
    "       pllmeasure tank-point --c-pf PF --cells-ff FF --f0 HZ\n"
    "       pllmeasure tank-q TABLE\n"
    "       pllmeasure tail-current --amp-target V (--rp OHM | --itail A --amp V)\n"
    "       pllmeasure tail-reference --itail A --tail-m M --diode-m M\n"
    "       pllmeasure tank-figures --coil-h H --itail A --freq HZ --power W --f-low HZ --f-high HZ\n"
    "       pllmeasure tank-choice TABLE --f-low GHZ --f-high GHZ --pn DBC\n"
    "       pllmeasure next-edge FILE SIGNAL --level V --gap S\n"
    "       pllmeasure loop-times --feedback-edge S --buffered-edge S --slice-delay S --phase-error-ps PS\n"
    "                             --ref-hz HZ [--walk-after S] [--hold S --output-window S | --cycles N |\n"
    "                             --step-after S --step-window S --output-window S [--phase-window S]]\n"
    "       pllmeasure window-mean FILE SIGNAL --from S --to S\n"
    "       pllmeasure rise FILE SIGNAL --from S --to S\n"
    "       pllmeasure output-freq --hz HZ [--ratio N]\n"
    "       pllmeasure tuning --name NAME --hz HZ (--gain-hz-v K | [--low-hz HZ] --high-hz HZ --step-v V)\n"
    "       pllmeasure tuning-match --model-ghz GHZ --model-gain-mhz-v K --behavioural-ghz GHZ\n"
    "                               --behavioural-gain-mhz-v K\n"
    "       pllmeasure vctrl-step --vctrl V --step-v V\n"
    "       pllmeasure curve-pwl CURVE\n"
    "       pllmeasure nearest-amplitude TABLE --band B --vctrl V\n"
    "       pllmeasure count-check --periods N --ratio-min N --ratio-max N --cycles N --ratio N\n"
    "       pllmeasure series-difference SERIES SERIES\n"
    "       pllmeasure elapsed (--seconds S | --since EPOCH_S)\n"
    "       pllmeasure projection --seconds S --simulated S (--stop S | --feedback-edge S --hold S)\n"
    "       pllmeasure tank-kick --vdd V --offset V\n"
    "       pllmeasure power-window --stop S\n"
    "       pllmeasure run-time TIMES --wall-seconds S\n"
    "       pllmeasure elapsed-minutes --seconds S\n"
    "       pllmeasure bench-levels --vdd V [--vmid V]\n"
    "       pllmeasure window-points TABLE --low HZ --high HZ --top V [--band N]\n"
    "       pllmeasure end-points TABLE --vmid V --bottom V --top V --low HZ --high HZ\n"
    "       pllmeasure band-search TABLE --target HZ --vmid V\n"
    "       pllmeasure lock-point TABLE --vmid V --freq HZ\n"
    "       pllmeasure lock-search TABLE --band N --freq HZ --top V\n"
    "       pllmeasure oscillator-rows TABLE [--band N]\n"
    "       pllmeasure pump-rows LOG\n"
    "       pllmeasure detector-delay --delay S --offset S --charge C --pump A --step S\n"
    "       pllmeasure zero-charge FIGURES FIGURES\n"
    "       pllmeasure divider-trace FILE --release S --level V\n"
    "       pllmeasure divider-delay --tank-to-fdiv S --ref-path S\n"
    "       pllmeasure release-edges FILE --level V\n"
    "       pllmeasure release-search POINTS --period S --resolution S\n"
    "       pllmeasure noise-integral SPECTRUM [--from HZ] [--to HZ]\n"
    "       pllmeasure noise-at SPECTRUM --freq HZ\n"
    "       pllmeasure edge-psd --noise V2 --slope V/S --rate HZ\n"
    "       pllmeasure sine-slope --freq HZ --amp V\n"
    "       pllmeasure divider-psd --c2s V2 --c2s-slope V/S --tspc V2 --tspc-slope V/S --tspc-stages N --rate HZ\n"
    "       pllmeasure pump-noise --white A2HZ --low A2HZ --low-freq HZ --both-on S --rate HZ\n"
    "       pllmeasure bias-noise FIGURES\n"
    "       pllmeasure noise-split --white DBC --bias DBC --gain HZ/V --offset HZ\n"
    "       pllmeasure gain-spread PARAMS --low HZ --high HZ\n"
    "       pllmeasure amp-range TABLE --low HZ --high HZ\n"
    "       pllmeasure cold-lock-worst REF_HZ FIGURES [REF_HZ FIGURES ...]\n"
    "       pllmeasure seed-spread SAMPLE LOG SAMPLE LOG [SAMPLE LOG ...]\n"
    "       pllmeasure figure-spread LOG LOG [LOG ...]\n"
    "       pllmeasure restart-times --lead S --hold S --past S\n"
    "       pllmeasure standby-times --running S --standby S\n"
    "       pllmeasure restart-offsets FILE --level V --standby S [--window S] [--reference S] [--table-hz HZ]\n"
    "       pllmeasure leak-rows LOG --vdd V\n"
    "       pllmeasure exit-times --ref-hz HZ --ref-delay S --lead S --restart-cycles N --after S\n"
    "       pllmeasure exit-figures FILE --level V --vco-en S --release S --after S --table-hz HZ [--window S]\n"
    "SIGNAL is a wrdata column (v(out)) or a difference of two (v(outp)-v(outn)).\n"
    "Exit status: 0 measured, 2 bad input, 3 phase measured but never settled, 1 internal failure.\n";

const int unsettled_status = 3;

// COMMAND LINE
struct Arguments {
  std::vector<std::string> positional;
  std::map<std::string, std::string> options;

  bool has(const std::string& name) const { return options.count(name) > 0; }

  double number(const std::string& name, double fallback) const {
    return has(name) ? parse_number(options.at(name), "--" + name) : fallback;
  }

  double required(const std::string& name) const {
    if (!has(name)) throw InputError("--" + name + " is required");
    return parse_number(options.at(name), "--" + name);
  }

  double positive(const std::string& name) const {
    const double value = required(name);
    if (!(value > 0.0)) throw InputError("--" + name + " must be positive");
    return value;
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

// SUBCOMMANDS
int frequency_command(int argc, char** argv) {
  const auto arguments = parse_arguments(argc, argv, 2, {"from", "to", "level", "settled", "edges"});
  const auto waveform = read_wrdata(arguments.positional[0]);
  const auto signal = waveform.signal(arguments.positional[1]);
  const double from = arguments.number("from", waveform.time().front());
  const double to = arguments.number("to", waveform.time().back());
  if (!(from < to)) throw InputError("--from must be earlier than --to");

  const double level = arguments.number("level", 0.0);
  const auto edges = crossings(waveform.time(), signal, level, Edge::rising, from, to);
  const std::string edge_kind = arguments.has("edges") ? arguments.options.at("edges") : "rising";
  if (edge_kind != "rising" && edge_kind != "both") throw InputError("--edges takes rising or both");
  if (edge_kind == "both") {
    const auto falling = crossings(waveform.time(), signal, level, Edge::falling, from, to);
    print("freq_hz", mean_frequency_both(edges, falling));
    print("half_cycles", static_cast<int>(edges.size() + falling.size()) - 1);
  } else {
    print("freq_hz", mean_frequency(edges));
    print("cycles", static_cast<int>(edges.size()) - 1);
  }

  // An oscillator's frequency counts only once its amplitude has settled: the
  // two halves of the window must swing alike.
  if (arguments.has("settled")) {
    const double limit = arguments.positive("settled");
    const auto halves = amplitude_halves(waveform.time(), signal, from, to);
    print("amp_v", halves.second);
    print("amp_change_pct", halves.change_pct());
    if (halves.change_pct() > limit)
      throw InputError("the amplitude moves by " + std::to_string(halves.change_pct()) +
                       "% across the window, more than " + std::to_string(limit) + "%: not settled");
  }
  return 0;
}

int phase_command(int argc, char** argv) {
  const auto arguments = parse_arguments(argc, argv, 3, {"level", "last", "band", "to", "series"});
  const double level = arguments.required("level");
  const int last = arguments.has("last") ? parse_count(arguments.options.at("last"), "--last") : 20;
  const double band = arguments.number("band", 10.0) * 1e-12;
  if (!(band > 0.0)) throw InputError("--band must be positive");

  const auto waveform = read_wrdata(arguments.positional[0]);
  const double from = waveform.time().front();
  const double to = arguments.number("to", waveform.time().back());
  if (!(from < to)) throw InputError("--to must be later than the first sample");
  const auto reference =
      smooth_crossings(waveform.time(), waveform.signal(arguments.positional[1]), level, Edge::rising, from, to);
  const auto feedback =
      smooth_crossings(waveform.time(), waveform.signal(arguments.positional[2]), level, Edge::rising, from, to);
  const auto pairs = pair_edges(reference, feedback);
  const auto summary = summarize_phase(pairs, last, band);

  if (arguments.has("series")) {
    const std::string path = arguments.options.at("series");
    std::FILE* series = std::fopen(path.c_str(), "w");
    if (!series) throw InputError(path + ": cannot write");
    std::fprintf(series, "# reference_ns error_ps\n");
    for (const auto& pair : pairs) std::fprintf(series, "%.6f %.4f\n", pair.reference * 1e9, pair.error() * 1e12);
    if (std::fclose(series) != 0) throw InputError(path + ": write failed");
  }

  print("cycles", summary.cycles);
  print("first_error_ps", summary.first_error * 1e12);
  print("final_error_ps", summary.final_error * 1e12);
  print("mean_error_ps", summary.mean_error * 1e12);
  print("settled_ps", summary.settled * 1e12);
  if (!summary.settled_at) {
    std::fprintf(stderr, "pllmeasure phase: the last error is more than %g ps from the mean, so it never settles\n",
                 band * 1e12);
    return unsettled_status;
  }
  print("settled_at_ns", *summary.settled_at * 1e9);
  return 0;
}

int edges_command(int argc, char** argv) {
  const auto arguments = parse_arguments(argc, argv, 2, {"level", "from", "falling"});
  const auto waveform = read_wrdata(arguments.positional[0]);
  const double from = arguments.number("from", waveform.time().front());
  const Edge edge = arguments.number("falling", 0.0) != 0.0 ? Edge::falling : Edge::rising;
  const auto edges = smooth_crossings(waveform.time(), waveform.signal(arguments.positional[1]), arguments.required("level"),
                               edge, from);
  if (edges.empty()) throw InputError("no edge of " + arguments.positional[1] + " after " + std::to_string(from) + " s");
  print("first_s", edges.front());
  print("count", static_cast<int>(edges.size()));
  return 0;
}

int ratio_command(int argc, char** argv) {
  const auto arguments = parse_arguments(argc, argv, 3, {"level", "fast-level", "from", "to"});
  const auto waveform = read_wrdata(arguments.positional[0]);
  const double from = arguments.number("from", waveform.time().front());
  const double to = arguments.number("to", waveform.time().back());
  if (!(from < to)) throw InputError("--from must be earlier than --to");

  const auto fast = crossings(waveform.time(), waveform.signal(arguments.positional[1]),
                              arguments.number("fast-level", 0.0), Edge::rising, from, to);
  const auto slow = crossings(waveform.time(), waveform.signal(arguments.positional[2]), arguments.required("level"),
                              Edge::rising, from, to);
  const auto counts = edges_per_period(fast, slow);
  if (counts.empty()) throw InputError("fewer than two edges of " + arguments.positional[2] + " in the window");
  print("periods", static_cast<int>(counts.size()));
  print("ratio_min", *std::min_element(counts.begin(), counts.end()));
  print("ratio_max", *std::max_element(counts.begin(), counts.end()));
  return 0;
}

Series series_of(const std::string& path, const std::string& name, double zero) {
  const auto waveform = read_wrdata(path);
  Series series{waveform.time(), waveform.signal(name)};
  for (double& t : series.time) t -= zero;
  return series;
}

int agreement_command(int argc, char** argv) {
  const auto arguments = parse_arguments(argc, argv, 2,
                                         {"from", "to", "baseline", "model-signal", "transistor-signal", "model-zero",
                                          "transistor-zero", "period", "step", "max-gap"});
  Baseline baseline;
  const std::string kind = arguments.has("baseline") ? arguments.options.at("baseline") : "";
  if (kind == "initial")
    baseline = Baseline::initial;
  else if (kind == "final")
    baseline = Baseline::final;
  else
    throw InputError("--baseline must be initial or final");

  const auto model_signal = arguments.has("model-signal") ? arguments.options.at("model-signal") : "vctrl_v";
  const auto transistor_signal =
      arguments.has("transistor-signal") ? arguments.options.at("transistor-signal") : "v(vctrl)";
  const auto model = series_of(arguments.positional[0], model_signal, arguments.number("model-zero", 0.0));
  const auto transistor =
      series_of(arguments.positional[1], transistor_signal, arguments.number("transistor-zero", 0.0));
  const auto result = compare_series(model, transistor, arguments.required("from"), arguments.required("to"), baseline,
                                     arguments.number("period", 5e-9), arguments.number("step", 1e-12),
                                     arguments.number("max-gap", 1e-9));
  print("agreement_pct", result.percent);
  print("difference_rms_mv", result.difference_rms * 1e3);
  print("excursion_rms_mv", result.excursion_rms * 1e3);
  print("baseline_v", result.baseline);
  return 0;
}

int overlap_command(int argc, char** argv) {
  const auto arguments = parse_arguments(argc, argv, 1, {});
  const auto overlap = band_overlap(read_band_table(arguments.positional[0]));
  print("f_low_ghz", overlap.f_low * 1e-9);
  print("f_high_ghz", overlap.f_high * 1e-9);
  print("overlap_pct", overlap.percent);
  print("worst_band", overlap.lower_code);
  std::fprintf(stderr, "# worst_pair = %d %d\n", overlap.lower_code, overlap.upper_code);
  return 0;
}

int bank_command(int argc, char** argv) {
  const auto arguments = parse_arguments(argc, argv, 1, {"freq"});
  const auto bank = bank_linearity(read_bank_table(arguments.positional[0]), arguments.number("freq", 6.4e9));
  print("dnl_lsb", bank.dnl);
  print("dnl_step", bank.worst_step);
  print("lsb_ff", bank.lsb * 1e15);
  print("step_min_ff", bank.step_min * 1e15);
  print("step_max_ff", bank.step_max * 1e15);
  print("c_off_ff", bank.c_off * 1e15);
  print("c_on_ff", bank.c_on * 1e15);
  print("q_code0", bank.q_off);
  print("q_code15", bank.q_on);
  return 0;
}

int leeson_command(int argc, char** argv) {
  const auto arguments =
      parse_arguments(argc, argv, 0, {"f0", "q", "amp", "rp", "pdc", "offset", "noise-factor", "temp", "range"});
  Tank tank;
  tank.f0 = arguments.positive("f0");
  tank.q = arguments.positive("q");
  tank.amplitude = arguments.positive("amp");
  tank.resistance = arguments.positive("rp");
  tank.noise_factor = arguments.number("noise-factor", tank.noise_factor);
  tank.temperature = arguments.number("temp", tank.temperature);
  const double dc_power = arguments.positive("pdc");
  const double offset = arguments.positive("offset");
  if (!(tank.noise_factor > 0.0)) throw InputError("--noise-factor must be positive");
  if (!(tank.temperature > -273.15)) throw InputError("--temp is below absolute zero");

  const double phase_noise = leeson_dbc_hz(tank, offset);
  const double fom = figure_of_merit(phase_noise, tank.f0, offset, dc_power);
  print("pn_dbc", phase_noise);
  print("fom_db", fom);
  if (arguments.has("range")) print("fom_t_db", figure_of_merit_tuning(fom, arguments.positive("range")));
  return 0;
}

int flow_command(int argc, char** argv) {
  const auto arguments = parse_arguments(argc, argv, 0, {"slow", "fast", "typical", "route"});
  for (const char* name : {"slow", "fast", "typical", "route"})
    if (!arguments.has(name)) throw InputError(std::string("--") + name + " is required");
  const auto figures = flow_figures(read_corner_report(arguments.options.at("slow")),
                                    read_corner_report(arguments.options.at("fast")),
                                    read_corner_report(arguments.options.at("typical")),
                                    route_violations(arguments.options.at("route")));
  print("setup_slack_ns", figures.setup_slack_ns);
  print("hold_slack_ns", figures.hold_slack_ns);
  print("route_violations", figures.route_violations);
  print("rule_violations", figures.rule_violations);
  print("power_mw", figures.power_mw);
  print("cells", figures.cells);
  print("area_um2", figures.area_um2);
  print("utilisation_pct", figures.utilisation_pct);
  return 0;
}

// DETECTOR AND PUMP BENCH
int required_count(const Arguments& arguments, const std::string& name) {
  if (!arguments.has(name)) throw InputError("--" + name + " is required");
  return parse_count(arguments.options.at(name), "--" + name);
}

// The lowest level keeps its short form, because the levels name the bench's files.
int pump_levels_command(int argc, char** argv) {
  const auto arguments = parse_arguments(argc, argv, 0, {"vdd", "margin"});
  const auto levels = pump_levels(arguments.positive("vdd"), arguments.positive("margin"));
  std::printf("%s %.4f %.4f\n", plain_number(levels.low).c_str(), levels.mid, levels.high);
  return 0;
}

int vctrl_sweep_command(int argc, char** argv) {
  const auto arguments = parse_arguments(argc, argv, 0, {"vdd", "margin", "steps"});
  for (double level : control_sweep(arguments.positive("vdd"), arguments.positive("margin"),
                                    required_count(arguments, "steps")))
    std::printf("%.4f ", level);
  std::printf("\n");
  return 0;
}

int staircase_shifts_command(int argc, char** argv) {
  const auto arguments = parse_arguments(argc, argv, 0, {"first", "centre", "step"});
  const auto shifts = staircase_shifts(arguments.required("first"), arguments.required("centre"),
                                       arguments.positive("step"));
  for (std::size_t k = 0; k < shifts.size(); ++k) std::printf(k ? ",%.2f" : "%.2f", shifts[k]);
  std::printf("\n");
  return 0;
}

int reference_pwl_command(int argc, char** argv) {
  const auto arguments = parse_arguments(argc, argv, 1, {"start", "period", "ramp"});
  const auto points = reference_pwl(parse_shifts(arguments.positional[0]), arguments.required("start"),
                                    arguments.positive("period"), arguments.positive("ramp"));
  std::printf("0 0");
  for (const auto& point : points) std::printf(" %.5e %s", point.time, point.high ? "{vdd}" : "0");
  std::printf("\n");
  return 0;
}

int cycle_windows_command(int argc, char** argv) {
  const auto arguments = parse_arguments(argc, argv, 0, {"cycles", "period", "lead"});
  std::vector<int> cycles;
  for (const auto& word : fields_of(arguments.has("cycles") ? arguments.options.at("cycles") : ""))
    cycles.push_back(parse_count(word, "--cycles"));
  if (cycles.empty()) throw InputError("--cycles needs at least one cycle");
  const double period = arguments.positive("period");
  const double lead = arguments.required("lead");
  for (int cycle : cycles) {
    const auto window = cycle_window(cycle, period, lead);
    std::printf("%d %.5e %.5e\n", cycle, window.from, window.to);
  }
  return 0;
}

int staircase_fit_command(int argc, char** argv) {
  const auto arguments = parse_arguments(argc, argv, 1, {"centre", "step"});
  const double centre = arguments.required("centre");
  const double step = arguments.positive("step");
  const auto fit = fit_staircase(read_staircase(arguments.positional[0]));

  char zero[32];
  std::snprintf(zero, sizeof zero, "%.3f", fit.zero_ps);
  std::printf("zero_ps = %s\n", zero);
  std::printf("icp_ua = %.2f\n", fit.icp_ua);
  std::printf("ripple_mv = %.4f\n", fit.ripple_mv);
  std::printf("both_on_ps = %.1f\n", fit.both_on_ps);

  // The next staircase is centred on the zero as printed, so the test takes that value too.
  print("zero_inside", zero_inside(parse_number(zero, "zero_ps"), centre, step) ? 1 : 0);
  return 0;
}

int drive_amplitude_command(int argc, char** argv) {
  const auto arguments = parse_arguments(argc, argv, 0, {"swing"});
  std::printf("%s\n", plain_number(arguments.positive("swing") / 2).c_str());
  return 0;
}

int varactor_gain_command(int argc, char** argv) {
  const auto arguments = parse_arguments(argc, argv, 1, {"inductance", "freq", "points"});
  const auto points = read_gain_points(arguments.positional[0]);
  const int expected = required_count(arguments, "points");
  if (static_cast<int>(points.size()) != expected)
    throw InputError(arguments.positional[0] + ": " + std::to_string(points.size()) + " gain points, expected " +
                     std::to_string(expected));
  const auto gain = largest_gain(points, arguments.positive("inductance"), arguments.positive("freq"));
  std::printf("kvco_max_mhz_v = %.1f\n", gain.kvco / 1e6);
  std::printf("kvco_max_vctrl = %.3f\n", gain.vctrl);
  return 0;
}

int pump_figures_command(int argc, char** argv) {
  const auto arguments = parse_arguments(argc, argv, 1, {"kvco", "ref"});
  const auto levels = read_pump_levels(arguments.positional[0]);
  const auto figures = pump_figures(levels, arguments.positive("kvco"), arguments.positive("ref"));
  for (std::size_t k = 0; k < levels.size(); ++k) {
    const char* name = levels[k].name.c_str();
    std::printf("static_error_ps_%s = %.2f\n", name, levels[k].zero_ps);
    std::printf("spur_dbc_%s = %.2f\n", name, figures.spur_dbc[k]);
    std::printf("icp_ua_%s = %.1f\n", name, levels[k].icp_ua);
    std::printf("ripple_mv_%s = %.4f\n", name, levels[k].ripple_mv);
    std::printf("both_on_ps_%s = %.1f\n", name, levels[k].both_on_ps);
  }
  std::printf("static_error_ps = %.2f\n", figures.worst_error_ps);
  std::printf("spur_dbc = %.2f\n", figures.worst_spur_dbc);
  return 0;
}

int zero_at_command(int argc, char** argv) {
  const auto arguments = parse_arguments(argc, argv, 1, {"levels", "vctrl"});
  std::vector<double> vctrl_levels;
  for (const auto& word : fields_of(arguments.has("levels") ? arguments.options.at("levels") : ""))
    vctrl_levels.push_back(parse_number(word, "--levels"));
  const double zero =
      zero_at(read_pump_levels(arguments.positional[0]), vctrl_levels, arguments.required("vctrl"));
  std::printf("static_error_nomismatch_ps = %.2f\n", zero);
  return 0;
}

// OSCILLATOR BENCHES
int control_range_command(int argc, char** argv) {
  const auto arguments = parse_arguments(argc, argv, 0, {"vdd"});
  const double margin = 0.3;   // V from each rail
  std::printf("vctrl_low = %.4f\nvctrl_high = %.4f\n", margin, arguments.positive("vdd") - margin);
  return 0;
}

int pushing_point_command(int argc, char** argv) {
  const auto arguments = parse_arguments(argc, argv, 1, {"vctrl-low", "vctrl-high", "freq", "vctrl"});
  const auto point = pushing_point(read_band_ends(arguments.positional[0]), arguments.required("vctrl-low"),
                                   arguments.required("vctrl-high"), arguments.number("freq", 6.4e9),
                                   arguments.number("vctrl", 0.6));
  std::printf("band = %d\nvctrl = %.4f\n", point.band, point.vctrl);
  return 0;
}

int run_extremes_command(int argc, char** argv) {
  const auto arguments = parse_arguments(argc, argv, 1, {});
  const auto extremes = run_extremes(read_vco_runs(arguments.positional[0]));
  std::printf("amp_min_v = %.4f\namp_max_v = %.4f\npower_mw = %.3f\n", extremes.amplitude_min, extremes.amplitude_max,
              extremes.power_max);
  return 0;
}

int pushing_command(int argc, char** argv) {
  const auto arguments = parse_arguments(argc, argv, 1, {});
  const auto runs = read_vco_runs(arguments.positional[0]);
  if (runs.size() != 2) throw InputError(arguments.positional[0] + ": expected the base run and the pushed run");
  const auto& base = runs[0];
  std::printf("pushing_mhz_ma = %.2f\npushing_band = %d\npushing_vctrl = %.4f\ntail_ma = %.4f\n",
              pushing_mhz_per_ma(base, runs[1]), base.band, base.vctrl, base.tail);
  return 0;
}

int stress_worst_command(int argc, char** argv) {
  const auto arguments = parse_arguments(argc, argv, 1, {"where"});
  const auto rows = read_stress(arguments.positional[0]);
  const auto kinds = worst_by_kind(rows);
  const auto groups = worst_by_group(rows);
  for (const auto& worst : kinds) std::printf("stress_%s_v = %.4f\n", worst.kind.c_str(), worst.value);
  for (const auto& [group, value] : groups) std::printf("stress_%s_v = %.4f\n", group.c_str(), value);

  if (arguments.has("where")) {
    const std::string path = arguments.options.at("where");
    std::FILE* where = std::fopen(path.c_str(), "w");
    if (!where) throw InputError(path + ": cannot write");
    for (const auto& worst : kinds)
      std::fprintf(where, "%s %.4f %s in %s\n", worst.kind.c_str(), worst.value, worst.device.c_str(),
                   worst.run.c_str());
    if (std::fclose(where) != 0) throw InputError(path + ": write failed");
  }
  return 0;
}

EndRun end_run(const std::string& text, const std::string& end) {
  const auto first = text.find(':');
  const auto second = text.find(':', first == std::string::npos ? first : first + 1);
  if (second == std::string::npos || text.substr(first + 1, second - first - 1) != end)
    throw InputError("'" + text + "' is not BAND:" + end + ":HZ");
  return {parse_count(text.substr(0, first), text + " band"),
          parse_number(text.substr(second + 1), text + " frequency")};
}

int band_model_command(int argc, char** argv) {
  const auto arguments = parse_arguments(argc, argv, 3, {});
  const BandModel model(end_run(arguments.positional[0], "low"), end_run(arguments.positional[1], "low"),
                        end_run(arguments.positional[2], "high"));
  for (int band = 0; band < bank_codes; ++band)
    std::printf("%d %.6g %.6g\n", band, model.frequency(band, false), model.frequency(band, true));
  return 0;
}

LockSearch lock_search(const Arguments& arguments) {
  return {arguments.positive("f-low"), arguments.positive("f-high"), arguments.positive("target"),
          arguments.required("vctrl-low"), arguments.required("vctrl-high")};
}

// Nothing is printed when the band cannot lock.
int lock_start_command(int argc, char** argv) {
  const auto arguments = parse_arguments(argc, argv, 0, {"f-low", "f-high", "target", "vctrl-low", "vctrl-high"});
  if (const auto vctrl = lock_start(lock_search(arguments))) std::printf("vctrl = %.4f\n", *vctrl);
  return 0;
}

int lock_refine_command(int argc, char** argv) {
  const auto arguments = parse_arguments(
      argc, argv, 0, {"f-low", "f-high", "target", "vctrl-low", "vctrl-high", "vctrl", "freq", "tolerance"});
  const auto vctrl = lock_refine(lock_search(arguments), arguments.required("vctrl"), arguments.positive("freq"),
                                 arguments.required("tolerance"));
  if (vctrl) std::printf("vctrl = %.4f\n", *vctrl);
  return 0;
}

int middle_case_command(int argc, char** argv) {
  const auto arguments = parse_arguments(argc, argv, 1, {"target", "vctrl-low", "vctrl-high"});
  const double middle = six_digits((arguments.required("vctrl-low") + arguments.required("vctrl-high")) / 2);
  const auto chosen = middle_case(read_lock_cases(arguments.positional[0]), arguments.positive("target"), middle);
  std::printf("band = %d\nvctrl = %s\n", chosen.band, chosen.vctrl.c_str());
  return 0;
}

int frequency_error_command(int argc, char** argv) {
  const auto arguments = parse_arguments(argc, argv, 0, {"freq", "target", "tolerance"});
  const double error = arguments.required("freq") - arguments.required("target");
  const double tolerance = arguments.required("tolerance");
  print("error_hz", error);
  if (error > tolerance || -error > tolerance)
    throw InputError("the frequency is " + six_digit_text(error) + " Hz from its target, more than " +
                     six_digit_text(tolerance) + " Hz");
  return 0;
}

// The row less its target, then the estimate's frequency in GHz
int worst_estimate_command(int argc, char** argv) {
  const auto arguments = parse_arguments(argc, argv, 1, {});
  const auto estimates = read_estimates(arguments.positional[0]);
  const auto& worst = worst_estimate(estimates);
  std::printf("%d %s %s %s %d %.6g\n", worst.band, worst.vctrl.c_str(), worst.noise.c_str(), worst.file.c_str(),
              worst.tank_band, figure_in(worst.file, "freq_hz") / 1e9);
  return 0;
}

int case_figures_command(int argc, char** argv) {
  const auto arguments = parse_arguments(argc, argv, 1, {"centre"});
  for (const auto& line : case_figures(read_estimates(arguments.positional[0]), arguments.number("centre", 6.4e9)))
    std::printf("%s\n", line.c_str());
  return 0;
}

// ISF DECKS
int cycle_command(int argc, char** argv) {
  const auto arguments = parse_arguments(argc, argv, 0, {"freq"});
  const double frequency = arguments.positive("freq");
  std::printf("freq_hz = %.6g\nperiod_s = %.6g\n", frequency, 1 / frequency);
  return 0;
}

int tank_span_command(int argc, char** argv) {
  const auto arguments = parse_arguments(argc, argv, 0, {"freq", "span"});
  const double frequency = arguments.positive("freq");
  const double span = arguments.positive("span");
  if (!(span < 1.0)) throw InputError("--span must be below 1");
  std::printf("from_hz = %.6g\nto_hz = %.6g\n", (1 - span) * frequency, (1 + span) * frequency);
  return 0;
}

int sweep_schedule_command(int argc, char** argv) {
  const auto arguments = parse_arguments(argc, argv, 0, {"settle", "spacing", "ports", "hold"});
  if (!arguments.has("ports")) throw InputError("--ports is required");
  for (double time : sweep_times(arguments.positive("settle"), arguments.positive("spacing"),
                                 parse_count(arguments.options.at("ports"), "--ports"), arguments.required("hold")))
    std::printf("%.6g\n", time);
  return 0;
}

// The first kick keeps the start time and every kick the charge as given.
int kick_schedule_command(int argc, char** argv) {
  const auto arguments = parse_arguments(argc, argv, 0,
                                         {"start", "period", "spacing", "diff", "cm", "charge", "steps", "kicks"});
  for (const char* name : {"diff", "cm", "steps", "kicks"})
    if (!arguments.has(name)) throw InputError(std::string("--") + name + " is required");
  const double period = arguments.positive("period");
  const int steps = parse_count(arguments.options.at("steps"), "--steps");
  if (steps < 1) throw InputError("--steps must be at least 1");
  if (arguments.required("charge") == 0.0) throw InputError("--charge must not be zero");
  const auto times = kick_times(arguments.positive("start"), period, arguments.required("spacing"),
                                parse_count(arguments.options.at("diff"), "--diff"),
                                parse_count(arguments.options.at("cm"), "--cm"));

  const std::string path = arguments.options.at("kicks");
  std::FILE* kicks = std::fopen(path.c_str(), "w");
  if (!kicks) throw InputError(path + ": cannot write");
  const std::string charge = arguments.options.at("charge");
  bool first = true;
  for (const auto& [port, list] : {std::pair{"diff", times.differential}, std::pair{"cm", times.common}})
    for (double time : list) {
      const std::string text = first ? arguments.options.at("start") : six_digit_text(time);
      std::fprintf(kicks, "kick %s %s %s\n", port, text.c_str(), charge.c_str());
      first = false;
    }
  if (std::fclose(kicks) != 0) throw InputError(path + ": write failed");
  std::printf("stop_s = %.6g\nstep_s = %.6g\n", times.stop, six_digits(period / steps));
  return 0;
}

// "time charge" lines in, the pwl source's text out
int triangle_pwl_command(int argc, char** argv) {
  const auto arguments = parse_arguments(argc, argv, 1, {"width"});
  std::printf("%s\n", triangle_pwl(read_pulses(arguments.positional[0]), arguments.positive("width")).c_str());
  return 0;
}

// The noise deck's figures in, "noise POINT PORT FREQ SOURCE DEVICE DENSITY" out
int noise_table_command(int argc, char** argv) {
  const auto arguments = parse_arguments(argc, argv, 1, {});
  for (const auto& row : read_noise_densities(arguments.positional[0])) {
    const std::string source = noise_source(row.port, row.device);
    if (source == "-") continue;
    std::printf("noise %s %s %s %s %s %s\n", row.point.c_str(), row.port.c_str(), row.frequency.c_str(),
                source.c_str(), row.device.c_str(), plain_number(row.density).c_str());
  }
  return 0;
}

// TANK SWEEP
// Nothing is printed when the cells alone exceed the capacitance.
int tank_point_command(int argc, char** argv) {
  const auto arguments = parse_arguments(argc, argv, 0, {"c-pf", "cells-ff", "f0"});
  const auto point = tank_point(arguments.positive("c-pf"), arguments.required("cells-ff"), arguments.positive("f0"));
  if (point.padding < 0.0) return 0;
  std::printf("padding_ff = %.6g\npad_side_um = %.6g\ncoil_h = %.6g\n", point.padding, point.side, point.coil);
  return 0;
}

int tank_q_command(int argc, char** argv) {
  const auto arguments = parse_arguments(argc, argv, 1, {});
  const auto resonance = tank_resonance(arguments.positional[0]);
  std::printf("rp_ohm = %.2f\nq = %.3f\n", resonance.resistance, resonance.q);
  return 0;
}

int tail_current_command(int argc, char** argv) {
  const auto arguments = parse_arguments(argc, argv, 0, {"amp-target", "rp", "itail", "amp"});
  const double target = arguments.positive("amp-target");
  if (arguments.has("rp") == (arguments.has("itail") || arguments.has("amp")))
    throw InputError("give either --rp or --itail and --amp");
  const double itail = arguments.has("rp")
                           ? tail_start(target, arguments.positive("rp"))
                           : tail_correction(arguments.positive("itail"), target, arguments.positive("amp"));
  std::printf("itail_a = %.6g\n", itail);
  return 0;
}

int tail_reference_command(int argc, char** argv) {
  const auto arguments = parse_arguments(argc, argv, 0, {"itail", "tail-m", "diode-m"});
  std::printf("iref_a = %.6g\n",
              tail_reference(arguments.positive("itail"), arguments.positive("tail-m"), arguments.positive("diode-m")));
  return 0;
}

int tank_figures_command(int argc, char** argv) {
  const auto arguments = parse_arguments(argc, argv, 0, {"coil-h", "itail", "freq", "power", "f-low", "f-high"});
  const double f_low = arguments.positive("f-low"), f_high = arguments.positive("f-high");
  std::printf("l_nh = %.6g\ni_ma = %.6g\nf_ghz = %.6g\np_mw = %.6g\nflo_ghz = %.6g\nfhi_ghz = %.6g\nrange_pct = %.6g\n",
              arguments.positive("coil-h") * 1e9, arguments.positive("itail") * 1e3, arguments.positive("freq") / 1e9,
              arguments.positive("power") * 1e3, f_low / 1e9, f_high / 1e9, tuning_range_pct(f_low, f_high));
  return 0;
}

int tank_choice_command(int argc, char** argv) {
  const auto arguments = parse_arguments(argc, argv, 1, {"f-low", "f-high", "pn"});
  const double f_low = arguments.required("f-low"), f_high = arguments.required("f-high");
  const double pn = arguments.required("pn");
  const auto choice = choose_tank(arguments.positional[0], f_low, f_high, pn);
  if (!choice) {
    std::printf("chosen = none\n");
    std::fprintf(stderr, "pllmeasure tank-choice: no point covers %g to %g GHz at %g dBc/Hz or below\n", f_low, f_high,
                 pn);
    return 2;
  }
  std::printf("chosen_c_pf = %s\nchosen_l_nh = %s\nchosen_itail_ma = %s\n", choice->capacitance.c_str(),
              choice->coil.c_str(), choice->tail.c_str());
  return 0;
}

// LOOP BENCH
void print_as(const std::string& name, const char* format, double value) {
  std::printf("%s = ", name.c_str());
  std::printf(format, value);
  std::printf("\n");
}

int next_edge_command(int argc, char** argv) {
  const auto arguments = parse_arguments(argc, argv, 2, {"level", "gap"});
  const auto waveform = read_wrdata(arguments.positional[0]);
  const auto edges = smooth_crossings(waveform.time(), waveform.signal(arguments.positional[1]),
                                      arguments.required("level"), Edge::rising);
  const double gap = arguments.positive("gap");
  const auto next = std::find_if(edges.begin(), edges.end(),
                                 [&](double edge) { return edge >= edges.front() + gap; });
  if (next == edges.end()) throw InputError("no edge of " + arguments.positional[1] + " after the first one");
  print("next_s", *next);
  return 0;
}

int loop_times_command(int argc, char** argv) {
  const auto arguments =
      parse_arguments(argc, argv, 0,
                      {"feedback-edge", "buffered-edge", "slice-delay", "phase-error-ps", "ref-hz", "hold",
                       "output-window", "cycles", "step-after", "step-window", "phase-window", "walk-after"});
  const bool held = arguments.has("hold");
  const bool counted = arguments.has("cycles");
  const bool stepped = arguments.has("step-after");
  if (held + counted + stepped != 1) throw InputError("give one of --hold, --cycles and --step-after");
  if (counted && arguments.has("output-window")) throw InputError("--output-window goes with --hold or --step-after");
  if (!stepped && (arguments.has("step-window") || arguments.has("phase-window")))
    throw InputError("--step-window and --phase-window go with --step-after");

  if (stepped && arguments.has("walk-after")) throw InputError("--walk-after goes with --hold or --cycles");

  const double feedback_edge = arguments.required("feedback-edge");
  const auto start = loop_start(feedback_edge, arguments.required("buffered-edge"), arguments.required("slice-delay"),
                                arguments.required("phase-error-ps"), arguments.positive("ref-hz"));
  std::vector<std::pair<const char*, double>> times = {{"buffer_delay_s", start.buffer_delay},
                                                       {"zero_s", start.zero},
                                                       {"period_s", start.period}};
  // A walked reference starts as the slice's did.
  if (arguments.has("walk-after")) {
    const auto walk = reference_walk(start, arguments.required("buffered-edge"), arguments.positive("walk-after"));
    times.insert(times.end(), {{"ref_delay_s", printed_time(arguments.required("slice-delay"))},
                               {"shift_s", walk.shift},
                               {"shift_from_s", walk.from},
                               {"shift_to_s", walk.to}});
  } else {
    times.push_back({"ref_delay_s", start.reference_delay});
  }
  times.push_back({"pfd_release_s", start.detector_release});
  if (held) {
    const auto run = held_run(start, feedback_edge, arguments.positive("hold"), arguments.positive("output-window"));
    times.insert(times.end(), {{"stop_s", run.stop}, {"output_from_s", run.output_from},
                               {"last_cycle_from_s", run.last_cycle_from}});
  } else if (counted) {
    const auto run = cycle_run(start, parse_count(arguments.options.at("cycles"), "--cycles"));
    times.insert(times.end(), {{"stop_s", run.stop}, {"before_first_s", run.before_first},
                               {"last_middle_s", run.last_middle}});
  } else {
    const auto run = stepped_run(start, arguments.positive("step-after"), arguments.positive("step-window"),
                                 arguments.positive("output-window"),
                                 arguments.has("phase-window") ? arguments.positive("phase-window") : 0.0);
    times.insert(times.end(), {{"step_at_s", run.model_step_at},
                               {"source_step_at_s", run.source_step_at},
                               {"step_time_s", run.step_time},
                               {"stop_s", run.stop},
                               {"model_stop_s", run.model_stop},
                               {"output_from_s", run.output_from},
                               {"last_cycle_from_s", run.last_cycle_from},
                               {"phase_step_to_s", run.phase_step_to},
                               {"reference_step_to_s", run.reference_step_to}});
  }
  for (const auto& [name, time] : times) print_as(name, "%.6e", time);
  return 0;
}

int window_mean_command(int argc, char** argv) {
  const auto arguments = parse_arguments(argc, argv, 2, {"from", "to"});
  const auto series = series_of(arguments.positional[0], arguments.positional[1], 0.0);
  print_as("mean", "%.6f", window_mean(series, arguments.required("from"), arguments.required("to")));
  return 0;
}

// rising is judged on the change as printed.
int rise_command(int argc, char** argv) {
  const auto arguments = parse_arguments(argc, argv, 2, {"from", "to"});
  const auto series = series_of(arguments.positional[0], arguments.positional[1], 0.0);
  const double rise = printed_rise(series, arguments.required("from"), arguments.required("to"));
  print_as("rise", "%.6f", rise);
  print("rising", as_printed("%.6f", rise) > 0.0 ? 1 : 0);
  return 0;
}

int output_freq_command(int argc, char** argv) {
  const auto arguments = parse_arguments(argc, argv, 0, {"hz", "ratio"});
  print_as("output_ghz", "%.6f", arguments.number("ratio", 1.0) * arguments.positive("hz") / 1e9);
  return 0;
}

int tuning_command(int argc, char** argv) {
  const auto arguments = parse_arguments(argc, argv, 0, {"name", "hz", "gain-hz-v", "low-hz", "high-hz", "step-v"});
  if (!arguments.has("name")) throw InputError("--name is required");
  if (arguments.has("gain-hz-v") == arguments.has("high-hz"))
    throw InputError("give one of --gain-hz-v and --high-hz with --step-v");
  if (arguments.has("low-hz") && !arguments.has("high-hz")) throw InputError("--low-hz needs --high-hz");
  const std::string name = arguments.options.at("name");
  const double frequency = arguments.positive("hz");
  // --low-hz and --high-hz at half a step below and above: the central
  // difference, the local gain at --hz itself
  const double low = arguments.has("low-hz") ? arguments.positive("low-hz") : frequency;
  const double gain = arguments.has("gain-hz-v")
                          ? arguments.required("gain-hz-v")
                          : tuning_gain(low, arguments.positive("high-hz"), arguments.required("step-v"));
  print_as(name + "_ghz", "%.6f", frequency / 1e9);
  print_as(name + "_gain_mhz_v", "%.2f", gain / 1e6);
  return 0;
}

int tuning_match_command(int argc, char** argv) {
  const auto arguments = parse_arguments(
      argc, argv, 0, {"model-ghz", "model-gain-mhz-v", "behavioural-ghz", "behavioural-gain-mhz-v"});
  const bool match = tunings_match(arguments.required("model-ghz"), arguments.required("model-gain-mhz-v"),
                                   arguments.required("behavioural-ghz"), arguments.required("behavioural-gain-mhz-v"));
  print("tuning_match", match ? 1 : 0);
  return 0;
}

int vctrl_step_command(int argc, char** argv) {
  const auto arguments = parse_arguments(argc, argv, 0, {"vctrl", "step-v"});
  print_as("vctrl_v", "%.4f", arguments.required("vctrl") + arguments.required("step-v"));
  return 0;
}

int curve_pwl_command(int argc, char** argv) {
  const auto arguments = parse_arguments(argc, argv, 1, {});
  std::printf("%s\n", oscillator_function(arguments.positional[0]).c_str());
  return 0;
}

int nearest_amplitude_command(int argc, char** argv) {
  const auto arguments = parse_arguments(argc, argv, 1, {"band", "vctrl"});
  if (!arguments.has("band")) throw InputError("--band is required");
  const int band = parse_count(arguments.options.at("band"), "--band");
  std::printf("amp_v = %s\n", nearest_amplitude(arguments.positional[0], band, arguments.required("vctrl")).c_str());
  return 0;
}

int count_check_command(int argc, char** argv) {
  const auto arguments = parse_arguments(argc, argv, 0, {"periods", "ratio-min", "ratio-max", "cycles", "ratio"});
  const bool ok = count_ok(arguments.required("periods"), arguments.required("ratio-min"),
                           arguments.required("ratio-max"), arguments.required("cycles"), arguments.required("ratio"));
  print("count_ok", ok ? 1 : 0);
  return 0;
}

int series_difference_command(int argc, char** argv) {
  const auto arguments = parse_arguments(argc, argv, 2, {});
  const auto difference =
      series_difference(read_error_series(arguments.positional[0]), read_error_series(arguments.positional[1]));
  print("compared_cycles", difference.cycles);
  print_as("series_rms_ps", "%.3f", difference.rms);
  print_as("series_max_ps", "%.3f", difference.max);
  return 0;
}

int elapsed_command(int argc, char** argv) {
  const auto arguments = parse_arguments(argc, argv, 0, {"seconds", "since"});
  if (arguments.has("seconds") == arguments.has("since")) throw InputError("give one of --seconds and --since");
  if (arguments.has("seconds")) {
    print_as("minutes", "%.1f", arguments.required("seconds") / 60);
    return 0;
  }
  const double now = std::chrono::duration<double>(std::chrono::system_clock::now().time_since_epoch()).count();
  const double seconds = now - arguments.required("since");
  print_as("seconds", "%.6g", seconds);
  print_as("minutes", "%.1f", seconds / 60);
  return 0;
}

int projection_command(int argc, char** argv) {
  const auto arguments = parse_arguments(argc, argv, 0, {"seconds", "simulated", "stop", "feedback-edge", "hold"});
  if (arguments.has("stop") == arguments.has("hold")) throw InputError("give one of --stop and --hold");
  const double stop = arguments.has("stop") ? arguments.required("stop")
                                            : arguments.required("feedback-edge") + arguments.required("hold");
  print_as("projected_minutes", "%.1f",
           projected_minutes(arguments.required("seconds"), arguments.required("simulated"), stop));
  return 0;
}

// BLOCK FIGURES
// Each prints its figures at the digits that the benches write them with.
void print_as(const char* name, const char* format, double value) {
  std::printf("%s = %s\n", name, printed(format, value).c_str());
}

int band_option(const Arguments& arguments) {
  return arguments.has("band") ? parse_count(arguments.options.at("band"), "--band") : -1;
}

int tank_kick_command(int argc, char** argv) {
  const auto arguments = parse_arguments(argc, argv, 0, {"vdd", "offset"});
  print_as("tank_v", "%.4f", arguments.required("vdd") + arguments.required("offset"));
  return 0;
}

// The supply power is averaged over the last fifth of the run.
int power_window_command(int argc, char** argv) {
  const auto arguments = parse_arguments(argc, argv, 0, {"stop"});
  print_as("from_s", "%.6e", 0.8 * arguments.positive("stop"));
  return 0;
}

int run_time_command(int argc, char** argv) {
  const auto arguments = parse_arguments(argc, argv, 1, {"wall-seconds"});
  const double wall = arguments.required("wall-seconds");
  const double cpu = cpu_seconds(arguments.positional[0]);
  print_as("wall_minutes", "%.2f", wall / 60);
  print_as("cpu_minutes", "%.2f", cpu / 60);
  return 0;
}

int elapsed_minutes_command(int argc, char** argv) {
  const auto arguments = parse_arguments(argc, argv, 0, {"seconds"});
  print_as("minutes", "%.6g", arguments.required("seconds") / 60);
  return 0;
}

int bench_levels_command(int argc, char** argv) {
  const auto arguments = parse_arguments(argc, argv, 0, {"vdd", "vmid"});
  const auto levels = bench_levels(arguments.positive("vdd"));

  // vmid goes to the decks at four digits and the top of the range at six,
  // and the pump points are placed between those written values.
  double vmid = 0.0;
  std::vector<double> points;
  if (arguments.has("vmid")) {
    vmid = as_printed("%.4g", arguments.required("vmid"));
    points = pump_points(vmid, as_printed("%.6g", levels.vctrl_high), arguments.positive("vdd"));
  }

  print_as("bit_low_v", "%.4f", levels.bit_low);
  print_as("bit_high_v", "%.4f", levels.bit_high);
  print_as("half_v", "%.6g", levels.half);
  print_as("low_v", "%.6g", levels.low);
  print_as("high_v", "%.6g", levels.high);
  print_as("rise_low_v", "%.6g", levels.rise_low);
  print_as("rise_high_v", "%.6g", levels.rise_high);
  print_as("swing_v", "%.6g", levels.swing);
  print_as("vctrl_high_v", "%.6g", levels.vctrl_high);
  if (arguments.has("vmid")) print_as("vmid", "%.4g", vmid);
  for (const double point : points) print_as("pump_vctrl_v", "%.6g", point);
  for (const double point : reach_points(as_printed("%.6g", levels.vctrl_high), arguments.positive("vdd")))
    print_as("reach_vctrl_v", "%.6g", point);
  return 0;
}

int window_points_command(int argc, char** argv) {
  const auto arguments = parse_arguments(argc, argv, 1, {"low", "high", "top", "band"});
  const auto points = fine_points(read_oscillator_table(arguments.positional[0]), arguments.positive("low"),
                                  arguments.positive("high"), arguments.positive("top"), band_option(arguments));
  for (const auto& point : points) std::printf("%d %.2f\n", point.band, point.vctrl);
  return 0;
}

// The ends are printed as they were given, so that their rows match the
// deck's file names and the vmid run's text.
int end_points_command(int argc, char** argv) {
  const auto arguments = parse_arguments(argc, argv, 1, {"vmid", "bottom", "top", "low", "high"});
  EndRows ends{arguments.positive("vmid"), arguments.positive("bottom"), arguments.positive("top"),
               arguments.positive("low"), arguments.positive("high")};
  const auto points = end_points(read_oscillator_table(arguments.positional[0]), ends);
  for (const auto& point : points)
    std::printf("%d %s\n", point.band, arguments.options.at(point.vctrl == ends.bottom ? "bottom" : "top").c_str());
  return 0;
}

int band_search_command(int argc, char** argv) {
  const auto arguments = parse_arguments(argc, argv, 1, {"target", "vmid"});
  const auto step = band_search(read_oscillator_table(arguments.positional[0]), arguments.required("vmid"),
                                arguments.positive("target"));
  print(step.needs_run ? "run_band" : "search_band", step.band);
  return 0;
}

int lock_point_command(int argc, char** argv) {
  const auto arguments = parse_arguments(argc, argv, 1, {"vmid", "freq"});
  const auto runs = read_oscillator_table(arguments.positional[0]);
  const double target = arguments.positive("freq");
  const int band = nearest_band(runs, arguments.required("vmid"), target);

  // The gain is taken at the lock vctrl as the oscillator noise decks get it.
  const double vctrl = as_printed("%.3f", lock_vctrl(runs, band, target));
  const double gain = local_gain(runs, band, vctrl);
  print("lock_band", band);
  print_as("lock_vctrl", "%.3f", vctrl);
  print_as("lock_gain_hz_v", "%.6e", gain);
  return 0;
}

int lock_search_command(int argc, char** argv) {
  const auto arguments = parse_arguments(argc, argv, 1, {"band", "freq", "top"});
  if (!arguments.has("band")) throw InputError("--band is required");
  const auto step = lock_search(read_oscillator_table(arguments.positional[0]), band_option(arguments),
                                arguments.positive("freq"), arguments.positive("top"));
  if (step.needs_run)
    print_as("run_vctrl", "%.2f", step.vctrl);
  else
    print_as("lock_vctrl", "%.4f", step.vctrl);
  return 0;
}

int oscillator_rows_command(int argc, char** argv) {
  const auto arguments = parse_arguments(argc, argv, 1, {"band"});
  auto runs = read_oscillator_table(arguments.positional[0]);
  sort_runs(runs);
  const int band = band_option(arguments);
  for (const auto& run : runs)
    if (band < 0 || run.band == band) std::printf("osc %d %s %.6e\n", run.band, run.vctrl_text.c_str(), run.frequency);
  return 0;
}

int pump_rows_command(int argc, char** argv) {
  const auto arguments = parse_arguments(argc, argv, 1, {});
  for (const auto& row : read_pump_rows(arguments.positional[0]))
    std::printf("pump %s %.6e %.6e\n", row.vctrl_text.c_str(), row.up, row.down);
  return 0;
}

int detector_delay_command(int argc, char** argv) {
  const auto arguments = parse_arguments(argc, argv, 0, {"delay", "offset", "charge", "pump", "step"});
  const double offset = arguments.required("offset");
  const double zero =
      as_printed("%.6g", zero_charge_offset(offset, arguments.required("charge"), arguments.positive("pump")));
  const double delay = second_run_delay(arguments.required("delay"), offset, zero, arguments.positive("step"));
  print_as("zero_offset_s", "%.6g", zero);
  print_as("ref_delay_s", "%.6e", delay);
  return 0;
}

int zero_charge_command(int argc, char** argv) {
  const auto arguments = parse_arguments(argc, argv, 2, {});
  const auto figures =
      zero_charge_figures(read_figures(arguments.positional[0]), read_figures(arguments.positional[1]));
  for (const auto& [name, value] : figures) print_as(name.c_str(), "%.6g", value);
  return 0;
}

int divider_trace_command(int argc, char** argv) {
  const auto arguments = parse_arguments(argc, argv, 1, {"release", "level"});
  const auto& path = arguments.positional[0];
  DividerTiming timing;
  try {
    timing = trace_divider(read_wrdata(path), arguments.required("release"), arguments.required("level"));
  } catch (const InputError& error) {
    throw InputError(std::string(error.what()) + " in " + path);
  }
  print_as("tank_to_fdiv_s", "%.6g", timing.tank_to_fdiv);
  print_as("release_latency_s", "%.6g", timing.release_latency);
  return 0;
}

// The divider's own delay leaves out the reference buffer's path, which the
// detector runs see as well.
int divider_delay_command(int argc, char** argv) {
  const auto arguments = parse_arguments(argc, argv, 0, {"tank-to-fdiv", "ref-path"});
  print_as("divider_delay_s", "%.6g", arguments.required("tank-to-fdiv") - arguments.required("ref-path"));
  return 0;
}

// RELEASE FROM STANDBY
int release_edges_command(int argc, char** argv) {
  const auto arguments = parse_arguments(argc, argv, 1, {"level"});
  const auto& path = arguments.positional[0];
  ReleaseEdges edges;
  try {
    edges = release_edges(read_wrdata(path), arguments.required("level"));
  } catch (const InputError& error) {
    throw InputError(std::string(error.what()) + " in " + path);
  }
  print_as("retiming_s", "%.6e", edges.retiming);
  print_as("release_error_s", "%.6e", edges.error());
  print_as("detector_release_s", "%.6e", edges.detector_release);
  return 0;
}

// Prints next_offset_s while the jump's range is wider than the resolution,
// and the extremes once it is not.
int release_search_command(int argc, char** argv) {
  const auto arguments = parse_arguments(argc, argv, 1, {"period", "resolution"});
  const auto search = release_search(read_release_points(arguments.positional[0]), arguments.positive("period"),
                                     arguments.positive("resolution"));
  if (!search.done) {
    print_as("next_offset_s", "%.6e", search.next_offset);
    return 0;
  }
  print_as("jump_low_s", "%.6e", search.low);
  print_as("jump_high_s", "%.6e", search.high);
  print_as("sampled_min_s", "%.6e", search.sampled_min);
  print_as("sampled_max_s", "%.6e", search.sampled_max);
  print_as("release_error_min_s", "%.6e", search.bound_min);
  print_as("release_error_max_s", "%.6e", search.bound_max);
  print_as("release_error_min_ps", "%.2f", search.bound_min * 1e12);
  print_as("release_error_max_ps", "%.2f", search.bound_max * 1e12);
  return 0;
}

int noise_integral_command(int argc, char** argv) {
  const auto arguments = parse_arguments(argc, argv, 1, {"from", "to"});
  const double from = arguments.number("from", 0.0);
  const double to = arguments.number("to", std::numeric_limits<double>::infinity());
  if (!(from < to)) throw InputError("--from must be below --to");
  print_as("noise_v2", "%.6e", integrated_noise(read_noise_spectrum(arguments.positional[0]), from, to));
  return 0;
}

int noise_at_command(int argc, char** argv) {
  const auto arguments = parse_arguments(argc, argv, 1, {"freq"});
  print_as("noise_v2hz", "%.6e", spot_noise(read_noise_spectrum(arguments.positional[0]), arguments.positive("freq")));
  return 0;
}

int edge_psd_command(int argc, char** argv) {
  const auto arguments = parse_arguments(argc, argv, 0, {"noise", "slope", "rate"});
  print_as("psd_s2hz", "%.6g",
           edge_psd(arguments.required("noise"), arguments.required("slope"), arguments.positive("rate")));
  return 0;
}

int sine_slope_command(int argc, char** argv) {
  const auto arguments = parse_arguments(argc, argv, 0, {"freq", "amp"});
  print_as("slope_v_s", "%.6g", sine_slope(arguments.positive("freq"), arguments.positive("amp")));
  return 0;
}

int divider_psd_command(int argc, char** argv) {
  const auto arguments =
      parse_arguments(argc, argv, 0, {"c2s", "c2s-slope", "tspc", "tspc-slope", "tspc-stages", "rate"});
  if (!arguments.has("tspc-stages")) throw InputError("--tspc-stages is required");
  const auto noise = divider_noise(arguments.required("c2s"), arguments.required("c2s-slope"),
                                   arguments.required("tspc"), arguments.required("tspc-slope"),
                                   parse_count(arguments.options.at("tspc-stages"), "--tspc-stages"),
                                   arguments.positive("rate"));
  print_as("variance_s2", "%.6g", noise.variance);
  print_as("psd_s2hz", "%.6g", noise.psd);
  return 0;
}

int pump_noise_command(int argc, char** argv) {
  const auto arguments = parse_arguments(argc, argv, 0, {"white", "low", "low-freq", "both-on", "rate"});
  const auto noise = pump_noise(arguments.required("white"), arguments.required("low"),
                                arguments.positive("low-freq"), arguments.required("both-on"),
                                arguments.positive("rate"));
  print_as("flicker_ratio", "%.6g", noise.flicker_ratio);
  print_as("noise_pump_a2hz", "%.6g", noise.white);
  print_as("noise_pump_flicker_hz", "%.6g", noise.flicker_corner);
  return 0;
}

int bias_noise_command(int argc, char** argv) {
  const auto arguments = parse_arguments(argc, argv, 1, {});
  print_as("bias_dbc", "%.4f", bias_noise_dbc(read_figures(arguments.positional[0])));
  return 0;
}

int noise_split_command(int argc, char** argv) {
  const auto arguments = parse_arguments(argc, argv, 0, {"white", "bias", "gain", "offset"});
  const auto split = split_oscillator_noise(arguments.required("white"), arguments.required("bias"),
                                            arguments.required("gain"), arguments.positive("offset"));
  print_as("noise_bias_v2hz", "%.6g", split.bias_v2hz);
  print_as("noise_osc_white_dbc", "%.4f", split.white_dbc);
  return 0;
}

int gain_spread_command(int argc, char** argv) {
  const auto arguments = parse_arguments(argc, argv, 1, {"low", "high"});
  const auto& path = arguments.positional[0];
  const auto scalars = read_figures(path);
  const auto runs =
      control_range_runs(read_oscillator_parameters(path), scalars.number("vctrl_low"), scalars.number("vctrl_high"));
  const auto spread = local_gain_spread(runs, arguments.positive("low"), arguments.positive("high"));
  print_as("kvco_local_spread_pct", "%.1f", 100 * spread.fraction);
  print("kvco_local_spread_band", spread.band);
  return 0;
}

int amp_range_command(int argc, char** argv) {
  const auto arguments = parse_arguments(argc, argv, 1, {"low", "high"});
  const auto range = lock_amplitude_range(read_oscillator_table(arguments.positional[0]), arguments.positive("low"),
                                          arguments.positive("high"));
  print_as("amp_lock_min_v", "%.4f", range.low);
  print_as("amp_lock_max_v", "%.4f", range.high);
  return 0;
}

int cold_lock_worst_command(int argc, char** argv) {
  if (argc < 4 || argc % 2 != 0) throw InputError("expected pairs of REF_HZ FIGURES");
  const auto arguments = parse_arguments(argc, argv, argc - 2, {});
  std::vector<double> references;
  std::vector<Figures> runs;
  std::vector<double> lock_times;
  for (std::size_t i = 0; i < arguments.positional.size(); i += 2) {
    references.push_back(parse_number(arguments.positional[i], "REF_HZ"));
    if (!(references.back() > 0.0)) throw InputError("REF_HZ must be positive");
    runs.push_back(read_figures(arguments.positional[i + 1]));
    lock_times.push_back(runs.back().number("cold_lock_us"));
  }
  const std::size_t slowest = slowest_lock(lock_times);

  for (std::size_t i = 0; i < runs.size(); ++i)
    std::printf("cold_lock_%smhz_us = %s\n", printed("%.6g", references[i] / 1e6).c_str(),
                runs[i].text("cold_lock_us").c_str());
  std::printf("cold_lock_us = %s\n", runs[slowest].text("cold_lock_us").c_str());
  print_as("cold_lock_ref_mhz", "%.6g", references[slowest] / 1e6);
  std::printf("worst_ref_hz = %s\n", arguments.positional[2 * slowest].c_str());
  return 0;
}


// MISMATCH SAMPLES
void print_spread(const std::string& name, const std::vector<double>& values) {
  const auto spread = spread_of(values);
  print_as(name + "_mean", "%.2f", spread.mean);
  print_as(name + "_sigma", "%.2f", spread.sigma);
  print_as(name + "_worst", "%.2f", spread.worst);
  print_as(name + "_mean_3sigma", "%.2f", spread.tail);
}

int seed_spread_command(int argc, char** argv) {
  if (argc < 6 || argc % 2 != 0) throw InputError("expected two or more pairs of SAMPLE LOG");
  const auto arguments = parse_arguments(argc, argv, argc - 2, {});

  // Every sample is read before anything is printed, so a bad one leaves no
  // half table in the summary file.
  std::vector<PumpSample> samples;
  std::set<int> numbers;
  for (std::size_t i = 0; i < arguments.positional.size(); i += 2) {
    const int number = parse_count(arguments.positional[i], "SAMPLE");
    if (!numbers.insert(number).second) throw InputError("sample " + arguments.positional[i] + " is given twice");
    samples.push_back(read_pump_sample(number, arguments.positional[i + 1]));
  }

  std::vector<double> worst, mismatch;
  std::vector<std::vector<double>> errors(error_levels.size());
  std::string rows;
  for (const auto& sample : samples) {
    worst.push_back(sample.worst_ps);
    mismatch.push_back(sample.mismatch_pct);
    rows += std::to_string(sample.number) + " " + sample.worst_text + " " + sample.worst_level;
    for (std::size_t k = 0; k < error_levels.size(); ++k) {
      errors[k].push_back(sample.errors_ps[k]);
      rows += " " + sample.error_texts[k];
    }
    rows += " " + sample.mismatch_text + " " + sample.both_on_text + "\n";
  }
  const bool correlated = samples.size() >= 3;
  const double mid_correlation = correlated ? correlation(errors[1], mismatch) : 0.0;

  std::printf("# sample static_error_ps worst_at");
  for (const auto& level : error_levels) std::printf(" static_error_ps_%s", level.c_str());
  std::printf(" pump_mismatch_pct_mid both_on_ps_mid\n%s", rows.c_str());
  print("samples", static_cast<int>(samples.size()));
  print_spread("static_error_ps", worst);
  for (std::size_t k = 0; k < error_levels.size(); ++k) print_spread("static_error_ps_" + error_levels[k], errors[k]);
  if (correlated) print_as("mid_mismatch_correlation", "%.3f", mid_correlation);
  return 0;
}

// Mean, sample sigma and worst of every figure over runs, one row a figure.
// They are printed to two decimals, as seed-spread does, so the figures should
// come in units such as ps, fC or mV.
int figure_spread_command(int argc, char** argv) {
  const auto arguments = parse_arguments(argc, argv, argc - 2, {});
  const auto spreads = figure_spreads(arguments.positional);

  int width = 6;
  for (const auto& figure : spreads) width = std::max(width, static_cast<int>(figure.name.size()));
  std::printf("# %-*s %4s %12s %12s %12s\n", width - 2, "figure", "n", "mean", "sigma", "worst");
  for (const auto& figure : spreads)
    std::printf("%-*s %4d %12s %12s %12s\n", width, figure.name.c_str(), figure.spread.count,
                printed("%.2f", figure.spread.mean).c_str(), printed("%.2f", figure.spread.sigma).c_str(),
                printed("%.2f", figure.spread.worst).c_str());
  return 0;
}

// RESTART
void print_times(const ControlTimes& times) {
  print_as("vco_en_s", "%.6g", times.vco_en);
  print_as("tail_bypass_s", "%.6g", times.tail_bypass);
  print_as("stop_s", "%.6g", times.stop);
}

int restart_times_command(int argc, char** argv) {
  const auto arguments = parse_arguments(argc, argv, 0, {"lead", "hold", "past"});
  print_times(exit_times(arguments.required("lead"), arguments.required("hold"), arguments.required("past")));
  return 0;
}

int standby_times_command(int argc, char** argv) {
  const auto arguments = parse_arguments(argc, argv, 0, {"running", "standby"});
  print_times(entry_times(arguments.required("running"), arguments.required("standby")));
  return 0;
}

// The rows carry the standby time as it was given, so that the parameter
// file names the run that the deck made.
int restart_offsets_command(int argc, char** argv) {
  const auto arguments = parse_arguments(argc, argv, 1, {"level", "standby", "window", "reference", "table-hz"});
  arguments.positive("standby");
  const std::string standby = arguments.options.at("standby");
  RestartSettings settings{arguments.positive("level")};
  settings.window = arguments.number("window", settings.window);
  settings.reference = arguments.number("reference", settings.reference);
  const auto& path = arguments.positional[0];
  RestartFigures figures;
  try {
    figures = restart_figures(read_wrdata(path), "vdiff", "v(vco_en_drv)", "v(tail_bypass_drv)", settings);
  } catch (const InputError& error) {
    throw InputError(std::string(error.what()) + " in " + path);
  }

  print_as("restart_enable_s", "%.6g", figures.enable);
  print_as("restart_bypass_s", "%.6g", figures.bypass);
  print_as("restart_settled_hz", "%.6e", figures.settled_frequency);
  print_as("restart_settled_amp_v", "%.4f", figures.settled_amplitude);
  print_as("restart_drift_hz", "%.4e", figures.drift);
  print_as("restart_first_s", "%.6g", figures.rows.front().time);
  if (arguments.has("table-hz")) {
    const double table = arguments.positive("table-hz");
    print_as("restart_table_hz", "%.6e", table);
    print_as("restart_settled_less_table_hz", "%.4e", figures.settled_frequency - table);
  }
  for (const auto& row : figures.rows)
    std::printf("restart %s %s %.4e\n", standby.c_str(), printed("%.6g", row.time).c_str(), row.offset);
  return 0;
}

int exit_times_command(int argc, char** argv) {
  const auto arguments = parse_arguments(argc, argv, 0, {"ref-hz", "ref-delay", "lead", "restart-cycles", "after"});
  if (!arguments.has("restart-cycles")) throw InputError("--restart-cycles is required");
  const auto times = loop_exit_times(arguments.required("ref-hz"), arguments.required("ref-delay"),
                                     arguments.required("lead"),
                                     parse_count(arguments.options.at("restart-cycles"), "--restart-cycles"),
                                     arguments.required("after"));
  print_as("vco_en_s", "%.6g", times.vco_en);
  print_as("tail_bypass_s", "%.6g", times.tail_bypass);
  print_as("release_s", "%.6g", times.release);
  print_as("stop_s", "%.6g", times.stop);
  return 0;
}

// The tank is vdiff, the detector's inputs v(fref) and v(fdiv), and the
// control v(vctrl), as the whole-loop decks write them.
int exit_figures_command(int argc, char** argv) {
  const auto arguments =
      parse_arguments(argc, argv, 1, {"level", "vco-en", "release", "after", "table-hz", "window"});
  ExitSettings settings{arguments.required("vco-en"), arguments.required("release"), arguments.required("after"),
                        arguments.positive("table-hz"), arguments.positive("level")};
  settings.window = arguments.number("window", settings.window);
  const auto& path = arguments.positional[0];
  ExitFigures figures;
  try {
    figures = exit_figures(read_wrdata(path), "vdiff", "v(fref)", "v(fdiv)", "v(vctrl)", settings);
  } catch (const InputError& error) {
    throw InputError(std::string(error.what()) + " in " + path);
  }
  print_as("restart_hz", "%.6e", figures.restart_frequency);
  print_as("restart_offset_mhz", "%.4f", figures.restart_offset * 1e-6);
  print("cycles", figures.cycles);
  print("first_error_ps", figures.first_error * 1e12);
  print("final_error_ps", figures.final_error * 1e12);
  print("mean_error_ps", figures.mean_error * 1e12);
  print_as("held_vctrl_v", "%.4f", figures.held_vctrl);
  print_as("excursion_mv", "%.1f", figures.excursion * 1e3);
  print_as("final_vctrl_v", "%.4f", figures.final_vctrl);
  if (!figures.relock) {
    std::fprintf(stderr, "pllmeasure exit-figures: the last error is more than %g ps from the mean, so it never "
                 "settles\n", settings.band * 1e12);
    return unsettled_status;
  }
  print("relock_us", *figures.relock * 1e6);
  return 0;
}

int leak_rows_command(int argc, char** argv) {
  const auto arguments = parse_arguments(argc, argv, 1, {"vdd"});
  for (const auto& row : read_leak_rows(arguments.positional[0], arguments.positive("vdd")))
    std::printf("leak %s %.4e\n", printed("%.6g", row.vctrl).c_str(), row.current);
  return 0;
}

}  // namespace

int main(int argc, char** argv) {
  const std::map<std::string, int (*)(int, char**)> commands = {
      {"freq", frequency_command},
      {"phase", phase_command},
      {"edges", edges_command},
      {"ratio", ratio_command},
      {"agreement", agreement_command},
      {"overlap", overlap_command},
      {"bank", bank_command},
      {"leeson", leeson_command},
      {"flow", flow_command},
      {"pump-levels", pump_levels_command},
      {"vctrl-sweep", vctrl_sweep_command},
      {"staircase-shifts", staircase_shifts_command},
      {"reference-pwl", reference_pwl_command},
      {"cycle-windows", cycle_windows_command},
      {"staircase-fit", staircase_fit_command},
      {"drive-amplitude", drive_amplitude_command},
      {"varactor-gain", varactor_gain_command},
      {"pump-figures", pump_figures_command},
      {"zero-at", zero_at_command},
      {"control-range", control_range_command},
      {"pushing-point", pushing_point_command},
      {"run-extremes", run_extremes_command},
      {"pushing", pushing_command},
      {"stress-worst", stress_worst_command},
      {"band-model", band_model_command},
      {"lock-start", lock_start_command},
      {"lock-refine", lock_refine_command},
      {"middle-case", middle_case_command},
      {"frequency-error", frequency_error_command},
      {"worst-estimate", worst_estimate_command},
      {"case-figures", case_figures_command},
      {"cycle", cycle_command},
      {"tank-span", tank_span_command},
      {"sweep-schedule", sweep_schedule_command},
      {"kick-schedule", kick_schedule_command},
      {"triangle-pwl", triangle_pwl_command},
      {"noise-table", noise_table_command},
      {"tank-point", tank_point_command},
      {"tank-q", tank_q_command},
      {"tail-current", tail_current_command},
      {"tail-reference", tail_reference_command},
      {"tank-figures", tank_figures_command},
      {"tank-choice", tank_choice_command},
      {"next-edge", next_edge_command},
      {"loop-times", loop_times_command},
      {"window-mean", window_mean_command},
      {"rise", rise_command},
      {"output-freq", output_freq_command},
      {"tuning", tuning_command},
      {"tuning-match", tuning_match_command},
      {"vctrl-step", vctrl_step_command},
      {"curve-pwl", curve_pwl_command},
      {"nearest-amplitude", nearest_amplitude_command},
      {"count-check", count_check_command},
      {"series-difference", series_difference_command},
      {"elapsed", elapsed_command},
      {"projection", projection_command},
      {"tank-kick", tank_kick_command},
      {"power-window", power_window_command},
      {"run-time", run_time_command},
      {"elapsed-minutes", elapsed_minutes_command},
      {"bench-levels", bench_levels_command},
      {"window-points", window_points_command},
      {"end-points", end_points_command},
      {"band-search", band_search_command},
      {"lock-point", lock_point_command},
      {"lock-search", lock_search_command},
      {"oscillator-rows", oscillator_rows_command},
      {"pump-rows", pump_rows_command},
      {"detector-delay", detector_delay_command},
      {"zero-charge", zero_charge_command},
      {"divider-trace", divider_trace_command},
      {"divider-delay", divider_delay_command},
      {"release-edges", release_edges_command},
      {"release-search", release_search_command},
      {"noise-integral", noise_integral_command},
      {"noise-at", noise_at_command},
      {"edge-psd", edge_psd_command},
      {"sine-slope", sine_slope_command},
      {"divider-psd", divider_psd_command},
      {"pump-noise", pump_noise_command},
      {"bias-noise", bias_noise_command},
      {"noise-split", noise_split_command},
      {"gain-spread", gain_spread_command},
      {"amp-range", amp_range_command},
      {"cold-lock-worst", cold_lock_worst_command},
      {"seed-spread", seed_spread_command},
      {"figure-spread", figure_spread_command},
      {"restart-times", restart_times_command},
      {"standby-times", standby_times_command},
      {"restart-offsets", restart_offsets_command},
      {"leak-rows", leak_rows_command},
      {"exit-times", exit_times_command},
      {"exit-figures", exit_figures_command},
  };
  if (argc < 2 || !commands.count(argv[1])) {
    std::fputs(usage, stderr);
    return 2;
  }

  try {
    return commands.at(argv[1])(argc, argv);
  } catch (const InputError& error) {
    std::fprintf(stderr, "pllmeasure %s: %s\n", argv[1], error.what());
    return 2;
  } catch (const std::exception& error) {
    std::fprintf(stderr, "pllmeasure %s: %s\n", argv[1], error.what());
    return 1;
  }
}

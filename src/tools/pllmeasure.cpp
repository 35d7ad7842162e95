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
  const auto arguments = parse_arguments(argc, argv, 2, {"from", "to", "level", "settled"});
  const auto waveform = read_wrdata(arguments.positional[0]);
  const auto signal = waveform.signal(arguments.positional[1]);
  const double from = arguments.number("from", waveform.time().front());
  const double to = arguments.number("to", waveform.time().back());
  if (!(from < to)) throw InputError("--from must be earlier than --to");

  const auto edges = crossings(waveform.time(), signal, arguments.number("level", 0.0), Edge::rising, from, to);
  const double frequency = mean_frequency(edges);
  print("freq_hz", frequency);
  print("cycles", static_cast<int>(edges.size()) - 1);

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

#include <cmath>
#include <cstdio>
#include <exception>
#include <map>
#include <set>
#include <sstream>
#include <string>
#include <vector>

#include "crossing.hpp"
#include "input_error.hpp"
#include "isf.hpp"
#include "parse.hpp"
#include "wrdata.hpp"

namespace {

const char* const usage =
    "usage: pllnoise isf --kick-run FILE --kicks FILE --sweep FILE --ports P1,P2,.. --sweep-from S\n"
    "                    --noise TABLE --white HZ [--offset HZ] [--low HZ] [--points N] [--qmax C]\n"
    "                    [--shifts OUT] [--tank-noise TABLE]\n"
    "       pllnoise points FILE --columns A,B,.. [--count N] [--signal S] [--to S]\n"
    "The kick run and the sweep are wrdata tables whose differential tank voltage is\n"
    "the column vdiff (or --signal); the sweep also holds one column per slow port.\n"
    "With --tank-noise the tank ports' rows come from TABLE and the slow ports' from --noise.\n";

// COMMAND LINE
struct Arguments {
  std::vector<std::string> positional;
  std::map<std::string, std::string> options;

  bool has(const std::string& name) const { return options.count(name) > 0; }

  const std::string& text(const std::string& name) const {
    if (!has(name)) throw InputError("--" + name + " is required");
    return options.at(name);
  }

  double number(const std::string& name, double fallback) const {
    return has(name) ? parse_number(options.at(name), "--" + name) : fallback;
  }

  double positive(const std::string& name, double fallback) const {
    const double value = number(name, fallback);
    if (!(value > 0.0)) throw InputError("--" + name + " must be positive");
    return value;
  }
};

Arguments parse_arguments(int argc, char** argv, std::size_t positional_count, const std::set<std::string>& allowed) {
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

std::vector<std::string> split_list(const std::string& text) {
  std::vector<std::string> items;
  std::istringstream stream(text);
  for (std::string item; std::getline(stream, item, ',');) {
    if (item.empty()) throw InputError("empty name in list '" + text + "'");
    items.push_back(item);
  }
  if (items.empty()) throw InputError("empty list");
  return items;
}

void print(const std::string& name, double value) { std::printf("%s = %.6g\n", name.c_str(), value); }

// SUBCOMMANDS
int isf_command(int argc, char** argv) {
  const auto arguments = parse_arguments(
      argc, argv, 0,
      {"kick-run", "kicks", "sweep", "ports", "sweep-from", "noise", "white", "offset", "low", "points", "qmax",
       "shifts", "signal", "tank-noise"});
  const std::string signal = arguments.has("signal") ? arguments.text("signal") : "vdiff";
  NoiseSetup setup;
  setup.white = arguments.positive("white", 0.0);
  setup.offset = arguments.positive("offset", setup.offset);
  setup.low = arguments.positive("low", setup.low);
  setup.points = parse_count(arguments.has("points") ? arguments.text("points") : "16", "--points");

  // IMPULSE SENSITIVITY
  const auto kicks = read_kicks(arguments.text("kicks"));
  if (kicks.size() < 20 || kicks.size() > 50)
    throw InputError(std::to_string(kicks.size()) + " kicks; the estimate takes 20 to 50 in one run");
  const auto run = read_wrdata(arguments.text("kick-run"));
  const auto shifts = kick_shifts(run.time(), run.signal(signal), kicks);
  const Isf differential = fit_isf(shifts, "diff");
  const Isf common = fit_isf(shifts, "cm");
  if (arguments.has("shifts")) {
    const std::string path = arguments.text("shifts");
    std::FILE* file = std::fopen(path.c_str(), "w");
    if (!file) throw InputError(path + ": cannot write");
    std::fprintf(file, "# port phase_rad shift_rad charge_c sensitivity_rad_per_c fit\n");
    for (const auto& shift : shifts) {
      const double fit = (shift.port == "diff" ? differential : common).at(shift.phase);
      std::fprintf(file, "%s %.5f %.6e %.4e %.6e %.6e\n", shift.port.c_str(), shift.phase, shift.shift, shift.charge,
                   shift.sensitivity(), fit);
    }
    if (std::fclose(file) != 0) throw InputError(path + ": write failed");
  }

  // SLOW PORTS
  const auto ports = split_list(arguments.text("ports"));
  const auto sweep = read_wrdata(arguments.text("sweep"));
  const auto slopes = pushing(sweep, signal, ports, parse_number(arguments.text("sweep-from"), "--sweep-from"));

  // PHASE NOISE
  auto rows = read_noise_table(arguments.text("noise"));
  if (arguments.has("tank-noise")) rows = shared_tank_rows(read_noise_table(arguments.text("tank-noise")), rows);
  const auto noise = phase_noise(differential, common, slopes, rows, setup);

  print("pn_dbc", dbc(noise.total()));
  print("pn_white_dbc", dbc(noise.white));
  print("pn_flicker_corner_hz", noise.corner(setup.offset));
  for (const auto& source : noise.sources)
    if (source.total() > 0.0) print("pn_" + source.source + "_dbc", dbc(source.total()));
  const double qmax = arguments.positive("qmax", 1.0);
  const std::string unit = arguments.has("qmax") ? "" : "_rad_per_c";
  print("isf_diff_rms" + unit, differential.rms() * qmax);
  print("isf_diff_dc" + unit, differential.mean() * qmax);
  print("isf_cm_rms" + unit, common.rms() * qmax);
  print("isf_cm_dc" + unit, common.mean() * qmax);
  for (const auto& [port, slope] : slopes) print("push_" + port + "_mhz_v", slope * 1e-6);
  return 0;
}

// Tank voltages at evenly spaced phases of the last whole cycle, phase 0 at the
// rising zero crossing of the signal.
int points_command(int argc, char** argv) {
  const auto arguments = parse_arguments(argc, argv, 1, {"columns", "count", "signal", "to"});
  const auto waveform = read_wrdata(arguments.positional[0]);
  const auto columns = split_list(arguments.text("columns"));
  const int count = parse_count(arguments.has("count") ? arguments.text("count") : "16", "--count");
  if (count < 4) throw InputError("--count must be at least 4");
  const auto& time = waveform.time();
  const auto edges = crossings(time, waveform.signal(arguments.has("signal") ? arguments.text("signal") : "vdiff"),
                               0.0, Edge::rising, time.front(), arguments.number("to", time.back()));
  if (edges.size() < 3) throw InputError("fewer than two whole cycles");
  const double start = edges[edges.size() - 2], period = edges.back() - start;

  std::size_t sample = 0;
  for (int j = 0; j < count; ++j) {
    const double t = start + period * j / count;
    while (sample + 1 < time.size() && time[sample + 1] < t) ++sample;
    const double share = (t - time[sample]) / (time[sample + 1] - time[sample]);
    std::printf("point %d %.6f", j, 2.0 * M_PI * j / count);
    for (const auto& name : columns) {
      const auto& value = waveform.column(name);
      std::printf(" %.6f", value[sample] + share * (value[sample + 1] - value[sample]));
    }
    std::printf("\n");
  }
  print("period_s", period);
  return 0;
}

}  // namespace

int main(int argc, char** argv) {
  const std::map<std::string, int (*)(int, char**)> commands = {
      {"isf", isf_command},
      {"points", points_command},
  };
  if (argc < 2 || !commands.count(argv[1])) {
    std::fputs(usage, stderr);
    return 2;
  }

  try {
    return commands.at(argv[1])(argc, argv);
  } catch (const InputError& error) {
    std::fprintf(stderr, "pllnoise %s: %s\n", argv[1], error.what());
    return 2;
  } catch (const std::exception& error) {
    std::fprintf(stderr, "pllnoise %s: %s\n", argv[1], error.what());
    return 1;
  }
}

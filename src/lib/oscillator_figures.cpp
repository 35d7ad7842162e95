#include "oscillator_figures.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <functional>
#include <map>

#include "input_error.hpp"
#include "isf.hpp"
#include "parse.hpp"

namespace {

// pi to eight decimals, which the tank sweep's tables are computed with
constexpr double tank_pi = 3.14159265;

using Row = std::vector<std::string>;
using Take = std::function<void(const Row&, const std::string&)>;

// The same, each line holding exactly the words of the table's format
void for_each_row(const std::string& path, const std::string& format, const Take& take) {
  const std::size_t count = fields_of(format).size();
  bool any = false;
  for_each_line(path, [&](const Row& words, const std::string& where) {
    if (words.size() != count) throw InputError(where + ": expected '" + format + "'");
    take(words, where);
    any = true;
  });
  if (!any) throw InputError(path + ": no rows");
}

double interpolate(double x0, double y0, double x1, double y1, double y) {
  return x0 + (y - y0) * (x1 - x0) / (y1 - y0);
}

}  // namespace

// NUMBER TEXT
std::string six_digit_text(double value) { return printed("%.6g", value); }

double six_digits(double value) { return as_printed("%.6g", value); }

// BAND ENDS
std::vector<BandEnds> read_band_ends(const std::string& path) {
  std::vector<BandEnds> bands;
  for_each_row(path, "band f_at_vctrl_low_hz f_at_vctrl_high_hz", [&](const Row& words, const std::string& where) {
    bands.push_back({parse_count(words[0], where + " band"), parse_number(words[1], where + " f_at_vctrl_low_hz"),
                     parse_number(words[2], where + " f_at_vctrl_high_hz")});
  });
  return bands;
}

PushingPoint pushing_point(const std::vector<BandEnds>& bands, double vctrl_low, double vctrl_high, double frequency,
                           double vctrl_centre) {
  std::optional<PushingPoint> best;
  double best_distance = 0.0;
  for (const auto& band : bands) {
    if (!(band.at_low <= frequency && band.at_high >= frequency)) continue;
    const double vctrl =
        vctrl_low + (frequency - band.at_low) * (vctrl_high - vctrl_low) / (band.at_high - band.at_low);
    const double distance = std::fabs(vctrl - vctrl_centre);
    if (!best || distance < best_distance) {
      best = PushingPoint{band.band, vctrl};
      best_distance = distance;
    }
  }
  if (!best) throw InputError("no band holds " + six_digit_text(frequency * 1e-9) + " GHz");
  return *best;
}

// OSCILLATOR RUNS
std::vector<VcoRun> read_vco_runs(const std::string& path) {
  std::vector<VcoRun> runs;
  for_each_row(path, "band vctrl f_hz amp_v power_mw tail_ma", [&](const Row& words, const std::string& where) {
    runs.push_back({parse_count(words[0], where + " band"), parse_number(words[1], where + " vctrl"),
                    parse_number(words[2], where + " f_hz"), parse_number(words[3], where + " amp_v"),
                    parse_number(words[4], where + " power_mw"), parse_number(words[5], where + " tail_ma")});
  });
  return runs;
}

RunExtremes run_extremes(const std::vector<VcoRun>& runs) {
  if (runs.empty()) throw InputError("no oscillator runs");
  RunExtremes extremes{runs.front().amplitude, runs.front().amplitude, runs.front().power};
  for (const auto& run : runs) {
    extremes.amplitude_min = std::min(extremes.amplitude_min, run.amplitude);
    extremes.amplitude_max = std::max(extremes.amplitude_max, run.amplitude);
    extremes.power_max = std::max(extremes.power_max, run.power);
  }
  return extremes;
}

double pushing_mhz_per_ma(const VcoRun& base, const VcoRun& pushed) {
  if (pushed.tail - base.tail < 0.01) throw InputError("the bias step did not move the tail current");
  return (pushed.frequency - base.frequency) / (pushed.tail - base.tail) / 1e6;
}

// STRESS
std::vector<StressRow> read_stress(const std::string& path) {
  std::vector<StressRow> rows;
  for_each_row(path, "run device vgs vgd vds", [&](const Row& words, const std::string& where) {
    rows.push_back({words[0], words[1], parse_number(words[2], where + " vgs"), parse_number(words[3], where + " vgd"),
                    parse_number(words[4], where + " vds")});
  });
  return rows;
}

std::vector<StressWorst> worst_by_kind(const std::vector<StressRow>& rows) {
  if (rows.empty()) throw InputError("no stress rows");
  std::vector<StressWorst> worst = {{"vgs", rows.front().vgs, rows.front().device, rows.front().run},
                                    {"vgd", rows.front().vgd, rows.front().device, rows.front().run},
                                    {"vds", rows.front().vds, rows.front().device, rows.front().run}};
  for (const auto& row : rows) {
    const double values[] = {row.vgs, row.vgd, row.vds};
    for (int kind = 0; kind < 3; ++kind)
      if (values[kind] > worst[kind].value) worst[kind] = {worst[kind].kind, values[kind], row.device, row.run};
  }
  return worst;
}

std::string device_group(const std::string& device) {
  std::string group = device.substr(0, device.find('_'));
  while (!group.empty() && std::isdigit(static_cast<unsigned char>(group.back()))) group.pop_back();
  if (group.empty()) throw InputError("device '" + device + "' has no group name");
  return group;
}

std::vector<std::pair<std::string, double>> worst_by_group(const std::vector<StressRow>& rows) {
  if (rows.empty()) throw InputError("no stress rows");
  std::vector<std::pair<std::string, double>> worst;
  for (const auto& row : rows) {
    const std::string group = device_group(row.device);
    auto found = std::find_if(worst.begin(), worst.end(), [&](const auto& entry) { return entry.first == group; });
    if (found == worst.end()) found = worst.insert(worst.end(), {group, row.vgs});
    found->second = std::max({found->second, row.vgs, row.vgd, row.vds});
  }
  return worst;
}

// BAND MODEL
BandModel::BandModel(const EndRun& low_first, const EndRun& low_second, const EndRun& high)
    : first_band_(low_first.band), high_band_(high.band) {
  for (const auto& run : {low_first, low_second, high})
    if (!(run.frequency > 0.0)) throw InputError("band " + std::to_string(run.band) + " has no frequency");
  if (low_first.band == low_second.band) throw InputError("the two low-end runs are in the same band");
  first_ = six_digits(1 / std::pow(low_first.frequency, 2));
  const double second = six_digits(1 / std::pow(low_second.frequency, 2));
  high_ = six_digits(1 / std::pow(high.frequency, 2));
  slope_ = (second - first_) / (low_second.band - low_first.band);
}

double BandModel::frequency(int band, bool high_end) const {
  double y = first_ + slope_ * (band - first_band_);
  if (high_end) y += high_ - (first_ + slope_ * (high_band_ - first_band_));
  if (!(y > 0.0)) throw InputError("the band model gives no frequency for band " + std::to_string(band));
  return six_digits(1 / std::sqrt(y));
}

// LOCK SEARCH
namespace {

void check_search(const LockSearch& search) {
  if (!(search.f_high != search.f_low)) throw InputError("the predicted band has no frequency range");
  if (!(search.vctrl_high > search.vctrl_low)) throw InputError("the control range is empty");
}

}  // namespace

std::optional<double> lock_start(const LockSearch& search) {
  check_search(search);
  const double step = 0.5 * (search.f_high - search.f_low) / 3;
  if (!(search.target > search.f_low - step && search.target < search.f_high + step)) return std::nullopt;
  const double vctrl = search.vctrl_low + (search.target - search.f_low) / (search.f_high - search.f_low) *
                                              (search.vctrl_high - search.vctrl_low);
  return std::clamp(vctrl, search.vctrl_low, search.vctrl_high);
}

std::optional<double> lock_refine(const LockSearch& search, double vctrl, double frequency, double tolerance) {
  check_search(search);
  const double slope = (search.f_high - search.f_low) / (search.vctrl_high - search.vctrl_low);
  double next = vctrl + (search.target - frequency) / slope;
  if (next < search.vctrl_low || next > search.vctrl_high) {
    const double end = next < search.vctrl_low ? search.vctrl_low : search.vctrl_high;
    const double at_end = frequency + (end - vctrl) * slope;
    if (at_end - search.target > tolerance || search.target - at_end > tolerance) return std::nullopt;
    next = end;
  }
  return next;
}

std::vector<LockCase> read_lock_cases(const std::string& path) {
  std::vector<LockCase> cases;
  for_each_row(path, "target_hz band vctrl", [&](const Row& words, const std::string& where) {
    parse_number(words[2], where + " vctrl");
    cases.push_back({parse_number(words[0], where + " target_hz"), parse_count(words[1], where + " band"), words[2]});
  });
  return cases;
}

LockCase middle_case(const std::vector<LockCase>& cases, double target, double middle) {
  const LockCase* best = nullptr;
  double best_distance = 0.0;
  for (const auto& each : cases) {
    if (each.target != target) continue;
    const double distance = six_digits(std::fabs(std::strtod(each.vctrl.c_str(), nullptr) - middle));
    if (!best || distance < best_distance || (distance == best_distance && each.band < best->band)) {
      best = &each;
      best_distance = distance;
    }
  }
  if (!best) throw InputError("no lock point at " + six_digit_text(target) + " Hz");
  return *best;
}

// NOISE ESTIMATES
std::vector<Estimate> read_estimates(const std::string& path) {
  std::vector<Estimate> estimates;
  for_each_row(path, "target_hz band vctrl pn_dbc estimate_file tank_band",
               [&](const Row& words, const std::string& where) {
                 parse_number(words[2], where + " vctrl");
                 parse_number(words[3], where + " pn_dbc");
                 estimates.push_back({parse_number(words[0], where + " target_hz"),
                                      parse_count(words[1], where + " band"), words[2], words[3], words[4],
                                      parse_count(words[5], where + " tank_band")});
               });
  return estimates;
}

double figure_in(const std::string& path, const std::string& name) {
  std::optional<double> value;
  for_each_line(path, [&](const Row& words, const std::string& where) {
    if (words.size() < 2 || words[0] != name || words[1] != "=") return;
    if (value || words.size() != 3) throw InputError(where + ": expected one line '" + name + " = value'");
    value = parse_number(words[2], where + " " + name);
  });
  if (!value) throw InputError(path + ": no " + name);
  return *value;
}

const Estimate& worst_estimate(const std::vector<Estimate>& estimates) {
  if (estimates.empty()) throw InputError("no estimates");
  const auto noise = [](const Estimate& estimate) { return std::strtod(estimate.noise.c_str(), nullptr); };
  const Estimate* worst = &estimates.front();
  for (const auto& estimate : estimates)
    if (noise(estimate) > noise(*worst)) worst = &estimate;
  return *worst;
}

std::vector<std::string> case_figures(const std::vector<Estimate>& estimates, double centre) {
  std::vector<std::string> lines;
  bool shown[2] = {false, false};
  for (const auto& estimate : estimates) {
    const bool high = !(estimate.target < centre);
    const std::string range = high ? "high" : "low";
    lines.push_back("case_" + range + "_b" + std::to_string(estimate.band) + "_dbc = " + estimate.noise);
    if (!shown[high]) lines.push_back("case_" + range + "_tank_band = " + std::to_string(estimate.tank_band));
    shown[high] = true;
  }
  return lines;
}

// ISF DECKS
std::vector<double> sweep_times(double settle, double spacing, int ports, double hold) {
  if (ports < 1) throw InputError("no slow ports to kick");
  std::vector<double> times;
  for (int index = 0; index < ports; ++index) times.push_back(six_digits(settle + index * spacing));
  times.push_back(six_digits(settle + ports * spacing + hold));
  return times;
}

KickTimes kick_times(double start, double period, double spacing, int differential, int common) {
  if (!(period > 0.0)) throw InputError("the period must be positive");
  if (differential < 1 || common < 1) throw InputError("each kind of kick needs at least one kick");
  KickTimes times;
  double at = start;
  for (int k = 0; k < differential; ++k) {
    times.differential.push_back(at);
    at = six_digits(at + (spacing + 1.0 / differential) * period);
  }
  for (int k = 0; k < common; ++k) {
    times.common.push_back(at);
    at = six_digits(at + (spacing + 1.0 / common) * period);
  }
  times.stop = six_digits(at + period);
  return times;
}

std::vector<Pulse> read_pulses(const std::string& path) {
  std::vector<Pulse> pulses;
  for_each_row(path, "time_s charge_c", [&](const Row& words, const std::string& where) {
    pulses.push_back({parse_number(words[0], where + " time_s"), parse_number(words[1], where + " charge_c")});
  });
  return pulses;
}

std::string triangle_pwl(const std::vector<Pulse>& pulses, double width) {
  if (!(width > 0.0)) throw InputError("the pulse width must be positive");
  std::string text = "0 0";
  for (const auto& pulse : pulses)
    text += " " + six_digit_text(pulse.time - width / 2) + " 0 " + six_digit_text(pulse.time) + " " +
            six_digit_text(2 * pulse.charge / width) + " " + six_digit_text(pulse.time + width / 2) + " 0";
  return text;
}

// NOISE TABLE
namespace {

// The words between the parentheses of "name = ( a b ... )"
std::vector<std::string> vector_values(const std::string& text, const std::string& where) {
  const auto open = text.find('(');
  const auto close = text.rfind(')');
  if (open == std::string::npos || close == std::string::npos || close < open ||
      text.find_first_not_of(" \t\r", close + 1) != std::string::npos)
    throw InputError(where + ": expected '( values )'");
  return fields_of(text.substr(open + 1, close - open - 1));
}

struct NoiseBlock {
  std::string point;
  std::string port;
  std::vector<std::string> frequencies;
  std::vector<std::string> names;                          // in the order printed
  std::map<std::string, std::vector<double>> values;       // V/sqrt(Hz), the last print of a name

  void flush(const std::string& path, std::vector<NoiseDensity>& densities) const {
    if (frequencies.empty())
      throw InputError(path + ": no frequencies for point " + point + ", port " + port);
    for (const auto& name : names) {
      bool part = false;
      for (auto cut = name.find('_'); cut != std::string::npos && !part; cut = name.find('_', cut + 1))
        part = values.count(name.substr(0, cut)) > 0;
      if (part) continue;
      const auto& vector = values.at(name);
      if (vector.size() != frequencies.size()) throw InputError(path + ": a short vector for " + name);

      std::string device = name;
      if (device.rfind("n.", 0) == 0) {
        device = device.substr(2);
        const auto dot = device.rfind('.');
        if (dot != std::string::npos) device.erase(dot);
      } else if (device.size() >= 2 && std::islower(static_cast<unsigned char>(device[0])) && device[1] == '.') {
        device = device.substr(2);
      }
      for (std::size_t k = 0; k < frequencies.size(); ++k)
        densities.push_back({port, device, point, frequencies[k], vector[k] * vector[k]});
    }
  }
};

}  // namespace

std::vector<NoiseDensity> read_noise_densities(const std::string& path) {
  std::ifstream file(path);
  if (!file) throw InputError(path + ": cannot open");
  std::vector<NoiseDensity> densities;
  std::optional<NoiseBlock> block;
  std::string line;
  for (int number = 1; std::getline(file, line); ++number) {
    const std::string where = path + ":" + std::to_string(number);
    if (line.rfind("block", 0) == 0) {
      const auto words = fields_of(line);
      if (words.size() != 3 || words[0] != "block") throw InputError(where + ": expected 'block POINT PORT'");
      if (block) block->flush(path, densities);
      block = NoiseBlock{words[1], words[2], {}, {}, {}};
    } else if (line.rfind("frequency = (", 0) == 0) {
      if (block) block->frequencies = vector_values(line, where);
    } else if (line.rfind("onoise_", 0) == 0 && line.find(" = (") != std::string::npos && block) {
      const auto equals = line.find(" = ");
      const std::string name = line.substr(7, equals - 7);
      if (name == "spectrum") continue;
      std::vector<double> vector;
      for (const auto& word : vector_values(line.substr(equals + 3), where))
        vector.push_back(parse_number(word, where + " " + name));
      if (!block->values.count(name)) block->names.push_back(name);
      block->values[name] = vector;
    }
  }
  if (block) block->flush(path, densities);
  if (densities.empty()) throw InputError(path + ": no noise figures");
  return densities;
}

std::string noise_source(const std::string& port, const std::string& device) {
  if (device.rfind("xosc.", 0) != 0) throw InputError("noise source " + device + " is outside xosc");
  const std::string name = device.substr(5);
  const bool gate = port.size() > 1 && port[0] == 'g' && std::all_of(port.begin() + 1, port.end(), [](char c) {
                      return std::isdigit(static_cast<unsigned char>(c));
                    });
  const std::string kind = is_tank_port(port) ? "tank" : gate ? "gate" : port;

  // NAMING
  // Instance prefixes, first match wins, and the source at each kind of port
  struct Rule {
    std::vector<std::string> prefixes;
    std::vector<std::pair<std::string, std::string>> sources;
  };
  static const std::vector<Rule> rules = {
      {{"xvco.xpair"}, {{"tank", "pair"}}},
      {{"xvco.xtail"}, {{"tank", "tail"}}},
      {{"xvco.xdiode", "xvco.xpass", "xvco.xoff", "xvco.xinv"}, {{"tailgate", "tail_mirror"}}},
      {{"xvco.xfilt", "xvco.xcfilt", "xvco.xbypass", "xvco.xdly", "xvco.xrdelay", "xvco.xcdelay"},
       {{"tailgate", "tail_filter"}}},
      {{"xbias.xmid"}, {{"bankbias", "bank_bias"}}},
      {{"xbias."}, {{"tailgate", "bias"}}},
      {{"xvarbias."}, {{"gate", "varbias"}}},
      {{"xvco.xrb"}, {{"gate", "varactor_gate"}}},
      {{"xvco.xvar", "xvco.xcc"}, {{"tank", "varactor"}}},
      {{"xbank."}, {{"tank", "bank"}, {"bankbias", "bank_bias"}}},
      {{"xcoil."}, {{"tank", "coil"}}},
      {{"xdiv1.", "xbuf.", "xload."}, {{"tank", "loads"}}},
      {{"xunused"}, {}},
      {{""}, {{"tank", "other"}}},
  };
  for (const auto& rule : rules) {
    if (std::none_of(rule.prefixes.begin(), rule.prefixes.end(),
                     [&](const std::string& prefix) { return name.rfind(prefix, 0) == 0; }))
      continue;
    for (const auto& [owner, source] : rule.sources)
      if (owner == kind) return source;
    return "-";
  }
  return "-";
}

// TANK
Resonance tank_resonance(const std::vector<double>& frequency, const std::vector<double>& impedance) {
  const std::size_t n = frequency.size();
  if (n < 3 || impedance.size() != n) throw InputError("the impedance table needs at least 3 points");
  const std::size_t peak = std::max_element(impedance.begin(), impedance.end()) - impedance.begin();
  const double half = impedance[peak] / std::sqrt(2);

  // HALF-POWER POINTS
  std::size_t below = peak;
  while (below > 0 && impedance[below] > half) --below;
  std::size_t above = peak;
  while (above < n - 1 && impedance[above] > half) ++above;
  if (impedance[below] > half || impedance[above] > half)
    throw InputError("the impedance does not fall to half power on both sides of its peak within the table");
  const double low = interpolate(frequency[below], impedance[below], frequency[below + 1], impedance[below + 1], half);
  const double high = interpolate(frequency[above - 1], impedance[above - 1], frequency[above], impedance[above], half);
  return {impedance[peak], frequency[peak] / (high - low)};
}

Resonance tank_resonance(const std::string& path) {
  bool header = true;
  std::vector<double> frequency, impedance;
  for_each_row(path, "frequency zmag", [&](const Row& words, const std::string& where) {
    if (header && words != Row{"frequency", "zmag"}) throw InputError(where + ": expected the header 'frequency zmag'");
    if (!header) {
      frequency.push_back(parse_number(words[0], where + " frequency"));
      impedance.push_back(parse_number(words[1], where + " zmag"));
    }
    header = false;
  });
  return tank_resonance(frequency, impedance);
}

TankPoint tank_point(double capacitance_pf, double cells_ff, double f0) {
  if (!(capacitance_pf > 0.0 && f0 > 0.0)) throw InputError("the capacitance and f0 must be positive");
  TankPoint point;
  point.padding = six_digits(capacitance_pf * 1000 - cells_ff);
  point.side = six_digits(std::sqrt(point.padding / 1.5));
  point.coil = six_digits(1 / (std::pow(2 * tank_pi * f0, 2) * capacitance_pf * 1e-12));
  return point;
}

double tail_start(double amplitude_target, double rp) {
  if (!(rp > 0.0 && amplitude_target > 0.0)) throw InputError("the amplitude and rp must be positive");
  return six_digits(amplitude_target * tank_pi / (4 * rp) * 1.5);
}

double tail_correction(double itail, double amplitude_target, double amplitude) {
  if (!(amplitude > 0.0)) throw InputError("the run has no amplitude");
  const double ratio = amplitude_target / amplitude;
  return six_digits(itail * (ratio > 2 ? 2 : ratio < 0.5 ? 0.5 : ratio));
}

double tail_reference(double itail, double tail_m, double diode_m) {
  if (!(tail_m > 0.0 && diode_m > 0.0)) throw InputError("the mirror's multipliers must be positive");
  const double ratio = std::strtod(plain_number(tail_m / diode_m).c_str(), nullptr);
  return itail / ratio;
}

double tuning_range_pct(double f_low, double f_high) {
  if (!(f_low > 0.0 && f_high > 0.0)) throw InputError("the band ends must be positive");
  return six_digits(200 * (f_high - f_low) / (f_high + f_low));
}

std::optional<TankChoice> choose_tank(const std::string& path, double f_low, double f_high, double pn_limit) {
  Row names;
  std::map<std::string, std::size_t> column;
  std::optional<TankChoice> best;
  double best_fom = 0.0;
  for_each_line(path, [&](const Row& words, const std::string& where) {
    // HEADER
    if (names.empty()) {
      names = words;
      for (const char* name : {"c_pf", "l_nh", "i_ma", "flo_ghz", "fhi_ghz", "pn_dbc", "fom_t"}) {
        const auto found = std::find(names.begin(), names.end(), name);
        if (found == names.end()) throw InputError(where + ": no column " + name);
        column[name] = found - names.begin();
      }
      return;
    }

    // POINTS
    if (words.size() != names.size())
      throw InputError(where + ": expected " + std::to_string(names.size()) + " columns");
    const auto number = [&](const std::string& name) {
      return parse_number(words[column.at(name)], where + " " + name);
    };
    const double fom = number("fom_t");
    if (number("flo_ghz") <= f_low && number("fhi_ghz") >= f_high && number("pn_dbc") <= pn_limit &&
        (!best || fom > best_fom)) {
      best = TankChoice{words[column.at("c_pf")], words[column.at("l_nh")], words[column.at("i_ma")]};
      best_fom = fom;
    }
  });
  if (names.empty()) throw InputError(path + ": empty table");
  return best;
}

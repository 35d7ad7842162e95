#include "block_figures.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <limits>

#include "crossing.hpp"
#include "input_error.hpp"
#include "parse.hpp"

namespace {

double decibels(double ratio) { return 10.0 * std::log(ratio) / std::log(10.0); }

double from_decibels(double level) { return std::pow(10.0, level / 10.0); }

std::vector<OscillatorRun> band_runs(const std::vector<OscillatorRun>& runs, int band) {
  std::vector<OscillatorRun> result;
  for (const auto& run : runs)
    if (run.band == band) result.push_back(run);
  sort_runs(result);
  return result;
}

// Index of the step between a band's runs that holds vctrl. The end steps
// reach on beyond the first and last run.
std::size_t step_holding(const std::vector<OscillatorRun>& runs, int band, double vctrl) {
  if (runs.size() < 2) throw InputError("band " + std::to_string(band) + " has fewer than two oscillator runs");
  std::size_t i = 0;
  while (i + 2 < runs.size() && vctrl > runs[i + 1].vctrl) ++i;
  return i;
}

OscillatorRun run_of(const std::vector<std::string>& words, std::size_t first, const std::string& where) {
  OscillatorRun run;
  run.band = parse_count(words[first], where + " band");
  run.vctrl_text = words[first + 1];
  run.vctrl = parse_number(words[first + 1], where + " vctrl");
  run.frequency = parse_number(words[first + 2], where + " frequency");
  run.amplitude = std::numeric_limits<double>::quiet_NaN();
  run.output_amplitude = std::numeric_limits<double>::quiet_NaN();
  return run;
}

void check_unique(const std::vector<OscillatorRun>& runs, const std::string& path) {
  for (std::size_t i = 0; i < runs.size(); ++i)
    for (std::size_t j = 0; j < i; ++j)
      if (runs[i].band == runs[j].band && runs[i].vctrl == runs[j].vctrl)
        throw InputError(path + ": band " + std::to_string(runs[i].band) + " at " + runs[i].vctrl_text +
                         " V appears twice");
}

}  // namespace

// PRINTED FIGURES
bool Figures::has(const std::string& name) const {
  return std::any_of(entries.begin(), entries.end(), [&](const auto& entry) { return entry.first == name; });
}

const std::string& Figures::text(const std::string& name) const {
  const std::string* found = nullptr;
  for (const auto& entry : entries) {
    if (entry.first != name) continue;
    if (found) throw InputError(path + ": " + name + " is given twice");
    found = &entry.second;
  }
  if (!found) throw InputError(path + ": no figure " + name);
  return *found;
}

double Figures::number(const std::string& name) const { return parse_number(text(name), path + " " + name); }

Figures read_figures(const std::string& path) {
  Figures figures{path, {}};
  for_each_line(path, [&](const std::vector<std::string>& words, const std::string&) {
    if (words.size() >= 3 && words[1] == "=") figures.entries.emplace_back(words[0], words[2]);
  });
  return figures;
}

// SUPPLY LEVELS
BenchLevels bench_levels(double vdd) {
  if (!(vdd > 0.3)) throw InputError("vdd must be above 0.3 V, the bottom of the control range");
  BenchLevels levels;
  levels.bit_low = 0.0;
  levels.bit_high = vdd;
  levels.half = vdd / 2;
  levels.low = 0.3 * vdd;
  levels.high = 0.7 * vdd;
  levels.rise_low = 0.1 * vdd;
  levels.rise_high = 0.9 * vdd;
  levels.swing = 0.4 * vdd;
  levels.vctrl_high = vdd - 0.3;
  return levels;
}

std::vector<double> pump_points(double vmid, double vctrl_high, double vdd) {
  if (!(0.3 < vmid && vmid < vctrl_high)) throw InputError("vmid must lie between 0.3 V and the top of the range");
  if (!(vctrl_high < vdd - 0.2)) throw InputError("the top of the range must lie more than 0.2 V below vdd");
  return {0.0, 0.1, 0.2, 0.3, 0.3 + (vmid - 0.3) / 2, vmid, vmid + (vctrl_high - vmid) / 2, vctrl_high,
          vdd - 0.2, vdd - 0.1, vdd};
}

std::vector<double> reach_points(double vctrl_high, double vdd) {
  if (!(0.3 < vctrl_high && vctrl_high < vdd)) throw InputError("the top of the range must lie between 0.3 V and vdd");
  const double step = 0.1;
  const double near = 1e-9;
  std::vector<double> points;
  for (int k = 0; k * step < 0.3 - near; ++k) points.push_back(k * step);
  for (int k = 1; vctrl_high + k * step < vdd - near; ++k) points.push_back(vctrl_high + k * step);
  points.push_back(vdd);
  return points;
}

// OSCILLATOR TABLE
std::vector<OscillatorRun> read_oscillator_table(const std::string& path) {
  std::vector<OscillatorRun> runs;
  for_each_line(path, [&](const std::vector<std::string>& words, const std::string& where) {
    if (words.size() != 5) throw InputError(where + ": expected 'band vctrl freq_hz amp_v out_amp_v'");
    auto run = run_of(words, 0, where);
    run.amplitude = parse_number(words[3], where + " amp_v");
    run.output_amplitude = parse_number(words[4], where + " out_amp_v");
    runs.push_back(run);
  });
  check_unique(runs, path);
  return runs;
}

std::vector<OscillatorRun> read_oscillator_parameters(const std::string& path) {
  std::vector<OscillatorRun> runs;
  for_each_line(path, [&](const std::vector<std::string>& words, const std::string& where) {
    if (words[0] != "osc") return;
    if (words.size() != 4) throw InputError(where + ": expected 'osc band vctrl freq_hz'");
    runs.push_back(run_of(words, 1, where));
  });
  check_unique(runs, path);
  return runs;
}

void sort_runs(std::vector<OscillatorRun>& runs) {
  std::stable_sort(runs.begin(), runs.end(), [](const OscillatorRun& a, const OscillatorRun& b) {
    return a.band != b.band ? a.band < b.band : a.vctrl < b.vctrl;
  });
}

std::vector<GridPoint> fine_points(std::vector<OscillatorRun> runs, double low, double high, double vctrl_high,
                                   int only_band, const FineGrid& grid) {
  sort_runs(runs);
  std::vector<GridPoint> points;
  for (std::size_t start = 0; start < runs.size();) {
    const int band = runs[start].band;
    std::size_t end = start;
    while (end < runs.size() && runs[end].band == band) ++end;
    const std::vector<OscillatorRun> own(runs.begin() + start, runs.begin() + end);
    start = end;
    if (only_band >= 0 && band != only_band) continue;
    if (own.size() < 2) throw InputError("band " + std::to_string(band) + " has fewer than two oscillator runs");

    for (double x = grid.first; x < vctrl_high - grid.clearance; x += grid.step) {
      if (x < own.front().vctrl || x > own.back().vctrl) continue;
      const std::size_t i = step_holding(own, band, x);
      const auto& a = own[i];
      const auto& b = own[i + 1];
      const double frequency = a.frequency + (b.frequency - a.frequency) * (x - a.vctrl) / (b.vctrl - a.vctrl);
      const bool near_run = std::any_of(own.begin(), own.end(),
                                        [&](const OscillatorRun& run) { return std::fabs(x - run.vctrl) < grid.spacing; });
      if (frequency > low - grid.margin && frequency < high + grid.margin && !near_run) points.push_back({band, x});
    }
  }
  return points;
}

// END ROWS
std::vector<GridPoint> end_points(std::vector<OscillatorRun> runs, const EndRows& ends) {
  if (!(ends.bottom < ends.vmid && ends.vmid < ends.top)) throw InputError("vmid must lie between the ends");
  const auto at = [](double a, double b) { return std::fabs(a - b) < 1e-9; };
  sort_runs(runs);
  std::vector<GridPoint> points;
  for (int band = 0; band < 16; ++band) {
    const auto own = band_runs(runs, band);
    const auto middle = std::find_if(own.begin(), own.end(), [&](const OscillatorRun& run) { return at(run.vctrl, ends.vmid); });
    if (middle == own.end()) throw InputError("band " + std::to_string(band) + " has no run at vmid");
    const bool has_bottom = at(own.front().vctrl, ends.bottom);
    const bool has_top = at(own.back().vctrl, ends.top);
    const double f_mid = middle->frequency;

    const bool above = middle + 1 != own.end();
    const bool need_bottom = f_mid >= ends.low - ends.margin || (above && (middle + 1)->frequency >= ends.low);
    if (need_bottom && !has_bottom) points.push_back({band, ends.bottom});

    const bool below = middle != own.begin();
    const bool need_top = f_mid <= ends.high + ends.margin || (below && (middle - 1)->frequency <= ends.high);
    if (need_top && !has_top) points.push_back({band, ends.top});
  }
  return points;
}

// BAND SEARCH
SearchStep band_search(const std::vector<OscillatorRun>& runs, double vmid, double target) {
  const auto at_vmid = [&](int band) -> const OscillatorRun* {
    for (const auto& run : runs)
      if (run.band == band && run.vctrl == vmid) return &run;
    return nullptr;
  };

  int band = 0;
  for (int bit = 8; bit >= 1; bit /= 2) {
    const int trial = band | bit;
    const auto* run = at_vmid(trial);
    if (!run) return {trial, true};
    if (run->frequency >= target) band = trial;
  }

  const auto* chosen = at_vmid(band);
  if (!chosen) return {band, true};
  const int other = chosen->frequency >= target ? band + 1 : band - 1;
  if (other < 0 || other > 15) return {band, false};
  const auto* neighbour = at_vmid(other);
  if (!neighbour) return {other, true};
  const bool nearer = std::fabs(chosen->frequency - target) <= std::fabs(neighbour->frequency - target);
  return {nearer ? band : other, false};
}

// LOCK POINT
int nearest_band(const std::vector<OscillatorRun>& runs, double vmid, double target) {
  const OscillatorRun* best = nullptr;
  for (const auto& run : runs) {
    if (run.vctrl != vmid) continue;
    if (!best || std::fabs(run.frequency - target) < std::fabs(best->frequency - target)) best = &run;
  }
  if (!best) throw InputError("no oscillator run at vmid");
  return best->band;
}

double lock_vctrl(const std::vector<OscillatorRun>& runs, int band, double target) {
  const auto own = band_runs(runs, band);
  if (own.empty()) throw InputError("band " + std::to_string(band) + " has no oscillator run");
  for (std::size_t i = 0; i + 1 < own.size(); ++i) {
    const auto& a = own[i];
    const auto& b = own[i + 1];
    if ((a.frequency - target) * (b.frequency - target) > 0) continue;
    if (a.frequency == b.frequency) throw InputError("band " + std::to_string(band) + " is flat at the target");
    return a.vctrl + (target - a.frequency) * (b.vctrl - a.vctrl) / (b.frequency - a.frequency);
  }
  return own.front().vctrl;
}

double local_gain(const std::vector<OscillatorRun>& runs, int band, double vctrl) {
  const auto own = band_runs(runs, band);
  const std::size_t i = step_holding(own, band, vctrl);
  return (own[i + 1].frequency - own[i].frequency) / (own[i + 1].vctrl - own[i].vctrl);
}

LockStep lock_search(const std::vector<OscillatorRun>& runs, int band, double target, double vctrl_high,
                     const FineGrid& grid) {
  const auto own = band_runs(runs, band);
  if (own.empty()) throw InputError("band " + std::to_string(band) + " has no oscillator run");
  for (std::size_t i = 0; i + 1 < own.size(); ++i)
    if ((own[i].frequency - target) * (own[i + 1].frequency - target) <= 0)
      return {false, lock_vctrl(runs, band, target)};

  std::vector<double> points{0.3, vctrl_high};
  for (int k = 0; grid.first + k * grid.step < vctrl_high - grid.clearance; ++k)
    points.push_back(grid.first + k * grid.step);
  const bool upward = own.back().frequency < target;
  const double edge = upward ? own.back().vctrl : own.front().vctrl;
  double best = std::nan("");
  for (const double x : points) {
    const double beyond = upward ? x - edge : edge - x;
    if (beyond < grid.spacing) continue;
    if (std::isnan(best) || beyond < (upward ? best - edge : edge - best)) best = x;
  }
  if (std::isnan(best))
    throw InputError("band " + std::to_string(band) + " stays " + (upward ? "below" : "above") +
                     " the target over the control range");
  return {true, best};
}

// DETECTOR
double zero_charge_offset(double offset, double charge, double pump) {
  if (!(pump > 0.0)) throw InputError("the pump current must be positive");
  return offset - charge / pump;
}

double second_run_delay(double delay, double offset, double zero, double step) {
  const double target = offset > zero ? zero - step : zero + step;
  return delay + offset - target;
}

std::vector<std::pair<std::string, double>> zero_charge_figures(const Figures& first, const Figures& second,
                                                                double min_separation) {
  const double a = first.number("offset_s");
  const double b = second.number("offset_s");
  const double p = first.number("charge_c");
  const double q = second.number("charge_c");
  if (!((b - a) * (q - p) > 0 && (b - a) * (b - a) > min_separation * min_separation))
    throw InputError("pump charge does not follow the feedback edge (" + first.text("offset_s") + " s: " +
                     first.text("charge_c") + " C, " + second.text("offset_s") + " s: " + second.text("charge_c") +
                     " C)");

  std::vector<std::pair<std::string, double>> result;
  for (const auto& [name, text] : first.entries) {
    if (name == "charge_c" || !second.has(name)) continue;
    const double x = first.number(name);
    const double y = second.number(name);
    result.emplace_back(name, x + (y - x) * p / (p - q));
  }
  return result;
}

// DIVIDER
DividerTiming trace_divider(const Waveform& waveform, double release, double half) {
  struct Stage {
    const char* signal;
    double level;
    Edge edge;
  };
  const Stage stages[] = {
      {"v(div16)", half, Edge::rising}, {"v(div8)", half, Edge::rising}, {"v(div4)", half, Edge::rising},
      {"div2", 0.0, Edge::rising},      {"div1", 0.0, Edge::falling},    {"tank", 0.0, Edge::falling},
  };

  const auto fdiv = crossings(waveform.time(), waveform.column("v(fdiv)"), half, Edge::rising);
  const auto after = std::find_if(fdiv.begin(), fdiv.end(), [&](double t) { return t > release; });
  if (after == fdiv.end()) throw InputError("no fdiv edge after release");
  const double fdiv_edge = *after;

  double edge = fdiv_edge;
  for (const auto& stage : stages) {
    const auto times = crossings(waveform.time(), waveform.column(stage.signal), stage.level, stage.edge);
    const auto before = std::find_if(times.rbegin(), times.rend(), [&](double t) { return t < edge; });
    if (before == times.rend())
      throw InputError(std::string("no ") + stage.signal + " edge before " + printed("%.6g", edge) + " s");
    edge = *before;
  }
  return {fdiv_edge - edge, fdiv_edge - release};
}

// NOISE
std::vector<SpectrumPoint> read_noise_spectrum(const std::string& path) {
  std::vector<SpectrumPoint> spectrum;
  for_each_line(path, [&](const std::vector<std::string>& words, const std::string& where) {
    if (words.size() != 2) throw InputError(where + ": expected 'frequency density'");
    const double frequency = parse_number(words[0], where + " frequency");
    const double density = parse_number(words[1], where + " density");
    if (frequency > 0.0) spectrum.push_back({frequency, density * density});
  });
  return spectrum;
}

double integrated_noise(const std::vector<SpectrumPoint>& spectrum, double from, double to) {
  const SpectrumPoint* last = nullptr;
  double total = 0.0;
  for (const auto& point : spectrum) {
    if (point.frequency > to || point.frequency < from) continue;
    if (last) total += 0.5 * (point.density + last->density) * (point.frequency - last->frequency);
    last = &point;
  }
  if (!last) throw InputError("no noise point between " + printed("%g", from) + " and " + printed("%g", to) + " Hz");
  return total;
}

double spot_noise(const std::vector<SpectrumPoint>& spectrum, double frequency) {
  for (std::size_t i = 1; i < spectrum.size(); ++i) {
    const auto& below = spectrum[i - 1];
    const auto& above = spectrum[i];
    if (above.frequency < frequency) continue;
    const double r =
        (std::log(frequency) - std::log(below.frequency)) / (std::log(above.frequency) - std::log(below.frequency));
    return std::exp(std::log(below.density) + r * (std::log(above.density) - std::log(below.density)));
  }
  throw InputError("the spectrum does not reach " + printed("%g", frequency) + " Hz");
}

double edge_psd(double variance, double slope, double rate) {
  if (slope == 0.0) throw InputError("the edge slope is zero");
  return 2 * variance / (slope * slope) / rate;
}

double sine_slope(double frequency, double amplitude) {
  // pi to nine digits, which the parameter files are computed with
  const double pi = 3.14159265;
  return 2 * pi * frequency * amplitude;
}

DividerNoise divider_noise(double c2s_variance, double c2s_slope, double tspc_variance, double tspc_slope,
                           int tspc_stages, double rate) {
  if (c2s_slope == 0.0 || tspc_slope == 0.0) throw InputError("an edge slope is zero");
  DividerNoise noise;
  noise.variance =
      c2s_variance / (c2s_slope * c2s_slope) + tspc_stages * tspc_variance / (tspc_slope * tspc_slope);
  noise.psd = 2 * as_printed("%.6g", noise.variance) / rate;
  return noise;
}

PumpNoise pump_noise(double white, double low, double low_frequency, double both_on, double rate) {
  if (!(white > 0.0)) throw InputError("the pump's white noise must be positive");
  PumpNoise noise;
  noise.white = white * both_on * rate;
  noise.flicker_ratio = low / white;
  const double ratio = as_printed("%.6g", noise.flicker_ratio);
  noise.flicker_corner = (ratio > 1 ? ratio - 1 : 0) * low_frequency;
  return noise;
}

// OSCILLATOR NOISE
double bias_noise_dbc(const Figures& isf) {
  double sum = 0.0;
  int count = 0;
  for (const auto& [name, text] : isf.entries) {
    if (name != "pn_bias_dbc" && name != "pn_varbias_dbc" && name != "pn_varactor_gate_dbc") continue;
    sum += from_decibels(parse_number(text, isf.path + " " + name));
    ++count;
  }
  if (count == 0) throw InputError("no bias sources in " + isf.path);
  return decibels(sum);
}

NoiseSplit split_oscillator_noise(double white_dbc, double bias_dbc, double gain, double offset) {
  const double rest = from_decibels(white_dbc) - from_decibels(bias_dbc);
  if (!(rest > 0)) throw InputError("the bias sources exceed the oscillator's whole 1/f^2 noise");
  if (gain == 0.0) throw InputError("the local gain is zero");
  NoiseSplit split;
  split.white_dbc = decibels(rest);
  split.bias_v2hz = 2 * from_decibels(bias_dbc) * (offset * offset) / (gain * gain);
  return split;
}

// LOCK WINDOW
GainSpread local_gain_spread(std::vector<OscillatorRun> runs, double low, double high) {
  sort_runs(runs);

  // STEP GAINS
  std::vector<int> bands;
  std::vector<std::vector<double>> gains;  // MHz/V, by entry of bands
  for (std::size_t i = 1; i < runs.size(); ++i) {
    const auto& a = runs[i - 1];
    const auto& b = runs[i];
    if (a.band != b.band || a.frequency > high || b.frequency < low) continue;
    if (bands.empty() || bands.back() != b.band) {
      bands.push_back(b.band);
      gains.emplace_back();
    }
    gains.back().push_back((b.frequency - a.frequency) / (b.vctrl - a.vctrl) / 1e6);
  }
  if (bands.empty()) throw InputError("no oscillator step reaches into the lock window");

  // WORST DEVIATION
  GainSpread spread{0.0, bands.front()};
  for (std::size_t k = 0; k < bands.size(); ++k) {
    double sum = 0.0;
    for (const double gain : gains[k]) sum += gain;
    const double mean = sum / gains[k].size();
    for (const double gain : gains[k]) {
      const double deviation = std::fabs(gain - mean) / mean;
      if (deviation > spread.fraction) spread = {deviation, bands[k]};
    }
  }
  return spread;
}

std::vector<OscillatorRun> control_range_runs(const std::vector<OscillatorRun>& runs, double vctrl_low,
                                              double vctrl_high) {
  if (!(vctrl_low < vctrl_high)) throw InputError("the control range is empty");
  const double near = 1e-9;
  std::vector<OscillatorRun> inside;
  for (const auto& run : runs)
    if (run.vctrl > vctrl_low - near && run.vctrl < vctrl_high + near) inside.push_back(run);
  return inside;
}

AmplitudeRange lock_amplitude_range(const std::vector<OscillatorRun>& runs, double low, double high) {
  const OscillatorRun* first = nullptr;
  AmplitudeRange range{0.0, 0.0};
  for (const auto& run : runs) {
    if (run.frequency < low || run.frequency > high) continue;
    if (!first) {
      first = &run;
      range = {run.amplitude, run.amplitude};
    }
    range.low = std::min(range.low, run.amplitude);
    range.high = std::max(range.high, run.amplitude);
  }
  if (!first) throw InputError("no oscillator run lies in the lock window");
  return range;
}

// COLD LOCK
std::size_t slowest_lock(const std::vector<double>& lock_times) {
  if (lock_times.empty()) throw InputError("no cold lock run");
  std::size_t slowest = 0;
  for (std::size_t i = 1; i < lock_times.size(); ++i)
    if (lock_times[i] > lock_times[slowest]) slowest = i;
  return slowest;
}

// PARAMETER FILE ROWS
std::vector<PumpRow> read_pump_rows(const std::string& path, double leakage_floor) {
  std::vector<std::vector<std::string>> up, down;
  for_each_line(path, [&](const std::vector<std::string>& words, const std::string&) {
    if (words.size() < 3) return;
    if (words[0] == "pump_up") up.push_back(words);
    if (words[0] == "pump_down") down.push_back(words);
  });

  std::vector<PumpRow> rows;
  for (std::size_t i = 0; i < std::min(up.size(), down.size()); ++i) {
    const std::string where = path + " pump row " + std::to_string(i + 1);
    if (parse_number(up[i][1], where + " vctrl") != parse_number(down[i][1], where + " vctrl")) continue;
    PumpRow row{up[i][1], parse_number(up[i][2], where + " up"), parse_number(down[i][2], where + " down")};
    for (double* current : {&row.up, &row.down}) {
      if (*current < -leakage_floor)
        throw InputError(where + ": a pump current of " + printed("%.3g", *current) + " A flows the wrong way");
      *current = std::max(*current, 0.0);
    }
    rows.push_back(row);
  }
  if (rows.empty()) throw InputError(path + ": no pump currents");
  return rows;
}

// RUN TIME
double cpu_seconds(const std::string& times_path) {
  double total = 0.0;
  for_each_line(times_path, [&](const std::vector<std::string>& words, const std::string& where) {
    for (const auto& field : words) {
      const auto m = field.find('m');
      if (m == std::string::npos || field.size() < m + 3 || field.back() != 's')
        throw InputError(where + ": '" + field + "' is not a time such as 0m1.250s");
      const double minutes = parse_number(field.substr(0, m), where + " minutes");
      const double seconds = parse_number(field.substr(m + 1, field.size() - m - 2), where + " seconds");
      total += minutes * 60 + seconds;
    }
  });
  return total;
}

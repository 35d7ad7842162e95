#include "pump_figures.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <sstream>

#include "input_error.hpp"
#include "parse.hpp"

namespace {

struct Line {
  double intercept;
  double slope;

  double at(double x) const { return intercept + slope * x; }
};

Line least_squares(const std::vector<double>& x, const std::vector<double>& y) {
  const double n = x.size();
  double mean_x = 0.0, mean_y = 0.0;
  for (std::size_t i = 0; i < x.size(); ++i) {
    mean_x += x[i] / n;
    mean_y += y[i] / n;
  }
  double sxx = 0.0, sxy = 0.0;
  for (std::size_t i = 0; i < x.size(); ++i) {
    sxx += (x[i] - mean_x) * (x[i] - mean_x);
    sxy += (x[i] - mean_x) * (y[i] - mean_y);
  }
  if (sxx == 0.0) throw InputError("every cycle has the same offset, so there is no line to fit");
  const double slope = sxy / sxx;
  return {mean_y - slope * mean_x, slope};
}

// The lines of a file whose first word is the given key, split into words
std::vector<std::vector<std::string>> keyed_lines(const std::string& path, const std::string& key,
                                                  std::size_t words_per_line, bool others_allowed) {
  std::vector<std::vector<std::string>> lines;
  for_each_line(path, [&](const std::vector<std::string>& words, const std::string& where) {
    const bool keyed = key.empty() || words[0] == key;
    if (!keyed && others_allowed) return;
    if (!keyed || words.size() != words_per_line)
      throw InputError(where + ": expected " + std::to_string(words_per_line) + " words" +
                       (key.empty() ? "" : " starting with '" + key + "'"));
    lines.push_back(words);
  });
  return lines;
}

}  // namespace

// LEVELS AND DECK TIMES
PumpLevels pump_levels(double vdd, double margin) {
  if (!(margin > 0.0) || !(vdd > 2 * margin)) throw InputError("vdd must exceed twice the margin, which must be positive");
  return {margin, vdd / 2, vdd - margin};
}

std::vector<double> control_sweep(double vdd, double margin, int steps) {
  if (steps < 1) throw InputError("the sweep needs at least one step");
  if (!(margin > 0.0) || !(vdd > 2 * margin)) throw InputError("vdd must exceed twice the margin, which must be positive");
  std::vector<double> levels;
  for (int k = 0; k <= steps; ++k) levels.push_back(margin + k * (vdd - 2 * margin) / steps);
  return levels;
}

std::vector<double> staircase_shifts(double first_offset_ps, double centre_ps, double step_ps) {
  const double centred = first_offset_ps - centre_ps;
  return {centred, centred, centred + step_ps, centred, centred - step_ps};
}

std::vector<double> parse_shifts(const std::string& text) {
  std::vector<double> shifts;
  std::istringstream items(text);
  for (std::string item; std::getline(items, item, ',');) shifts.push_back(parse_number(item, "shift"));
  if (shifts.empty() || text.back() == ',') throw InputError("'" + text + "' is not a list of shifts");
  return shifts;
}

std::vector<PwlPoint> reference_pwl(const std::vector<double>& shifts_ps, double start, double period, double ramp) {
  if (!(period > 0.0) || !(ramp > 0.0) || !(ramp < period / 2)) throw InputError("the ramp must be shorter than half a period");
  std::vector<PwlPoint> points;
  for (std::size_t k = 0; k < shifts_ps.size(); ++k) {
    const double rise = start + k * period + shifts_ps[k] * 1e-12;
    points.push_back({rise, false});
    points.push_back({rise + ramp, true});
    points.push_back({rise + period / 2, true});
    points.push_back({rise + period / 2 + ramp, false});
  }
  return points;
}

Window cycle_window(int cycle, double period, double lead) {
  if (!(period > 0.0)) throw InputError("the period must be positive");
  return {cycle * period - lead, (cycle + 1) * period - lead};
}

// STAIRCASE FIT
std::vector<StaircaseCycle> read_staircase(const std::string& path) {
  std::vector<StaircaseCycle> cycles;
  for (const auto& words : keyed_lines(path, "cycle", 7, false)) {
    const std::string where = path + " cycle " + words[1];
    parse_count(words[1], path + " cycle");
    cycles.push_back({parse_number(words[2], where + " offset_ps"), parse_number(words[3], where + " charge_fc"),
                      parse_number(words[4], where + " ripple_i_mv"), parse_number(words[5], where + " ripple_q_mv"),
                      parse_number(words[6], where + " both_on_ps")});
  }
  return cycles;
}

StaircaseFit fit_staircase(const std::vector<StaircaseCycle>& cycles) {
  if (cycles.size() < 3) throw InputError("need at least 3 cycles, found " + std::to_string(cycles.size()));
  std::vector<double> offset, charge, ripple_i, ripple_q, both_on;
  for (const auto& cycle : cycles) {
    offset.push_back(cycle.offset_ps);
    charge.push_back(cycle.charge_fc);
    ripple_i.push_back(cycle.ripple_i_mv);
    ripple_q.push_back(cycle.ripple_q_mv);
    both_on.push_back(cycle.both_on_ps);
  }

  const Line pump = least_squares(offset, charge);
  if (pump.slope == 0.0) throw InputError("the charge does not change with the offset, so it never crosses zero");
  const double zero = -pump.intercept / pump.slope;
  const double in_phase = least_squares(offset, ripple_i).at(zero);
  const double quadrature = least_squares(offset, ripple_q).at(zero);

  // fC/ps is mA
  return {zero, 1000 * pump.slope, std::sqrt(in_phase * in_phase + quadrature * quadrature),
          least_squares(offset, both_on).at(zero)};
}

bool zero_inside(double zero_ps, double centre_ps, double step_ps) {
  return zero_ps > centre_ps - 2.5 * step_ps && zero_ps < centre_ps + 2.5 * step_ps;
}

// VARACTOR GAIN
std::vector<GainPoint> read_gain_points(const std::string& path) {
  std::vector<GainPoint> points;
  for (const auto& words : keyed_lines(path, "gain_point", 3, true))
    points.push_back({parse_number(words[1], path + " gain_point vctrl"),
                      parse_number(words[2], path + " gain_point at " + words[1])});
  return points;
}

VaractorGain largest_gain(const std::vector<GainPoint>& points, double inductance, double frequency) {
  if (points.size() < 2) throw InputError("need at least 2 gain points, found " + std::to_string(points.size()));
  if (!(inductance > 0.0) || !(frequency > 0.0)) throw InputError("the inductance and frequency must be positive");

  // f = 1 / (2 pi sqrt(L C)) gives df/dC = -2 pi^2 f^3 L, and the tank sees
  // the two sides in series, half the capacitance of one. pi is kept to nine
  // digits, as every recorded Kvco was computed with it.
  const double pi = 3.14159265;
  VaractorGain best{0.0, 0.0};
  for (std::size_t k = 0; k + 1 < points.size(); ++k) {
    const auto& a = points[k];
    const auto& b = points[k + 1];
    if (!(b.vctrl > a.vctrl)) throw InputError("the gain points do not rise in vctrl at " + std::to_string(b.vctrl) + " V");
    const double gain = -2 * std::pow(pi, 2) * std::pow(frequency, 3) * inductance * 0.5 *
                        (b.capacitance - a.capacitance) / (b.vctrl - a.vctrl);
    if (gain > best.kvco) best = {gain, 0.5 * (a.vctrl + b.vctrl)};
  }
  if (!(best.kvco > 0.0)) throw InputError("the capacitance never falls with vctrl, so there is no positive gain");
  return best;
}

// SPURS
std::vector<PumpLevel> read_pump_levels(const std::string& path) {
  std::vector<PumpLevel> levels;
  for (const auto& words : keyed_lines(path, "", 5, false)) {
    const std::string where = path + " " + words[0];
    levels.push_back({words[0], parse_number(words[1], where + " zero_ps"), parse_number(words[2], where + " icp_ua"),
                      parse_number(words[3], where + " ripple_mv"), parse_number(words[4], where + " both_on_ps")});
  }
  if (levels.empty()) throw InputError(path + ": no levels");
  return levels;
}

double spur_dbc(double kvco_mhz_v, double ripple_mv, double reference_hz) {
  if (!(kvco_mhz_v > 0.0) || !(ripple_mv > 0.0) || !(reference_hz > 0.0))
    throw InputError("the spur needs a positive gain, ripple and reference frequency");
  return 20 * std::log(kvco_mhz_v * 1e6 * ripple_mv * 1e-3 / (2 * reference_hz)) / std::log(10.0);
}

PumpFigures pump_figures(const std::vector<PumpLevel>& levels, double kvco_mhz_v, double reference_hz) {
  if (levels.empty()) throw InputError("no levels");
  PumpFigures figures{{}, 0.0, 0.0};
  for (const auto& level : levels) {
    const double spur = spur_dbc(kvco_mhz_v, level.ripple_mv, reference_hz);
    const double error = std::fabs(level.zero_ps);
    if (figures.spur_dbc.empty() || error > figures.worst_error_ps) figures.worst_error_ps = error;
    if (figures.spur_dbc.empty() || spur > figures.worst_spur_dbc) figures.worst_spur_dbc = spur;
    figures.spur_dbc.push_back(spur);
  }
  return figures;
}

double zero_at(const std::vector<PumpLevel>& levels, const std::vector<double>& vctrl_levels, double vctrl) {
  if (levels.empty() || levels.size() != vctrl_levels.size())
    throw InputError(std::to_string(levels.size()) + " levels in the table against " +
                     std::to_string(vctrl_levels.size()) + " control voltages");
  const auto [lowest, highest] = std::minmax_element(vctrl_levels.begin(), vctrl_levels.end());
  if (!(vctrl >= *lowest && vctrl <= *highest)) throw InputError("vctrl lies outside the levels");

  double sum = 0.0;
  for (std::size_t k = 0; k < levels.size(); ++k) {
    double term = levels[k].zero_ps;
    for (std::size_t j = 0; j < levels.size(); ++j) {
      if (j == k) continue;
      if (vctrl_levels[j] == vctrl_levels[k]) throw InputError("a control voltage is given twice");
      term *= (vctrl - vctrl_levels[j]) / (vctrl_levels[k] - vctrl_levels[j]);
    }
    sum += term;
  }
  return sum;
}

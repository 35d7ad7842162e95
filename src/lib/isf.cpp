#include "isf.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <set>
#include <tuple>

#include "crossing.hpp"
#include "input_error.hpp"
#include "parse.hpp"

namespace {

constexpr double two_pi = 6.283185307179586;

// LEAST SQUARES
// Normal equations with partial pivoting. The systems here have at most a
// dozen unknowns and are scaled by the caller.
std::vector<double> least_squares(const std::vector<std::vector<double>>& rows, const std::vector<double>& values) {
  const std::size_t count = rows.front().size();
  if (rows.size() < count) throw InputError("too few samples for the fit");
  std::vector<std::vector<double>> matrix(count, std::vector<double>(count + 1, 0.0));
  for (std::size_t r = 0; r < rows.size(); ++r)
    for (std::size_t i = 0; i < count; ++i) {
      for (std::size_t j = 0; j < count; ++j) matrix[i][j] += rows[r][i] * rows[r][j];
      matrix[i][count] += rows[r][i] * values[r];
    }

  for (std::size_t column = 0; column < count; ++column) {
    std::size_t pivot = column;
    for (std::size_t i = column + 1; i < count; ++i)
      if (std::fabs(matrix[i][column]) > std::fabs(matrix[pivot][column])) pivot = i;
    double scale = 0.0;
    for (std::size_t i = 0; i < count; ++i) scale = std::max(scale, std::fabs(matrix[i][i]));
    if (!(std::fabs(matrix[pivot][column]) > 1e-12 * scale)) throw InputError("the fit is singular");
    std::swap(matrix[column], matrix[pivot]);
    for (std::size_t i = 0; i < count; ++i) {
      if (i == column) continue;
      const double factor = matrix[i][column] / matrix[column][column];
      for (std::size_t j = column; j <= count; ++j) matrix[i][j] -= factor * matrix[column][j];
    }
  }
  std::vector<double> solution(count);
  for (std::size_t i = 0; i < count; ++i) solution[i] = matrix[i][count] / matrix[i][i];
  return solution;
}

double median(std::vector<double> values) {
  std::sort(values.begin(), values.end());
  return values[values.size() / 2];
}

struct Crossing {
  double time;
  bool falling;
};

}  // namespace

// ISF
double Isf::at(double phase) const {
  double value = mean();
  for (std::size_t h = 1; h < cosine.size(); ++h)
    value += cosine[h] * std::cos(h * phase) + sine[h] * std::sin(h * phase);
  return value;
}

double Isf::rms() const {
  double square = mean() * mean();
  for (std::size_t h = 1; h < cosine.size(); ++h) square += 0.5 * (cosine[h] * cosine[h] + sine[h] * sine[h]);
  return std::sqrt(square);
}

std::vector<Kick> read_kicks(const std::string& path) {
  std::ifstream file(path);
  if (!file) throw InputError(path + ": cannot open");
  std::vector<Kick> kicks;
  std::string line;
  for (int number = 1; std::getline(file, line); ++number) {
    const auto fields = fields_of(line);
    if (fields.empty()) continue;
    const std::string where = path + ":" + std::to_string(number);
    if (fields.size() != 4 || fields[0] != "kick") throw InputError(where + ": expected 'kick PORT TIME CHARGE'");
    Kick kick{fields[1], parse_number(fields[2], where + " time"), parse_number(fields[3], where + " charge")};
    if (kick.port != "diff" && kick.port != "cm") throw InputError(where + ": unknown port '" + kick.port + "'");
    if (kick.charge == 0.0) throw InputError(where + ": zero charge");
    if (!kicks.empty() && kick.time <= kicks.back().time) throw InputError(where + ": kicks must be in time order");
    kicks.push_back(kick);
  }
  if (kicks.empty()) throw InputError(path + ": no kicks");
  return kicks;
}

// KICKS
// Each kick's shift is the step in a fit of the crossing times over the cycles
// between its neighbours: t = a + b m + c m^2 + e (falling) + step (after the kick),
// with m the half-cycle count. The quadratic takes up the slow drift of the
// settling bias. Half a cycle after each kick is left out.
std::vector<KickShift> kick_shifts(const std::vector<double>& time, const std::vector<double>& signal,
                                   const std::vector<Kick>& kicks) {
  std::vector<Crossing> edges;
  for (double t : crossings(time, signal, 0.0, Edge::rising)) edges.push_back({t, false});
  for (double t : crossings(time, signal, 0.0, Edge::falling)) edges.push_back({t, true});
  std::sort(edges.begin(), edges.end(), [](const Crossing& a, const Crossing& b) { return a.time < b.time; });

  std::vector<KickShift> shifts;
  for (std::size_t k = 0; k < kicks.size(); ++k) {
    const Kick& kick = kicks[k];
    std::vector<double> rising_before;
    for (const auto& edge : edges)
      if (!edge.falling && edge.time < kick.time) rising_before.push_back(edge.time);
    if (rising_before.size() < 4)
      throw InputError("kick at " + std::to_string(kick.time) + " s has fewer than three cycles before it");
    std::vector<double> periods;
    for (std::size_t i = rising_before.size() - 3; i < rising_before.size(); ++i)
      periods.push_back(rising_before[i] - rising_before[i - 1]);
    const double period = median(periods);

    const double guard = 0.5 * period;
    const double start = std::max(k > 0 ? kicks[k - 1].time + guard : -INFINITY, kick.time - 4.0 * period);
    const double stop = std::min(k + 1 < kicks.size() ? kicks[k + 1].time : INFINITY, kick.time + 4.0 * period);
    const double anchor = rising_before.back();

    std::vector<std::vector<double>> rows;
    std::vector<double> values;
    int before = 0, after = 0;
    for (const auto& edge : edges) {
      const bool is_after = edge.time > kick.time + guard;
      if (edge.time <= start || edge.time >= stop || (edge.time >= kick.time && !is_after)) continue;
      const double m = std::round((edge.time - anchor) / (0.5 * period));
      rows.push_back({1.0, m, m * m, edge.falling ? 1.0 : 0.0, is_after ? 1.0 : 0.0});
      values.push_back((edge.time - anchor) / period);
      (is_after ? after : before) += 1;
    }
    if (before < 3 || after < 3)
      throw InputError("kick at " + std::to_string(kick.time) + " s has too few crossings around it; space the kicks wider");
    if (rows.size() < 8)
      for (auto& row : rows) row.erase(row.begin() + 2);
    const auto fit = least_squares(rows, values);

    const double phase = std::fmod(two_pi * (kick.time - anchor) / period, two_pi);
    shifts.push_back({kick.port, phase, -two_pi * fit.back(), kick.charge});
  }
  return shifts;
}

Isf fit_isf(const std::vector<KickShift>& shifts, const std::string& port, int harmonics) {
  std::vector<const KickShift*> chosen;
  for (const auto& shift : shifts)
    if (shift.port == port) chosen.push_back(&shift);
  if (chosen.size() < 8) throw InputError("port " + port + " has " + std::to_string(chosen.size()) + " kicks, fewer than 8");

  // The kicks must spread over the cycle, or the fit invents the missing part.
  std::vector<double> phases;
  for (const auto* shift : chosen) phases.push_back(shift->phase);
  std::sort(phases.begin(), phases.end());
  double gap = phases.front() + two_pi - phases.back();
  for (std::size_t i = 1; i < phases.size(); ++i) gap = std::max(gap, phases[i] - phases[i - 1]);
  if (gap > two_pi / 4.0) throw InputError("the kicks of port " + port + " leave a quarter of the cycle uncovered");

  // Three kicks or more per fitted coefficient keep the mean from following
  // the scatter of single kicks.
  harmonics = std::min<int>(harmonics, (static_cast<int>(chosen.size()) - 1) / 3);
  std::vector<std::vector<double>> rows;
  std::vector<double> values;
  for (const auto* shift : chosen) {
    std::vector<double> row{1.0};
    for (int h = 1; h <= harmonics; ++h) {
      row.push_back(std::cos(h * shift->phase));
      row.push_back(std::sin(h * shift->phase));
    }
    rows.push_back(row);
    values.push_back(shift->sensitivity());
  }
  double scale = 0.0;
  for (double value : values) scale = std::max(scale, std::fabs(value));
  if (!(scale > 0.0)) throw InputError("port " + port + ": every kick gave zero shift");
  for (auto& value : values) value /= scale;
  const auto fit = least_squares(rows, values);

  Isf isf;
  isf.cosine.assign(harmonics + 1, 0.0);
  isf.sine.assign(harmonics + 1, 0.0);
  isf.cosine[0] = fit[0] * scale;
  for (int h = 1; h <= harmonics; ++h) {
    isf.cosine[h] = fit[2 * h - 1] * scale;
    isf.sine[h] = fit[2 * h] * scale;
  }
  return isf;
}

// PUSHING
std::map<std::string, double> pushing(const Waveform& waveform, const std::string& signal,
                                      const std::vector<std::string>& ports, double from) {
  const auto& time = waveform.time();
  const auto edges = crossings(time, waveform.signal(signal), 0.0, Edge::rising, from);
  if (edges.size() < ports.size() + 8) throw InputError("too few cycles after " + std::to_string(from) + " s");
  std::vector<const std::vector<double>*> columns;
  for (const auto& port : ports) columns.push_back(&waveform.column(port));

  // Cycle averages, trapezoidal between the crossings
  std::vector<std::vector<double>> averages(ports.size());
  std::vector<double> frequency, middle;
  std::size_t sample = 0;
  for (std::size_t n = 0; n + 1 < edges.size(); ++n) {
    const double begin = edges[n], end = edges[n + 1];
    while (sample + 1 < time.size() && time[sample + 1] <= begin) ++sample;
    for (std::size_t p = 0; p < ports.size(); ++p) {
      const auto& value = *columns[p];
      double area = 0.0;
      for (std::size_t i = sample; i + 1 < time.size() && time[i] < end; ++i) {
        const double a = std::max(time[i], begin), b = std::min(time[i + 1], end);
        if (b <= a) continue;
        const double slope = (value[i + 1] - value[i]) / (time[i + 1] - time[i]);
        area += (b - a) * (value[i] + slope * (0.5 * (a + b) - time[i]));
      }
      averages[p].push_back(area / (end - begin));
    }
    frequency.push_back(1.0 / (end - begin));
    middle.push_back(0.5 * (begin + end));
  }

  // Centred and scaled columns keep the normal equations well conditioned.
  const double t_mean = 0.5 * (middle.front() + middle.back());
  const double t_span = middle.back() - middle.front();
  std::vector<double> offsets(ports.size()), spans(ports.size());
  for (std::size_t p = 0; p < ports.size(); ++p) {
    const auto [low, high] = std::minmax_element(averages[p].begin(), averages[p].end());
    offsets[p] = 0.5 * (*low + *high);
    spans[p] = *high - *low;
    if (!(spans[p] > 1e-4)) throw InputError("port " + ports[p] + " moved less than 0.1 mV; was it kicked?");
  }
  const double f_mean = frequency.front();
  std::vector<std::vector<double>> rows;
  std::vector<double> values;
  for (std::size_t n = 0; n < frequency.size(); ++n) {
    std::vector<double> row{1.0, (middle[n] - t_mean) / t_span};
    for (std::size_t p = 0; p < ports.size(); ++p) row.push_back((averages[p][n] - offsets[p]) / spans[p]);
    rows.push_back(row);
    values.push_back((frequency[n] - f_mean) / f_mean);
  }
  const auto fit = least_squares(rows, values);

  std::map<std::string, double> slopes;
  for (std::size_t p = 0; p < ports.size(); ++p) slopes[ports[p]] = fit[p + 2] * f_mean / spans[p];
  return slopes;
}

// NOISE TABLE
std::vector<NoiseRow> read_noise_table(const std::string& path) {
  std::ifstream file(path);
  if (!file) throw InputError(path + ": cannot open");
  std::vector<NoiseRow> rows;
  std::string line;
  for (int number = 1; std::getline(file, line); ++number) {
    const auto fields = fields_of(line);
    if (fields.empty()) continue;
    const std::string where = path + ":" + std::to_string(number);
    if (fields.size() != 7 || fields[0] != "noise")
      throw InputError(where + ": expected 'noise POINT PORT FREQ SOURCE DEVICE DENSITY'");
    NoiseRow row{parse_count(fields[1], where + " point"), fields[2], parse_number(fields[3], where + " frequency"),
                 fields[4], fields[5], parse_number(fields[6], where + " density")};
    if (row.density < 0.0) throw InputError(where + ": negative density");
    if (!(row.frequency > 0.0)) throw InputError(where + ": frequency must be positive");
    rows.push_back(row);
  }
  if (rows.empty()) throw InputError(path + ": no noise rows");
  return rows;
}

// PHASE NOISE
namespace {

const std::vector<std::string> tank_ports = {"diff", "cm", "p"};

}  // namespace

bool is_tank_port(const std::string& port) {
  return std::find(tank_ports.begin(), tank_ports.end(), port) != tank_ports.end();
}

std::vector<NoiseRow> shared_tank_rows(const std::vector<NoiseRow>& tank, const std::vector<NoiseRow>& own) {
  std::vector<NoiseRow> rows;
  for (const auto& row : tank)
    if (is_tank_port(row.port)) rows.push_back(row);
  if (rows.empty()) throw InputError("no tank-port rows in the shared tank table");
  const std::size_t tank_count = rows.size();
  for (const auto& row : own)
    if (!is_tank_port(row.port)) rows.push_back(row);
  if (rows.size() == tank_count) throw InputError("no slow-port rows in the band's own table");
  return rows;
}

namespace {

bool same_frequency(double a, double b) { return std::fabs(a - b) <= 1e-6 * std::max(std::fabs(a), std::fabs(b)); }

// Low-frequency power a + b / f from two frequencies, split into its flat and 1/f parts.
std::pair<double, double> split_low(double at_offset, double at_low, double offset, double low) {
  double slope = (at_low - at_offset) / (1.0 / low - 1.0 / offset);
  double flat = at_offset - slope / offset;
  if (slope < 0.0) { slope = 0.0; flat = at_offset; }
  if (flat < 0.0) { flat = 0.0; slope = at_offset * offset; }
  return {flat, slope / offset};
}

}  // namespace

PhaseNoise phase_noise(const Isf& differential, const Isf& common, const std::map<std::string, double>& slopes,
                       const std::vector<NoiseRow>& rows, const NoiseSetup& setup) {
  if (setup.points < 4) throw InputError("fewer than 4 bias points");
  if (!(setup.offset > 0.0 && setup.low > 0.0 && setup.low < setup.offset && setup.white > setup.offset))
    throw InputError("frequencies must satisfy 0 < low < offset < white");
  const std::vector<double> frequencies = {setup.white, setup.offset, setup.low};

  // TABLE BY DEVICE
  // key: source, device; value: port, point, frequency index -> density
  using Key = std::pair<std::string, std::string>;
  std::map<Key, std::map<std::tuple<std::string, int, int>, double>> tank;
  std::map<Key, std::map<std::pair<std::string, int>, std::vector<double>>> slow;
  for (const auto& row : rows) {
    int index = -1;
    for (std::size_t i = 0; i < frequencies.size(); ++i)
      if (same_frequency(row.frequency, frequencies[i])) index = static_cast<int>(i);
    if (index < 0) throw InputError("noise row at " + std::to_string(row.frequency) + " Hz is at none of the set frequencies");
    const Key key{row.source, row.device};
    if (is_tank_port(row.port)) {
      if (row.point >= setup.points) throw InputError("bias point " + std::to_string(row.point) + " out of range");
      if (!tank[key].emplace(std::make_tuple(row.port, row.point, index), row.density).second)
        throw InputError("device " + row.device + " appears twice at port " + row.port + ", point " +
                         std::to_string(row.point));
    } else {
      if (!slopes.count(row.port)) throw InputError("no frequency slope for port " + row.port);
      if (index == 0) continue;
      slow[key][{row.port, index}].push_back(row.density);
    }
  }
  if (tank.empty()) throw InputError("no tank-port rows in the noise table");

  // Sums of the phase-disturbing power g^2 S (rad^2/s^2 per Hz) by source
  std::map<std::string, double> white, at_offset, at_low;
  const double count = setup.points;
  for (const auto& [key, table] : tank) {
    auto density = [&](const std::string& port, int point, int index) {
      const auto found = table.find(std::make_tuple(port, point, index));
      if (found == table.end())
        throw InputError("device " + key.second + " has no row at port " + port + ", point " + std::to_string(point) +
                         ", " + std::to_string(frequencies[index]) + " Hz");
      return found->second;
    };

    // Wideband part, each bias point on its own
    double sum = 0.0;
    for (int j = 0; j < setup.points; ++j) {
      const double x = two_pi * j / count;
      const double gd = differential.at(x), gc = common.at(x);
      const double d = density("diff", j, 0), c = density("cm", j, 0), p = density("p", j, 0);
      sum += gd * gd * d + gc * gc * c + gd * gc * (p - d - c);
    }
    white[key.first] += sum / count;

    // Low-frequency excess, correlated over the cycle. The larger of the two
    // tank components is taken to keep its sign over the cycle, and the other
    // takes its sign from the cross term. Without rows at the low frequency the
    // excess is taken as flicker, falling as 1/f.
    const bool has_low = std::any_of(table.begin(), table.end(),
                                     [](const auto& entry) { return std::get<2>(entry.first) == 2; });
    for (int index = 1; index <= (has_low ? 2 : 1); ++index) {
      std::vector<double> sd(setup.points), sc(setup.points), cross(setup.points);
      double total_d = 0.0, total_c = 0.0;
      for (int j = 0; j < setup.points; ++j) {
        const double d = std::max(density("diff", j, index) - density("diff", j, 0), 0.0);
        const double c = std::max(density("cm", j, index) - density("cm", j, 0), 0.0);
        const double p = density("p", j, index) - density("p", j, 0);
        sd[j] = std::sqrt(d);
        sc[j] = std::sqrt(c);
        cross[j] = p - d - c;
        total_d += sd[j];
        total_c += sc[j];
      }
      double mean = 0.0;
      for (int j = 0; j < setup.points; ++j) {
        const double x = two_pi * j / count;
        const double sign = cross[j] < 0.0 ? -1.0 : 1.0;
        const double d = total_d >= total_c ? sd[j] : sign * sd[j];
        const double c = total_d >= total_c ? sign * sc[j] : sc[j];
        mean += (differential.at(x) * d + common.at(x) * c) / count;
      }
      (index == 1 ? at_offset : at_low)[key.first] += mean * mean;
      if (!has_low) at_low[key.first] += mean * mean * setup.offset / setup.low;
    }
  }

  for (const auto& [key, table] : slow)
    for (const auto& [where, densities] : table) {
      double mean = 0.0;
      for (double value : densities) mean += value / densities.size();
      const double gain = two_pi * slopes.at(where.first);
      (where.second == 1 ? at_offset : at_low)[key.first] += gain * gain * mean;
    }

  // LEVELS AT THE OFFSET
  std::set<std::string> names;
  for (const auto& [name, value] : white) names.insert(name);
  for (const auto& [name, value] : at_offset) names.insert(name);
  const double scale = 1.0 / (2.0 * std::pow(two_pi * setup.offset, 2));
  PhaseNoise result{{}, 0.0, 0.0};
  for (const auto& name : names) {
    const auto [flat, falling] = split_low(at_offset[name], at_low[name], setup.offset, setup.low);
    SourceNoise source{name, (white[name] + flat) * scale, falling * scale};
    result.white += source.white;
    result.flicker += source.flicker;
    result.sources.push_back(source);
  }
  std::sort(result.sources.begin(), result.sources.end(),
            [](const SourceNoise& a, const SourceNoise& b) { return a.total() > b.total(); });
  return result;
}

double dbc(double linear) {
  if (!(linear > 0.0)) throw InputError("phase noise is zero or negative, so it has no level in dB");
  return 10.0 * std::log10(linear);
}

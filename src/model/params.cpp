#include "params.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <numeric>

#include "input_error.hpp"
#include "parse.hpp"

double trim_scale(int code) {
  if (code < 0 || code > 7) throw InputError("icp_trim code " + std::to_string(code) + " is outside 0..7");
  return (0.6 + code / 7.0) / (0.6 + 3.0 / 7.0);
}

// READING
ModelParams ModelParams::read(const std::string& path, Bands bands) {
  std::ifstream file(path);
  if (!file) throw InputError(path + ": cannot open");
  return parse(file, path, bands);
}

ModelParams ModelParams::parse(std::istream& input, const std::string& name, Bands bands) {
  ModelParams params;
  params.name_ = name;
  std::vector<std::vector<double>> osc_rows;
  std::vector<std::vector<double>> pump_rows;
  std::vector<std::vector<double>> leak_rows;
  std::vector<std::vector<double>> restart_rows;

  std::string line;
  for (int number = 1; std::getline(input, line); ++number) {
    const std::string text = line.substr(0, line.find('#'));
    const auto words = fields_of(text);
    if (words.empty()) continue;
    const std::string where = name + ":" + std::to_string(number);

    if (words[0] == "osc") {
      if (words.size() != 4) throw InputError(where + ": expected 'osc BAND VCTRL_V FREQ_HZ'");
      const int band = parse_count(words[1], where + " band");
      if (band >= band_count) throw InputError(where + ": band " + words[1] + " is outside 0..15");
      const double vctrl = parse_number(words[2], where + " vctrl");
      const double frequency = parse_number(words[3], where + " frequency");
      if (!(frequency > 0.0)) throw InputError(where + ": frequency must be positive");
      osc_rows.push_back({double(band), vctrl, frequency});
    } else if (words[0] == "pump") {
      if (words.size() != 4) throw InputError(where + ": expected 'pump VCTRL_V UP_A DOWN_A'");
      const double vctrl = parse_number(words[1], where + " vctrl");
      const double up = parse_number(words[2], where + " up current");
      const double down = parse_number(words[3], where + " down current");
      if (up < 0.0 || down < 0.0) throw InputError(where + ": pump currents must not be negative");
      pump_rows.push_back({vctrl, up, down});
    } else if (words[0] == "leak") {
      if (words.size() != 3) throw InputError(where + ": expected 'leak VCTRL_V CURRENT_A'");
      leak_rows.push_back({parse_number(words[1], where + " vctrl"), parse_number(words[2], where + " current")});
    } else if (words[0] == "restart") {
      if (words.size() != 4) throw InputError(where + ": expected 'restart STANDBY_S TIME_S OFFSET_HZ'");
      const double standby = parse_number(words[1], where + " standby");
      const double time = parse_number(words[2], where + " time");
      const double offset = parse_number(words[3], where + " offset");
      if (!(standby > 0.0)) throw InputError(where + ": the standby must be positive");
      if (time < 0.0) throw InputError(where + ": the time after vco_en must not be negative");
      restart_rows.push_back({standby, time, offset});
    } else if (words.size() == 3 && words[1] == "=") {
      if (params.scalars_.count(words[0])) throw InputError(where + ": '" + words[0] + "' is given twice");
      params.scalars_[words[0]] = parse_number(words[2], where + " " + words[0]);
    } else {
      throw InputError(where + ": not a scalar, osc, pump, leak or restart line: '" + text + "'");
    }
  }

  // OSCILLATOR TABLE
  for (const auto& row : osc_rows) {
    Curve& curve = params.bands_[int(row[0])];
    curve.x.push_back(row[1]);
    curve.y.push_back(row[2]);
  }
  for (int band = 0; band < band_count; ++band) {
    const std::string what = name + ": osc band " + std::to_string(band);
    Curve& curve = params.bands_[band];
    if (curve.x.empty() && bands == Bands::listed) continue;
    const std::size_t fewest = bands == Bands::short_ends ? 2 : 3;
    if (curve.x.size() < fewest)
      throw InputError(what + " needs at least " + std::to_string(fewest) + " rows, found " + std::to_string(curve.x.size()));
    curve.prepare(what);

    // Rows beyond the control range serve a relock that leaves it. Inside the
    // range the curve keeps the slopes of its own rows, so that the lock
    // window's gain and bandwidth do not move with the end rows.
    if (params.has("vctrl_low") && params.has("vctrl_high")) {
      const double low = params.scalar("vctrl_low") - 1e-9, high = params.scalar("vctrl_high") + 1e-9;
      Curve inside;
      for (std::size_t i = 0; i < curve.x.size(); ++i)
        if (curve.x[i] >= low && curve.x[i] <= high) {
          inside.x.push_back(curve.x[i]);
          inside.y.push_back(curve.y[i]);
        }
      if (inside.x.size() >= 2 && inside.x.size() < curve.x.size()) {
        inside.prepare(what);
        params.inside_[band] = inside;
      }
    }
    if (bands == Bands::short_ends) continue;
    if (params.has("vctrl_low") && curve.x.front() > params.scalar("vctrl_low") + 1e-9)
      throw InputError(what + " does not reach down to vctrl_low");
    if (params.has("vctrl_high") && curve.x.back() < params.scalar("vctrl_high") - 1e-9)
      throw InputError(what + " does not reach up to vctrl_high");
  }

  // PUMP TABLE
  if (pump_rows.size() < 3)
    throw InputError(name + ": the pump table needs at least 3 rows, found " + std::to_string(pump_rows.size()));
  std::sort(pump_rows.begin(), pump_rows.end());
  for (std::size_t i = 0; i < pump_rows.size(); ++i) {
    if (i > 0 && pump_rows[i][0] == pump_rows[i - 1][0])
      throw InputError(name + ": pump table gives vctrl " + std::to_string(pump_rows[i][0]) + " twice");
    params.pump_vctrl_.push_back(pump_rows[i][0]);
    params.pump_up_.push_back(pump_rows[i][1]);
    params.pump_down_.push_back(pump_rows[i][2]);
  }

  // LEAKAGE
  if (leak_rows.size() == 1) throw InputError(name + ": the leak table needs at least 2 rows, found 1");
  std::sort(leak_rows.begin(), leak_rows.end());
  for (std::size_t i = 0; i < leak_rows.size(); ++i) {
    if (i > 0 && leak_rows[i][0] == leak_rows[i - 1][0])
      throw InputError(name + ": leak table gives vctrl " + std::to_string(leak_rows[i][0]) + " twice");
    params.leak_vctrl_.push_back(leak_rows[i][0]);
    params.leak_current_.push_back(leak_rows[i][1]);
  }

  // RESTART
  // One set for each standby length, its rows in time order
  std::sort(restart_rows.begin(), restart_rows.end());
  for (const auto& row : restart_rows) {
    if (params.restart_sets_.empty() || params.restart_sets_.back().standby_s != row[0])
      params.restart_sets_.push_back({row[0], {}, {}});
    RestartSet& set = params.restart_sets_.back();
    if (!set.time.empty() && set.time.back() == row[1])
      throw InputError(name + ": restart after " + std::to_string(row[0]) + " s gives time " + std::to_string(row[1]) +
                       " twice");
    set.time.push_back(row[1]);
    set.offset.push_back(row[2]);
  }
  for (const auto& set : params.restart_sets_)
    if (set.time.size() < 2)
      throw InputError(name + ": restart after " + std::to_string(set.standby_s) + " s needs at least 2 rows, found 1");

  // RELEASE ERROR
  if (params.has("release_error_min_s") && params.has("release_error_max_s") &&
      params.scalar("release_error_min_s") > params.scalar("release_error_max_s"))
    throw InputError(name + ": release_error_min_s lies above release_error_max_s");
  return params;
}

double ModelParams::scalar(const std::string& name) const {
  const auto found = scalars_.find(name);
  if (found == scalars_.end()) throw InputError(name_ + ": scalar '" + name + "' is missing");
  return found->second;
}

// MONOTONE CUBIC
// Fritsch-Carlson slopes, so a band's curve never overshoots between rows and the
// local gain stays continuous.
void ModelParams::Curve::prepare(const std::string& what) {
  std::vector<std::size_t> order(x.size());
  std::iota(order.begin(), order.end(), 0);
  std::sort(order.begin(), order.end(), [&](std::size_t a, std::size_t b) { return x[a] < x[b]; });
  std::vector<double> sorted_x, sorted_y;
  for (std::size_t i : order) {
    sorted_x.push_back(x[i]);
    sorted_y.push_back(y[i]);
  }
  x = sorted_x;
  y = sorted_y;

  const std::size_t n = x.size();
  std::vector<double> secant(n - 1);
  for (std::size_t i = 0; i + 1 < n; ++i) {
    if (x[i + 1] == x[i]) throw InputError(what + " gives vctrl " + std::to_string(x[i]) + " twice");
    secant[i] = (y[i + 1] - y[i]) / (x[i + 1] - x[i]);
  }

  slope.assign(n, 0.0);
  slope[0] = secant[0];
  slope[n - 1] = secant[n - 2];
  for (std::size_t i = 1; i + 1 < n; ++i) {
    if (secant[i - 1] * secant[i] <= 0.0) continue;
    const double h0 = x[i] - x[i - 1];
    const double h1 = x[i + 1] - x[i];
    const double w0 = 2.0 * h1 + h0;
    const double w1 = h1 + 2.0 * h0;
    slope[i] = (w0 + w1) / (w0 / secant[i - 1] + w1 / secant[i]);
  }

  // End slopes by the three-point rule, limited to keep the ends monotone
  if (n >= 3) {
    auto end_slope = [](double h0, double h1, double d0, double d1) {
      double m = ((2.0 * h0 + h1) * d0 - h0 * d1) / (h0 + h1);
      if (m * d0 <= 0.0) return 0.0;
      if (d0 * d1 <= 0.0 && std::fabs(m) > std::fabs(3.0 * d0)) return 3.0 * d0;
      return m;
    };
    slope[0] = end_slope(x[1] - x[0], x[2] - x[1], secant[0], secant[1]);
    slope[n - 1] = end_slope(x[n - 1] - x[n - 2], x[n - 2] - x[n - 3], secant[n - 2], secant[n - 3]);
  }
}

double ModelParams::Curve::value(double at) const {
  if (at <= x.front()) return y.front();
  if (at >= x.back()) return y.back();
  const std::size_t i = std::upper_bound(x.begin(), x.end(), at) - x.begin() - 1;
  const double h = x[i + 1] - x[i];
  const double t = (at - x[i]) / h;
  const double t2 = t * t;
  const double t3 = t2 * t;
  return (2 * t3 - 3 * t2 + 1) * y[i] + (t3 - 2 * t2 + t) * h * slope[i] + (-2 * t3 + 3 * t2) * y[i + 1] +
         (t3 - t2) * h * slope[i + 1];
}

double ModelParams::Curve::derivative(double at) const {
  const double edge = 1e-9 * (x.back() - x.front());
  if (at < x.front() - edge || at > x.back() + edge) return 0.0;
  at = std::clamp(at, x.front(), x.back());
  const std::size_t i = std::min<std::size_t>(std::upper_bound(x.begin(), x.end(), at) - x.begin() - 1, x.size() - 2);
  const double h = x[i + 1] - x[i];
  const double t = (at - x[i]) / h;
  const double t2 = t * t;
  return (6 * t2 - 6 * t) / h * y[i] + (3 * t2 - 4 * t + 1) * slope[i] + (-6 * t2 + 6 * t) / h * y[i + 1] +
         (3 * t2 - 2 * t) * slope[i + 1];
}

// OSCILLATOR
const ModelParams::Curve& ModelParams::curve_at(int band, double vctrl) const {
  const Curve& inside = inside_[band];
  // A grid point at the range's end can land a rounding error beyond it
  const double edge = 1e-9;
  if (!inside.x.empty() && vctrl >= inside.x.front() - edge && vctrl <= inside.x.back() + edge) return inside;
  return bands_[band];
}

double ModelParams::frequency(int band, double vctrl) const {
  if (band < 0 || band >= band_count) throw InputError("band " + std::to_string(band) + " is outside 0..15");
  if (bands_[band].x.empty()) throw InputError(name_ + ": osc band " + std::to_string(band) + " is not in the table");
  return frequency_scale_ * curve_at(band, vctrl).value(vctrl);
}

double ModelParams::gain(int band, double vctrl) const {
  if (band < 0 || band >= band_count) throw InputError("band " + std::to_string(band) + " is outside 0..15");
  if (bands_[band].x.empty()) throw InputError(name_ + ": osc band " + std::to_string(band) + " is not in the table");
  return frequency_scale_ * curve_at(band, vctrl).derivative(vctrl);
}

void ModelParams::check_reach(double f_low, double f_high) const {
  const double low = scalar("vctrl_low");
  const double high = scalar("vctrl_high");
  for (int band = 0; band < band_count; ++band) {
    const Curve& curve = bands_[band];
    if (curve.x.empty()) continue;
    const bool short_low = curve.x.front() > low + 1e-9;
    const bool short_high = curve.x.back() < high - 1e-9;
    if (!short_low && !short_high) continue;

    const std::string what = name_ + ": osc band " + std::to_string(band);
    if (!(curve.y.back() > curve.y.front())) throw InputError(what + " stops short of the control range and does not rise");
    if (short_low && frequency_scale_ * curve.y.front() >= f_low)
      throw InputError(what + " stops at " + std::to_string(curve.x.front()) + " V inside the output range");
    if (short_high && frequency_scale_ * curve.y.back() <= f_high)
      throw InputError(what + " stops at " + std::to_string(curve.x.back()) + " V inside the output range");
  }
}

double ModelParams::lock_vctrl(int band, double f_hz) const {
  double low = scalar("vctrl_low");
  double high = scalar("vctrl_high");
  double f_low = frequency(band, low) - f_hz;
  const double f_high = frequency(band, high) - f_hz;
  if (f_low * f_high > 0.0) return std::nan("");
  for (int i = 0; i < 60; ++i) {
    const double middle = 0.5 * (low + high);
    const double f_middle = frequency(band, middle) - f_hz;
    if ((f_middle > 0.0) == (f_low > 0.0)) {
      low = middle;
      f_low = f_middle;
    } else {
      high = middle;
    }
  }
  return 0.5 * (low + high);
}

// PUMP
PumpCurrents ModelParams::pump(double vctrl) const {
  auto linear = [&](const std::vector<double>& current) {
    if (vctrl <= pump_vctrl_.front()) return current.front();
    if (vctrl >= pump_vctrl_.back()) return current.back();
    const std::size_t i = std::upper_bound(pump_vctrl_.begin(), pump_vctrl_.end(), vctrl) - pump_vctrl_.begin() - 1;
    const double t = (vctrl - pump_vctrl_[i]) / (pump_vctrl_[i + 1] - pump_vctrl_[i]);
    return current[i] + t * (current[i + 1] - current[i]);
  };
  PumpCurrents currents{linear(pump_up_), linear(pump_down_)};

  const double top = pump_vctrl_.back();
  const double vdd = scalar("vdd");
  if (vctrl > top && top < vdd) currents.up *= std::clamp((vdd - vctrl) / (vdd - top), 0.0, 1.0);
  const double bottom = pump_vctrl_.front();
  if (vctrl < bottom && bottom > 0.0) currents.down *= std::clamp(vctrl / bottom, 0.0, 1.0);
  return currents;
}

// RELOCK INPUTS
double ModelParams::release_error(ReleaseEnd end) const {
  const double low = scalar("release_error_min_s");
  const double high = scalar("release_error_max_s");
  if (low > high) throw InputError(name_ + ": release_error_min_s lies above release_error_max_s");
  return end == ReleaseEnd::min ? low : high;
}

double RestartSet::offset_at(double after) const {
  if (after <= time.front()) return offset.front();
  if (after >= time.back()) return offset.back();
  const std::size_t i = std::upper_bound(time.begin(), time.end(), after) - time.begin() - 1;
  const double t = (after - time[i]) / (time[i + 1] - time[i]);
  return offset[i] + t * (offset[i + 1] - offset[i]);
}

const RestartSet& ModelParams::restart_after(double low_s) const {
  if (restart_sets_.empty()) throw InputError(name_ + ": the oscillator restarts, and the file has no restart rows");
  if (!(low_s > 0.0)) return restart_cold();
  const RestartSet* nearest = &restart_sets_.front();
  for (const auto& set : restart_sets_)
    if (std::fabs(std::log(set.standby_s / low_s)) < std::fabs(std::log(nearest->standby_s / low_s))) nearest = &set;
  return *nearest;
}

const RestartSet& ModelParams::restart_cold() const {
  if (restart_sets_.empty()) throw InputError(name_ + ": the oscillator starts, and the file has no restart rows");
  return restart_sets_.back();  // sorted by standby
}

double ModelParams::leakage(double vctrl) const {
  if (leak_vctrl_.empty()) return 0.0;
  if (vctrl <= leak_vctrl_.front()) return leak_current_.front();
  if (vctrl >= leak_vctrl_.back()) return leak_current_.back();
  const std::size_t i = std::upper_bound(leak_vctrl_.begin(), leak_vctrl_.end(), vctrl) - leak_vctrl_.begin() - 1;
  const double t = (vctrl - leak_vctrl_[i]) / (leak_vctrl_[i + 1] - leak_vctrl_[i]);
  return leak_current_[i] + t * (leak_current_[i + 1] - leak_current_[i]);
}

void ModelParams::set_leakage(double amps) {
  const double vdd = scalar("vdd");
  leak_vctrl_ = {0.0, vdd};
  leak_current_ = {amps, amps};
}

ModelParams::Span ModelParams::band_span(int band) const {
  if (band < 0 || band >= band_count) throw InputError("band " + std::to_string(band) + " is outside 0..15");
  if (bands_[band].x.empty()) throw InputError(name_ + ": osc band " + std::to_string(band) + " is not in the table");
  return {bands_[band].x.front(), bands_[band].x.back()};
}

ModelParams::Span ModelParams::leak_span() const {
  if (leak_vctrl_.empty()) throw InputError(name_ + ": the file has no leak rows");
  return {leak_vctrl_.front(), leak_vctrl_.back()};
}

#include "seed_spread.hpp"

#include <cmath>
#include <map>

#include "block_figures.hpp"
#include "input_error.hpp"
#include "parse.hpp"

// SPREAD OVER SAMPLES
Spread spread_of(const std::vector<double>& values) {
  if (values.size() < 2) throw InputError("a spread needs at least two samples");
  const double n = values.size();
  double mean = 0.0;
  for (double value : values) mean += value / n;

  double squares = 0.0;
  double worst = values.front();
  for (double value : values) {
    squares += (value - mean) * (value - mean);
    if (std::fabs(value) > std::fabs(worst)) worst = value;
  }
  const double sigma = std::sqrt(squares / (n - 1));
  return {static_cast<int>(values.size()), mean, sigma, worst, std::fabs(mean) + 3 * sigma};
}

double correlation(const std::vector<double>& x, const std::vector<double>& y) {
  if (x.size() != y.size()) throw InputError("a correlation needs two lists of the same length");
  if (x.size() < 3) throw InputError("a correlation needs at least three pairs");
  const double n = x.size();
  double mean_x = 0.0, mean_y = 0.0;
  for (std::size_t i = 0; i < x.size(); ++i) {
    mean_x += x[i] / n;
    mean_y += y[i] / n;
  }
  double sxx = 0.0, syy = 0.0, sxy = 0.0;
  for (std::size_t i = 0; i < x.size(); ++i) {
    sxx += (x[i] - mean_x) * (x[i] - mean_x);
    syy += (y[i] - mean_y) * (y[i] - mean_y);
    sxy += (x[i] - mean_x) * (y[i] - mean_y);
  }
  if (sxx == 0.0 || syy == 0.0) throw InputError("a list without spread has no correlation");
  return sxy / std::sqrt(sxx * syy);
}

// FIGURES OVER RUNS
std::vector<FigureSpread> figure_spreads(const std::vector<std::string>& paths) {
  if (paths.size() < 2) throw InputError("a spread over runs needs at least two logs");

  std::vector<std::string> names;
  std::map<std::string, std::vector<double>> values;
  for (std::size_t k = 0; k < paths.size(); ++k) {
    std::map<std::string, double> log;
    for (const auto& [name, text] : read_figures(paths[k]).entries) {
      const double value = parse_number(text, paths[k] + " " + name);
      if (!log.emplace(name, value).second) throw InputError(paths[k] + ": " + name + " is given twice");
      if (k == 0) names.push_back(name);
    }

    // A name that one log lacks would leave its spread over fewer runs.
    for (const auto& name : names)
      if (!log.count(name)) throw InputError(paths[k] + ": no figure " + name + ", which " + paths[0] + " has");
    for (const auto& [name, value] : log) {
      if (!values.count(name) && k > 0)
        throw InputError(paths[k] + ": figure " + name + ", which " + paths[0] + " lacks");
      values[name].push_back(value);
    }
  }
  if (names.empty()) throw InputError(paths[0] + ": no 'name = number' lines");

  std::vector<FigureSpread> spreads;
  for (const auto& name : names) spreads.push_back({name, spread_of(values[name])});
  return spreads;
}

// PFD_CP SAMPLES
const std::vector<std::string> error_levels = {"0p3", "mid", "high"};

PumpSample read_pump_sample(int number, const std::string& path) {
  // Anything but a figure line (an error, a cut line) means the run went wrong.
  for_each_line(path, [](const std::vector<std::string>& words, const std::string& where) {
    if (words.size() != 3 || words[1] != "=") throw InputError(where + ": not a 'name = number' line");
    parse_number(words[2], where + " " + words[0]);
  });
  const auto figures = read_figures(path);

  PumpSample sample;
  sample.number = number;
  double largest = -1.0;
  for (const auto& level : error_levels) {
    const std::string name = "static_error_ps_" + level;
    sample.errors_ps.push_back(figures.number(name));
    sample.error_texts.push_back(figures.text(name));
    if (std::fabs(sample.errors_ps.back()) > largest) {
      largest = std::fabs(sample.errors_ps.back());
      sample.worst_level = level;
    }
  }
  sample.worst_ps = figures.number("static_error_ps");
  sample.worst_text = figures.text("static_error_ps");
  if (std::fabs(sample.worst_ps - largest) > 0.01)
    throw InputError(path + ": static_error_ps " + sample.worst_text +
                     " is not the largest magnitude of the signed errors");
  sample.mismatch_pct = figures.number("pump_mismatch_pct_mid");
  sample.mismatch_text = figures.text("pump_mismatch_pct_mid");
  sample.both_on_text = figures.text("both_on_ps_mid");
  return sample;
}

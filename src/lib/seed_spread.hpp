#pragma once

#include <string>
#include <vector>

// SPREAD OVER SAMPLES
struct Spread {
  int count;
  double mean;
  double sigma;  // sample standard deviation, n - 1 in the denominator
  double worst;  // the value of largest magnitude, with its sign
  double tail;   // |mean| + 3 sigma
};

// Needs at least two values
Spread spread_of(const std::vector<double>& values);

// Pearson's coefficient of two equally long lists
double correlation(const std::vector<double>& x, const std::vector<double>& y);

// FIGURES OVER RUNS
struct FigureSpread {
  std::string name;
  Spread spread;
};

// The spread of every 'name = number' line over the logs, in the first log's
// order. Every log must hold the same names, each once, and there must be at
// least two logs.
std::vector<FigureSpread> figure_spreads(const std::vector<std::string>& paths);

// PFD_CP SAMPLES
// The pfd_cp bench names its control voltages 0p3, mid and high.
extern const std::vector<std::string> error_levels;

struct PumpSample {
  int number;
  std::vector<double> errors_ps;            // signed, in the order of error_levels
  std::vector<std::string> error_texts;     // as the bench printed them
  double worst_ps;                          // static_error_ps
  std::string worst_text;
  std::string worst_level;                  // where the largest magnitude lies
  double mismatch_pct;                      // pump_mismatch_pct_mid
  std::string mismatch_text;
  std::string both_on_text;                 // both_on_ps_mid
};

// A sample's command.log. Every line must be 'name = number', each figure
// once, and static_error_ps must be the largest magnitude of the signed ones.
PumpSample read_pump_sample(int number, const std::string& path);

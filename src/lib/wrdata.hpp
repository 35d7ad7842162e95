#pragma once

#include <string>
#include <vector>

// One ngspice wrdata table written with wr_singlescale and wr_vecnames, or a
// model series of the same form whose time column is named time_s.
struct Waveform {
  std::vector<std::string> names;             // names[0] is "time" or "time_s"
  std::vector<std::vector<double>> columns;

  const std::vector<double>& time() const { return columns.front(); }
  const std::vector<double>& column(const std::string& name) const;

  // A column name, or two names joined by '-' outside parentheses (v(tankp)-v(tankn)).
  std::vector<double> signal(const std::string& spec) const;
};

Waveform read_wrdata(const std::string& path);

#include "wrdata.hpp"

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>

#include "input_error.hpp"

namespace {

bool blank(const std::string& line) {
  return line.find_first_not_of(" \t\r") == std::string::npos;
}

std::vector<double> parse_row(const std::string& line, std::size_t count, const std::string& where) {
  std::vector<double> row;
  const char* cursor = line.c_str();
  for (std::size_t i = 0; i < count; ++i) {
    char* end = nullptr;
    const double value = std::strtod(cursor, &end);
    if (end == cursor)
      throw InputError(where + ": expected " + std::to_string(count) + " numbers");
    if (!std::isfinite(value)) throw InputError(where + ": value is NaN or infinite");
    row.push_back(value);
    cursor = end;
  }
  if (!blank(cursor)) throw InputError(where + ": more than " + std::to_string(count) + " values");
  return row;
}

}  // namespace

const std::vector<double>& Waveform::column(const std::string& name) const {
  const auto found = std::find(names.begin(), names.end(), name);
  if (found == names.end()) {
    std::string known;
    for (const auto& each : names) known += " " + each;
    throw InputError("no column '" + name + "' (columns:" + known + ")");
  }
  return columns[found - names.begin()];
}

std::vector<double> Waveform::signal(const std::string& spec) const {
  if (std::find(names.begin(), names.end(), spec) != names.end()) return column(spec);

  std::size_t split = std::string::npos;
  int depth = 0;
  for (std::size_t i = 0; i < spec.size(); ++i) {
    if (spec[i] == '(') ++depth;
    if (spec[i] == ')') --depth;
    if (spec[i] != '-' || depth != 0 || i == 0) continue;
    if (split != std::string::npos) throw InputError("signal '" + spec + "' has more than one '-'");
    split = i;
  }
  if (split == std::string::npos) return column(spec);

  const auto& plus = column(spec.substr(0, split));
  const auto& minus = column(spec.substr(split + 1));
  std::vector<double> difference(plus.size());
  for (std::size_t i = 0; i < plus.size(); ++i) difference[i] = plus[i] - minus[i];
  return difference;
}

Waveform read_wrdata(const std::string& path) {
  std::ifstream file(path);
  if (!file) throw InputError(path + ": cannot open");

  // HEADER
  std::string line;
  if (!std::getline(file, line)) throw InputError(path + ": empty file");
  Waveform waveform;
  std::istringstream header(line);
  for (std::string name; header >> name;) waveform.names.push_back(name);
  if (waveform.names.size() < 2 || (waveform.names.front() != "time" && waveform.names.front() != "time_s"))
    throw InputError(path + ": first line is not a header 'time name ...' "
                     "(write with wr_singlescale and wr_vecnames set)");
  for (std::size_t i = 1; i < waveform.names.size(); ++i)
    if (std::count(waveform.names.begin(), waveform.names.end(), waveform.names[i]) > 1)
      throw InputError(path + ": column '" + waveform.names[i] + "' appears twice");

  // ROWS
  const std::size_t count = waveform.names.size();
  waveform.columns.resize(count);
  for (std::size_t number = 2; std::getline(file, line); ++number) {
    if (blank(line)) continue;
    const std::string where = path + ":" + std::to_string(number);
    const auto row = parse_row(line, count, where);
    auto& time = waveform.columns.front();
    if (!time.empty() && row.front() < time.back()) throw InputError(where + ": time goes backwards");
    for (std::size_t i = 0; i < count; ++i) waveform.columns[i].push_back(row[i]);
  }
  if (waveform.time().size() < 2) throw InputError(path + ": fewer than two rows of data");
  return waveform;
}

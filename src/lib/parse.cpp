#include "parse.hpp"

#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <sstream>

#include "input_error.hpp"

double parse_number(const std::string& text, const std::string& what) {
  errno = 0;
  char* end = nullptr;
  const double value = std::strtod(text.c_str(), &end);
  if (text.empty() || *end != '\0' || errno == ERANGE || !std::isfinite(value))
    throw InputError(what + ": '" + text + "' is not a finite number");
  return value;
}

std::vector<std::string> fields_of(const std::string& line) {
  std::istringstream stream(line.substr(0, line.find('#')));
  std::vector<std::string> fields;
  for (std::string field; stream >> field;) fields.push_back(field);
  return fields;
}

int parse_count(const std::string& text, const std::string& what) {
  errno = 0;
  char* end = nullptr;
  const long value = std::strtol(text.c_str(), &end, 10);
  if (text.empty() || *end != '\0' || errno == ERANGE || value < 0 || value > 1000000000)
    throw InputError(what + ": '" + text + "' is not a whole number");
  return static_cast<int>(value);
}

std::string plain_number(double value) {
  char text[32];
  if (value == std::floor(value) && std::fabs(value) < 9.2e18)
    std::snprintf(text, sizeof text, "%lld", static_cast<long long>(value));
  else
    std::snprintf(text, sizeof text, "%.6g", value);
  return text;
}

std::string printed(const char* format, double value) {
  char text[64];
  std::snprintf(text, sizeof text, format, value);
  return text;
}

double as_printed(const char* format, double value) { return std::strtod(printed(format, value).c_str(), nullptr); }

void for_each_line(const std::string& path,
                   const std::function<void(const std::vector<std::string>&, const std::string&)>& take) {
  std::ifstream file(path);
  if (!file) throw InputError(path + ": cannot open");
  std::string line;
  for (int number = 1; std::getline(file, line); ++number) {
    const auto words = fields_of(line);
    if (!words.empty()) take(words, path + ":" + std::to_string(number));
  }
}

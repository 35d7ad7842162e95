#include "flow_report.hpp"

#include <algorithm>
#include <fstream>
#include <regex>
#include <set>
#include <vector>

#include "input_error.hpp"
#include "parse.hpp"

namespace {

std::vector<std::string> lines_of(const std::string& path) {
  std::ifstream file(path);
  if (!file) throw InputError(path + ": cannot open");
  std::vector<std::string> lines;
  for (std::string line; std::getline(file, line);) lines.push_back(line);
  return lines;
}

const std::string number = R"(([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?))";

}  // namespace

CornerReport read_corner_report(const std::string& path) {
  static const std::regex slack("worst slack (max|min) " + number);
  static const std::regex rule_count("max (slew|cap|fanout) violation count ([0-9]+)");
  static const std::regex area("Design area " + number + R"( um\^2 )" + number + "% utilization\\.");
  static const std::regex cells_header(R"(Cell type report:\s+Count\s+Area)");
  static const std::regex cell_row(R"(\s+(\S.*\S)\s+([0-9]+)\s+)" + number);
  static const std::regex power_header(R"(Group\s+Internal\s+Switching\s+Leakage\s+Total)");
  static const std::regex power_units(R"(\s+Power\s+Power\s+Power\s+Power \(Watts\))");
  static const std::regex rule("-+");
  static const std::regex power_row(R"((\S+)\s+)" + number + R"(\s+)" + number + R"(\s+)" + number + R"(\s+)" +
                                    number + R"(\s+[0-9.]+%)");
  static const std::regex shares(R"((\s+[0-9.]+%){3})");

  CornerReport report;
  bool has_setup = false, has_hold = false, in_cells = false, in_power = false;
  std::set<std::string> rules;
  const auto lines = lines_of(path);
  for (std::size_t i = 0; i < lines.size(); ++i) {
    const std::string& line = lines[i];
    const std::string where = path + ":" + std::to_string(i + 1);
    std::smatch match;

    if (in_cells) {
      if (!std::regex_match(line, match, cell_row)) throw InputError(where + ": unparsed cell report line");
      const std::string kind = match[1];
      const int count = parse_count(match[2], where + " count");
      if (kind == "Total") {
        in_cells = false;
        report.has_cells = true;
      } else if (kind != "Fill cell") {
        report.cells += count;
      }
      continue;
    }

    if (in_power) {
      if (std::regex_match(line, rule) || std::regex_match(line, power_units)) continue;
      if (std::regex_match(line, shares) && report.has_power) {
        in_power = false;
        continue;
      }
      if (!std::regex_match(line, match, power_row)) throw InputError(where + ": unparsed power report line");
      if (match[1] == "Total") {
        report.power_w = parse_number(match[5], where + " total power");
        report.has_power = true;
      }
      continue;
    }

    if (std::regex_match(line, match, slack)) {
      const double value = parse_number(match[2], where + " slack");
      if (match[1] == "max") {
        if (has_setup) throw InputError(where + ": a second setup slack");
        report.setup_slack_ns = value;
        has_setup = true;
      } else {
        if (has_hold) throw InputError(where + ": a second hold slack");
        report.hold_slack_ns = value;
        has_hold = true;
      }
    } else if (std::regex_match(line, match, rule_count)) {
      if (!rules.insert(match[1]).second) throw InputError(where + ": a second max " + std::string(match[1]) + " count");
      report.rule_violations += parse_count(match[2], where + " violations");
    } else if (std::regex_match(line, match, area)) {
      report.area_um2 = parse_number(match[1], where + " area");
      report.utilisation_pct = parse_number(match[2], where + " utilisation");
      report.has_area = true;
    } else if (std::regex_match(line, cells_header)) {
      in_cells = true;
    } else if (std::regex_match(line, power_header)) {
      in_power = true;
    } else {
      throw InputError(where + ": unparsed line");
    }
  }

  if (in_cells) throw InputError(path + ": the cell report has no Total line");
  if (in_power && !report.has_power) throw InputError(path + ": the power report has no Total line");
  if (!has_setup) throw InputError(path + ": no setup slack (worst slack max)");
  if (!has_hold) throw InputError(path + ": no hold slack (worst slack min)");
  if (rules.size() != 3) throw InputError(path + ": needs the max slew, cap and fanout violation counts");
  return report;
}

int route_violations(const std::string& log_path) {
  static const std::regex count(R"(\[INFO DRT-0199\]\s+Number of violations = ([0-9]+)\.)");
  static const std::regex complete(R"(\[INFO DRT-0198\] Complete detail routing\.)");
  int last = -1;
  bool completed = false;
  for (const auto& line : lines_of(log_path)) {
    std::smatch match;
    if (std::regex_match(line, match, count)) {
      if (completed) throw InputError(log_path + ": a violation count after the end of detailed routing");
      last = parse_count(match[1], log_path + " violations");
    } else if (std::regex_search(line, complete)) {
      completed = true;
    }
  }
  if (!completed) throw InputError(log_path + ": detailed routing did not complete");
  if (last < 0) throw InputError(log_path + ": no violation count");
  return last;
}

FlowFigures flow_figures(const CornerReport& slow, const CornerReport& fast, const CornerReport& typical,
                         int violations) {
  if (!typical.has_power) throw InputError("the typical report has no power");
  if (!typical.has_area) throw InputError("the typical report has no design area");
  if (!typical.has_cells) throw InputError("the typical report has no cell report");
  if (violations < 0) throw InputError("negative violation count");
  return {std::min(slow.setup_slack_ns, fast.setup_slack_ns),
          std::min(slow.hold_slack_ns, fast.hold_slack_ns),
          violations,
          slow.rule_violations + fast.rule_violations,
          typical.power_w * 1e3,
          typical.area_um2,
          typical.utilisation_pct,
          typical.cells};
}

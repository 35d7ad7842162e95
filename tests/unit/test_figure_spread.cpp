#include <cmath>
#include <string>
#include <vector>

#include "check.hpp"
#include "seed_spread.hpp"
#include "tool_run.hpp"

namespace {

ToolRun pllmeasure(const std::string& arguments) { return run_tool("pllmeasure", arguments); }

std::string logs(const std::vector<std::string>& names) {
  std::string text;
  for (const auto& name : names) text += " '" + case_path(name) + "'";
  return text;
}

std::vector<std::string> paths(const std::vector<std::string>& names) {
  std::vector<std::string> result;
  for (const auto& name : names) result.push_back(case_path(name));
  return result;
}

const std::vector<std::string> three_runs = {"figures_run_1.txt", "figures_run_2.txt", "figures_run_3.txt"};

std::vector<std::string> with(std::vector<std::string> names, const std::string& extra, bool first) {
  names.insert(first ? names.begin() : names.end(), extra);
  return names;
}

void expect_failure(const std::vector<std::string>& names, int line) {
  const auto run = pllmeasure("figure-spread" + logs(names));
  check::expect(run.status == 2 && run.output.empty(), __FILE__, line,
                "pllmeasure figure-spread" + logs(names) + " exits 2 with nothing on stdout (status " +
                    std::to_string(run.status) + ")");
}

}  // namespace

int main() {
  // KNOWN ANSWER
  // up_latch_ps 150 160 152: mean 154, sigma sqrt(56 / 2), worst in the middle run
  // on_skew_ps -4 2 8: mean 2, sigma 6, worst in the last run
  // charge_fc -3 0.5 1: mean -0.5, sigma sqrt(9.5 / 2), worst negative and in the first run
  const auto spreads = figure_spreads(paths(three_runs));
  CHECK(spreads.size() == 3);
  CHECK(spreads[0].name == "up_latch_ps");
  CHECK(spreads[1].name == "on_skew_ps");
  CHECK(spreads[2].name == "charge_fc");
  CHECK(spreads[0].spread.count == 3);
  CHECK_NEAR(spreads[0].spread.mean, 154.0, 1e-9);
  CHECK_NEAR(spreads[0].spread.sigma, std::sqrt(28.0), 1e-9);
  CHECK_NEAR(spreads[0].spread.worst, 160.0, 0);
  CHECK_NEAR(spreads[1].spread.mean, 2.0, 1e-12);
  CHECK_NEAR(spreads[1].spread.sigma, 6.0, 1e-12);
  CHECK_NEAR(spreads[1].spread.worst, 8.0, 0);
  CHECK_NEAR(spreads[2].spread.mean, -0.5, 1e-12);
  CHECK_NEAR(spreads[2].spread.sigma, std::sqrt(4.75), 1e-12);
  CHECK_NEAR(spreads[2].spread.worst, -3.0, 0);

  // WORST IN EITHER ORDER
  const auto reversed = figure_spreads(paths({"figures_run_3.txt", "figures_run_2.txt", "figures_run_1.txt"}));
  CHECK(reversed[0].name == "charge_fc");
  CHECK_NEAR(reversed[0].spread.worst, -3.0, 0);
  CHECK_NEAR(reversed[1].spread.worst, 160.0, 0);
  CHECK_NEAR(reversed[2].spread.worst, 8.0, 0);
  CHECK_NEAR(reversed[2].spread.sigma, 6.0, 1e-12);

  // BAD LOGS
  for (bool first : {false, true}) {
    CHECK_THROWS(figure_spreads(paths(with(three_runs, "figures_missing.txt", first))));
    CHECK_THROWS(figure_spreads(paths(with(three_runs, "figures_extra.txt", first))));
    CHECK_THROWS(figure_spreads(paths(with(three_runs, "figures_garbled.txt", first))));
    CHECK_THROWS(figure_spreads(paths(with(three_runs, "figures_nan.txt", first))));
    CHECK_THROWS(figure_spreads(paths(with(three_runs, "figures_twice.txt", first))));
    CHECK_THROWS(figure_spreads(paths(with(three_runs, "figures_empty.txt", first))));
    CHECK_THROWS(figure_spreads(paths(with(three_runs, "no_such_log.txt", first))));
  }
  CHECK_THROWS(figure_spreads(paths({"figures_empty.txt", "figures_empty.txt"})));
  CHECK_THROWS(figure_spreads(paths({"figures_run_1.txt"})));
  CHECK_THROWS(figure_spreads({}));

  // TOOL
  const auto run = pllmeasure("figure-spread" + logs(three_runs));
  const std::string expected =
      "# figure       n         mean        sigma        worst\n"
      "up_latch_ps    3       154.00         5.29       160.00\n"
      "on_skew_ps     3         2.00         6.00         8.00\n"
      "charge_fc      3        -0.50         2.18        -3.00\n";
  check::expect(run.status == 0 && run.output == expected, __FILE__, __LINE__,
                "figure-spread of three runs gave (status " + std::to_string(run.status) + ")\n" + run.output);

  const auto backwards = pllmeasure("figure-spread" + logs({"figures_run_3.txt", "figures_run_2.txt",
                                                            "figures_run_1.txt"}));
  check::expect(backwards.status == 0 && backwards.output.find("\ncharge_fc      3        -0.50         2.18"
                                                               "        -3.00\n") != std::string::npos,
                __FILE__, __LINE__, "figure-spread in reverse order gave\n" + backwards.output);

  for (bool first : {false, true}) {
    expect_failure(with(three_runs, "figures_missing.txt", first), __LINE__);
    expect_failure(with(three_runs, "figures_extra.txt", first), __LINE__);
    expect_failure(with(three_runs, "figures_garbled.txt", first), __LINE__);
    expect_failure(with(three_runs, "figures_twice.txt", first), __LINE__);
    expect_failure(with(three_runs, "no_such_log.txt", first), __LINE__);
  }
  expect_failure({"figures_run_1.txt"}, __LINE__);
  expect_failure({}, __LINE__);
  check::expect(pllmeasure("figure-spread" + logs(three_runs) + " --from 1").status == 2, __FILE__, __LINE__,
                "figure-spread refuses an option");

  return check::finish();
}

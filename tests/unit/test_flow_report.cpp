#include "check.hpp"
#include "flow_report.hpp"
#include "tool_run.hpp"

int main() {
  // TYPICAL CORNER
  const auto typical = read_corner_report(case_path("flow_typical.txt"));
  CHECK_NEAR(typical.setup_slack_ns, 2.9673, 1e-9);
  CHECK_NEAR(typical.hold_slack_ns, 0.1559, 1e-9);
  CHECK(typical.has_area && typical.has_cells && typical.has_power);
  CHECK_NEAR(typical.area_um2, 17456.0, 1e-9);
  CHECK_NEAR(typical.utilisation_pct, 43.0, 1e-9);
  CHECK(typical.cells == 7817 - 6589);
  CHECK_NEAR(typical.power_w, 1.542775e-3, 1e-12);

  // WORST OF SLOW AND FAST, IN BOTH ORDERS
  const auto slow = read_corner_report(case_path("flow_slow.txt"));
  const auto fast = read_corner_report(case_path("flow_fast.txt"));
  CHECK(!slow.has_power && !slow.has_area && !slow.has_cells);
  const auto figures = flow_figures(slow, fast, typical, 0);
  CHECK_NEAR(figures.setup_slack_ns, 1.25, 1e-9);
  CHECK_NEAR(figures.hold_slack_ns, -0.02, 1e-9);
  CHECK_NEAR(figures.power_mw, 1.542775, 1e-9);
  CHECK(figures.cells == 1228);
  CHECK(slow.rule_violations == 1 && fast.rule_violations == 2);
  CHECK(figures.rule_violations == 3);
  const auto swapped = flow_figures(fast, slow, typical, 0);
  CHECK_NEAR(swapped.setup_slack_ns, 1.25, 1e-9);
  CHECK_NEAR(swapped.hold_slack_ns, -0.02, 1e-9);

  // ROUTER LOG
  // The last iteration counts, not the cleanest one.
  CHECK(route_violations(case_path("flow_route.log")) == 7);

  // MISSING OR GARBLED
  CHECK_THROWS(read_corner_report(case_path("flow_missing.txt")));
  CHECK_THROWS(read_corner_report(case_path("flow_no_hold.txt")));
  CHECK_THROWS(read_corner_report(case_path("flow_unparsed.txt")));
  CHECK_THROWS(read_corner_report(case_path("flow_no_cap_count.txt")));
  CHECK_THROWS(read_corner_report(case_path("flow_cells_no_total.txt")));
  CHECK_THROWS(read_corner_report(case_path("flow_power_garbled.txt")));
  CHECK_THROWS(route_violations(case_path("flow_route_unfinished.log")));
  CHECK_THROWS(route_violations(case_path("flow_missing.log")));
  CHECK_THROWS(flow_figures(slow, fast, slow, 0));

  // THE TOOL
  const std::string reports = " --slow " + case_path("flow_slow.txt") + " --fast " + case_path("flow_fast.txt") +
                              " --route " + case_path("flow_route.log");
  const auto run = run_tool("pllmeasure", "flow" + reports + " --typical " + case_path("flow_typical.txt"));
  CHECK(run.status == 0);
  CHECK_NEAR(figure(run, "setup_slack_ns"), 1.25, 1e-9);
  CHECK_NEAR(figure(run, "hold_slack_ns"), -0.02, 1e-9);
  CHECK_NEAR(figure(run, "route_violations"), 7, 0);
  CHECK_NEAR(figure(run, "rule_violations"), 3, 0);
  CHECK_NEAR(figure(run, "power_mw"), 1.542775, 1e-9);
  CHECK_NEAR(figure(run, "cells"), 1228, 0);
  const auto garbled = run_tool("pllmeasure", "flow" + reports + " --typical " + case_path("flow_power_garbled.txt"));
  CHECK(garbled.status == 2 && garbled.output.empty());
  const auto missing = run_tool("pllmeasure", "flow" + reports);
  CHECK(missing.status == 2 && missing.output.empty());

  return check::finish();
}

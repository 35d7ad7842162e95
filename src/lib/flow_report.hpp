#pragma once

#include <string>

// What report.tcl writes at one corner: the worst slacks always, and at the
// typical corner the area, cells and power too.
struct CornerReport {
  double setup_slack_ns = 0.0;
  double hold_slack_ns = 0.0;
  int rule_violations = 0;       // max slew, capacitance and fanout
  bool has_area = false;
  double area_um2 = 0.0;         // standard cells, fill left out
  double utilisation_pct = 0.0;
  bool has_cells = false;
  int cells = 0;                 // fill cells left out
  bool has_power = false;
  double power_w = 0.0;
};

CornerReport read_corner_report(const std::string& path);

// Violations left after the detailed router's last iteration, from its log
int route_violations(const std::string& log_path);

struct FlowFigures {
  double setup_slack_ns;  // worse of the slow and fast corners
  double hold_slack_ns;
  int route_violations;
  int rule_violations;    // slow and fast corners together
  double power_mw;        // typical corner
  double area_um2;
  double utilisation_pct;
  int cells;
};

FlowFigures flow_figures(const CornerReport& slow, const CornerReport& fast, const CornerReport& typical,
                         int violations);

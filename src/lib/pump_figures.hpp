#pragma once

#include <string>
#include <vector>

// LEVELS AND DECK TIMES
struct PumpLevels {
  double low;   // V, the margin above ground
  double mid;   // vdd / 2
  double high;  // vdd less the margin
};

struct PwlPoint {
  double time;  // s
  bool high;
};

struct Window {
  double from;  // s
  double to;
};

PumpLevels pump_levels(double vdd, double margin);

// steps + 1 levels from the margin to vdd less the margin, evenly spaced
std::vector<double> control_sweep(double vdd, double margin, int steps);

// Source shifts that put the offset at the centre for two cycles, then one step
// below it, at it and one step above it
std::vector<double> staircase_shifts(double first_offset_ps, double centre_ps, double step_ps);

// A comma-separated list of shifts in ps, one a reference cycle
std::vector<double> parse_shifts(const std::string& text);

// Four points a cycle: the rising ramp at start + k period + shift, the falling
// one half a period later
std::vector<PwlPoint> reference_pwl(const std::vector<double>& shifts_ps, double start, double period, double ramp);

// From lead before reference edge k to lead before edge k + 1
Window cycle_window(int cycle, double period, double lead);

// STAIRCASE FIT
struct StaircaseCycle {
  double offset_ps;    // feedback edge less reference edge
  double charge_fc;    // net pump charge over the cycle
  double ripple_i_mv;  // vctrl ripple at the reference frequency, in phase
  double ripple_q_mv;  // and in quadrature
  double both_on_ps;   // both switches on
};

struct StaircaseFit {
  double zero_ps;     // offset of zero net charge
  double icp_ua;      // slope of the charge
  double ripple_mv;   // ripple amplitude at the zero
  double both_on_ps;  // at the zero
};

// Lines "cycle k offset_ps charge_fc ripple_i_mv ripple_q_mv both_on_ps"
std::vector<StaircaseCycle> read_staircase(const std::string& path);

// A least-squares line through the cycles for each figure, read at the offset
// where the charge line crosses zero. Needs at least three cycles.
StaircaseFit fit_staircase(const std::vector<StaircaseCycle>& cycles);

bool zero_inside(double zero_ps, double centre_ps, double step_ps);  // within 2.5 steps

// VARACTOR GAIN
struct GainPoint {
  double vctrl;        // V
  double capacitance;  // F, one side of the tank
};

struct VaractorGain {
  double kvco;   // Hz/V
  double vctrl;  // V, middle of the steepest interval
};

// The "gain_point vctrl c_side" lines of a log
std::vector<GainPoint> read_gain_points(const std::string& path);

// The largest positive local gain between adjacent points, for a coil of the
// given inductance at the given frequency
VaractorGain largest_gain(const std::vector<GainPoint>& points, double inductance, double frequency);

// SPURS
struct PumpLevel {
  std::string name;
  double zero_ps;
  double icp_ua;
  double ripple_mv;
  double both_on_ps;
};

struct PumpFigures {
  std::vector<double> spur_dbc;  // one a level
  double worst_error_ps;         // largest |zero_ps|
  double worst_spur_dbc;
};

// Lines "name zero_ps icp_ua ripple_mv both_on_ps"
std::vector<PumpLevel> read_pump_levels(const std::string& path);

// Reference sidebands of a ripple of that amplitude on vctrl, by narrow-band FM
double spur_dbc(double kvco_mhz_v, double ripple_mv, double reference_hz);

PumpFigures pump_figures(const std::vector<PumpLevel>& levels, double kvco_mhz_v, double reference_hz);

// The zero at one vctrl, on the polynomial through every level's zero. The
// levels give each table row's vctrl in order, and vctrl must lie within them.
double zero_at(const std::vector<PumpLevel>& levels, const std::vector<double>& vctrl_levels, double vctrl);

#include <cmath>
#include <string>
#include <vector>

#include "check.hpp"
#include "parse.hpp"
#include "pump_figures.hpp"
#include "tool_run.hpp"

namespace {

ToolRun pllmeasure(const std::string& arguments) { return run_tool("pllmeasure", arguments); }

std::string quoted(const std::string& name) { return "'" + case_path(name) + "'"; }

void expect_output(const std::string& arguments, const std::string& expected, int line) {
  const auto run = pllmeasure(arguments);
  check::expect(run.status == 0 && run.output == expected, __FILE__, line,
                "pllmeasure " + arguments + " prints\n" + expected + "but gave (status " + std::to_string(run.status) +
                    ")\n" + run.output);
}

void expect_failure(const std::string& arguments, int line) {
  const auto run = pllmeasure(arguments);
  check::expect(run.status == 2 && run.output.empty(), __FILE__, line,
                "pllmeasure " + arguments + " exits 2 with nothing on stdout (status " + std::to_string(run.status) +
                    ")");
}

std::vector<GainPoint> gain_points(const std::vector<double>& capacitances) {
  std::vector<GainPoint> points;
  for (std::size_t k = 0; k < capacitances.size(); ++k) points.push_back({0.3 + 0.1 * k, capacitances[k]});
  return points;
}

}  // namespace

int main() {
  const double pi = 3.141592653589793;

  // STAIRCASE ON EXACT LINES
  // Charge 0.18 fC/ps (offset - 2 ps): the zero is at 2 ps and the pump gives
  // 180 uA. At 2 ps the ripple parts are 0.12 and 0.16 mV, 0.2 mV in all, and
  // both switches are on for 350.8 ps.
  const auto cycles = read_staircase(case_path("pump_staircase.txt"));
  CHECK(cycles.size() == 3);
  const auto fit = fit_staircase(cycles);
  CHECK_NEAR(fit.zero_ps, 2.0, 1e-9);
  CHECK_NEAR(fit.icp_ua, 180.0, 1e-9);
  CHECK_NEAR(fit.ripple_mv, 0.2, 1e-12);
  CHECK_NEAR(fit.both_on_ps, 350.8, 1e-9);

  // Swapped inputs reverse the charge: same zero, negative current.
  auto reversed = cycles;
  for (auto& cycle : reversed) cycle.charge_fc = -cycle.charge_fc;
  CHECK_NEAR(fit_staircase(reversed).zero_ps, 2.0, 1e-9);
  CHECK_NEAR(fit_staircase(reversed).icp_ua, -180.0, 1e-9);

  // OFF THE LINE
  // Charges 0, 2 and 1 fC at -10, 0 and 10 ps: the least-squares slope is
  // 0.05 fC/ps through the mean of 1 fC, so the zero is at -20 ps.
  const std::vector<StaircaseCycle> scattered = {
      {-10, 0, 0.1, 0, 300}, {0, 2, 0.1, 0, 300}, {10, 1, 0.1, 0, 300}};
  CHECK_NEAR(fit_staircase(scattered).zero_ps, -20.0, 1e-9);
  CHECK_NEAR(fit_staircase(scattered).icp_ua, 50.0, 1e-9);
  CHECK_NEAR(fit_staircase(scattered).ripple_mv, 0.1, 1e-12);

  // BAD STAIRCASES
  CHECK_THROWS(read_staircase(case_path("missing.txt")));
  CHECK_THROWS(read_staircase(case_path("pump_staircase_garbled.txt")));
  CHECK_THROWS(fit_staircase(read_staircase(case_path("pump_staircase_short.txt"))));
  CHECK_THROWS(fit_staircase({{5, -1, 0, 0, 300}, {5, 0, 0, 0, 300}, {5, 1, 0, 0, 300}}));
  CHECK_THROWS(fit_staircase({{-10, 1, 0, 0, 300}, {0, 1, 0, 0, 300}, {10, 1, 0, 0, 300}}));

  // ZERO INSIDE THE STAIRCASE
  // Within 2.5 steps of 10 ps either side of -5 ps
  CHECK(zero_inside(19.9, -5, 10));
  CHECK(!zero_inside(20.0, -5, 10));
  CHECK(zero_inside(-29.9, -5, 10));
  CHECK(!zero_inside(-30.1, -5, 10));

  // DECK VALUES
  const auto levels = pump_levels(1.2, 0.3);
  CHECK_NEAR(levels.low, 0.3, 0);
  CHECK_NEAR(levels.mid, 0.6, 1e-15);
  CHECK_NEAR(levels.high, 0.9, 1e-15);
  CHECK_THROWS(pump_levels(1.2, 0.6));
  CHECK_THROWS(pump_levels(1.2, 0.0));

  const auto sweep = control_sweep(1.2, 0.3, 12);
  CHECK(sweep.size() == 13);
  CHECK_NEAR(sweep.front(), 0.3, 1e-15);
  CHECK_NEAR(sweep[1], 0.35, 1e-15);
  CHECK_NEAR(sweep.back(), 0.9, 1e-15);
  CHECK_THROWS(control_sweep(1.2, 0.3, 0));

  // Offset at -5 ps from a first offset of -26 ps: shifts of -21 ps, then 10 ps either way
  const auto shifts = staircase_shifts(-26.0, -5.0, 10.0);
  CHECK(shifts.size() == 5);
  CHECK_NEAR(shifts[0], -21.0, 1e-12);
  CHECK_NEAR(shifts[1], -21.0, 1e-12);
  CHECK_NEAR(shifts[2], -11.0, 1e-12);
  CHECK_NEAR(shifts[3], -21.0, 1e-12);
  CHECK_NEAR(shifts[4], -31.0, 1e-12);

  const auto pwl = reference_pwl(parse_shifts("0,100"), 2e-9, 5e-9, 150e-12);
  CHECK(pwl.size() == 8);
  CHECK_NEAR(pwl[0].time, 2e-9, 1e-21);
  CHECK(!pwl[0].high);
  CHECK_NEAR(pwl[1].time, 2.15e-9, 1e-21);
  CHECK(pwl[1].high);
  CHECK_NEAR(pwl[3].time, 4.65e-9, 1e-21);
  CHECK(!pwl[3].high);
  CHECK_NEAR(pwl[4].time, 7.1e-9, 1e-21);
  CHECK_NEAR(pwl[6].time, 9.6e-9, 1e-21);
  CHECK_THROWS(parse_shifts(""));
  CHECK_THROWS(parse_shifts("1,,2"));
  CHECK_THROWS(parse_shifts("1,"));
  CHECK_THROWS(parse_shifts("1;2"));
  CHECK_THROWS(reference_pwl({0}, 2e-9, 5e-9, 3e-9));

  const auto window = cycle_window(2, 5e-9, 0.4e-9);
  CHECK_NEAR(window.from, 9.6e-9, 1e-21);
  CHECK_NEAR(window.to, 14.6e-9, 1e-21);

  CHECK(plain_number(0.65167246 / 2) == "0.325836");
  CHECK(plain_number(1.0) == "1");
  CHECK(plain_number(-3.0) == "-3");
  CHECK(plain_number(2.5) == "2.5");
  CHECK(plain_number(1234567.5) == "1.23457e+06");

  // VARACTOR GAIN
  // Slopes of -100, -200 and -50 fF/V a side: the steepest gives
  // pi^2 f^3 L 200 fF/V, at 0.45 V.
  const double steepest = pi * pi * std::pow(6.56e9, 3) * 1e-9 * 200e-15;
  const auto middle = largest_gain(read_gain_points(case_path("pump_gain.log")), 1e-9, 6.56e9);
  CHECK_NEAR(middle.kvco, steepest, 10.0);
  CHECK_NEAR(middle.vctrl, 0.45, 1e-12);

  const auto first = largest_gain(gain_points({500e-15, 300e-15, 290e-15, 200e-15}), 1e-9, 6.56e9);
  CHECK_NEAR(first.kvco, 10 * steepest, 100.0);
  CHECK_NEAR(first.vctrl, 0.35, 1e-12);
  const auto last = largest_gain(gain_points({500e-15, 490e-15, 480e-15, 280e-15}), 1e-9, 6.56e9);
  CHECK_NEAR(last.kvco, 10 * steepest, 100.0);
  CHECK_NEAR(last.vctrl, 0.55, 1e-12);

  CHECK_THROWS(largest_gain(gain_points({500e-15, 510e-15, 520e-15}), 1e-9, 6.56e9));
  CHECK_THROWS(largest_gain(gain_points({500e-15}), 1e-9, 6.56e9));
  CHECK_THROWS(largest_gain({{0.4, 500e-15}, {0.3, 490e-15}}, 1e-9, 6.56e9));
  CHECK_THROWS(largest_gain(gain_points({500e-15, 490e-15}), 0.0, 6.56e9));
  CHECK_THROWS(read_gain_points(case_path("pump_gain_garbled.log")));
  CHECK_THROWS(read_gain_points(case_path("missing.log")));

  // SPURS
  // 500 MHz/V and 0.2 mV at 200 MHz: a sideband of 2.5e-4, -72.04 dBc
  CHECK_NEAR(spur_dbc(500, 0.2, 200e6), -72.0411998266, 1e-9);
  CHECK_NEAR(spur_dbc(500, 0.4, 200e6), -66.0205999133, 1e-9);
  CHECK_THROWS(spur_dbc(500, 0.0, 200e6));
  CHECK_THROWS(spur_dbc(0.0, 0.2, 200e6));

  // Worst error first and spur in the middle, then both last
  const auto table = read_pump_levels(case_path("pump_levels.txt"));
  CHECK(table.size() == 3);
  CHECK(table[1].name == "mid");
  const auto figures = pump_figures(table, 500, 200e6);
  CHECK(figures.spur_dbc.size() == 3);
  CHECK_NEAR(figures.spur_dbc[0], -78.0617997398, 1e-9);
  CHECK_NEAR(figures.worst_error_ps, 5.0, 1e-12);
  CHECK_NEAR(figures.worst_spur_dbc, -68.5193746454, 1e-9);
  const std::vector<PumpLevel> rising = {{"a", 1.0, 180, 0.1, 350}, {"b", -2.0, 180, 0.2, 350}, {"c", 3.0, 180, 0.3, 350}};
  CHECK_NEAR(pump_figures(rising, 500, 200e6).worst_error_ps, 3.0, 1e-12);
  CHECK_NEAR(pump_figures(rising, 500, 200e6).worst_spur_dbc, -68.5193746454, 1e-9);

  // ZERO AT THE LOCK VCTRL
  // Zeros on a line of 20 ps/V give 1 ps at 0.45 V, in any order of the
  // levels. The table's zeros (-5, 3 and 4 ps) lie on a parabola through 1.11 ps
  // at 0.5 V, and each level gives back its own zero.
  const std::vector<PumpLevel> line = {{"0p3", -4.0, 180, 0.1, 350}, {"mid", 2.0, 180, 0.1, 350},
                                       {"high", 8.0, 180, 0.1, 350}};
  CHECK_NEAR(zero_at(line, {0.3, 0.6, 0.9}, 0.45), -1.0, 1e-12);
  const std::vector<PumpLevel> reordered = {line[2], line[0], line[1]};
  CHECK_NEAR(zero_at(reordered, {0.9, 0.3, 0.6}, 0.45), -1.0, 1e-12);
  CHECK_NEAR(zero_at(table, {0.3, 0.6, 0.9}, 0.5), 10.0 / 9.0, 1e-12);
  CHECK_NEAR(zero_at(table, {0.3, 0.6, 0.9}, 0.9), 4.0, 1e-12);
  CHECK_NEAR(zero_at(table, {0.3, 0.6, 0.9}, 0.3), -5.0, 1e-12);
  CHECK_THROWS(zero_at(table, {0.3, 0.6, 0.9}, 0.95));
  CHECK_THROWS(zero_at(table, {0.3, 0.6}, 0.5));
  CHECK_THROWS(zero_at(table, {0.3, 0.6, 0.6}, 0.5));
  CHECK_THROWS(zero_at({}, {}, 0.5));

  CHECK_THROWS(read_pump_levels(case_path("pump_levels_garbled.txt")));
  CHECK_THROWS(read_pump_levels(case_path("missing.txt")));
  CHECK_THROWS(pump_figures({}, 500, 200e6));

  // TOOL
  expect_output("pump-levels --vdd 1.2 --margin 0.3", "0.3 0.6000 0.9000\n", __LINE__);
  expect_output("vctrl-sweep --vdd 1.26 --margin 0.3 --steps 4", "0.3000 0.4650 0.6300 0.7950 0.9600 \n", __LINE__);
  expect_output("staircase-shifts --first -26.144 --centre -5 --step 10", "-21.14,-21.14,-11.14,-21.14,-31.14\n",
                __LINE__);
  expect_output("reference-pwl 0,-1500 --start 2e-9 --period 5e-9 --ramp 150e-12",
                "0 0 2.00000e-09 0 2.15000e-09 {vdd} 4.50000e-09 {vdd} 4.65000e-09 0"
                " 5.50000e-09 0 5.65000e-09 {vdd} 8.00000e-09 {vdd} 8.15000e-09 0\n",
                __LINE__);
  expect_output("cycle-windows --cycles '2 4' --period 5e-9 --lead 0.4e-9",
                "2 9.60000e-09 1.46000e-08\n4 1.96000e-08 2.46000e-08\n", __LINE__);
  expect_output("staircase-fit " + quoted("pump_staircase.txt") + " --centre -5 --step 10",
                "zero_ps = 2.000\nicp_ua = 180.00\nripple_mv = 0.2000\nboth_on_ps = 350.8\nzero_inside = 1\n", __LINE__);
  expect_output("staircase-fit " + quoted("pump_staircase.txt") + " --centre 30 --step 10",
                "zero_ps = 2.000\nicp_ua = 180.00\nripple_mv = 0.2000\nboth_on_ps = 350.8\nzero_inside = 0\n", __LINE__);
  expect_output("drive-amplitude --swing 0.65167246", "0.325836\n", __LINE__);
  expect_output("drive-amplitude --swing 2", "1\n", __LINE__);
  expect_output("varactor-gain " + quoted("pump_gain.log") + " --inductance 1e-9 --freq 6.56e9 --points 4",
                "kvco_max_mhz_v = 557.2\nkvco_max_vctrl = 0.450\n", __LINE__);
  expect_output("pump-figures " + quoted("pump_levels.txt") + " --kvco 500 --ref 200e6",
                "static_error_ps_0p3 = -5.00\nspur_dbc_0p3 = -78.06\nicp_ua_0p3 = 180.0\n"
                "ripple_mv_0p3 = 0.1000\nboth_on_ps_0p3 = 350.0\n"
                "static_error_ps_mid = 3.00\nspur_dbc_mid = -68.52\nicp_ua_mid = 175.4\n"
                "ripple_mv_mid = 0.3000\nboth_on_ps_mid = 349.5\n"
                "static_error_ps_high = 4.00\nspur_dbc_high = -72.04\nicp_ua_high = 170.0\n"
                "ripple_mv_high = 0.2000\nboth_on_ps_high = 348.1\n"
                "static_error_ps = 5.00\nspur_dbc = -68.52\n",
                __LINE__);

  expect_output("zero-at " + quoted("pump_levels.txt") + " --levels '0.3 0.6000 0.9000' --vctrl 0.5",
                "static_error_nomismatch_ps = 1.11\n", __LINE__);

  expect_failure("pump-levels --vdd 1.2", __LINE__);
  expect_failure("zero-at " + quoted("pump_levels.txt") + " --levels '0.3 0.6' --vctrl 0.5", __LINE__);
  expect_failure("zero-at " + quoted("pump_levels.txt") + " --levels '0.3 0.6 0.9' --vctrl 0.2", __LINE__);
  expect_failure("zero-at " + quoted("pump_levels.txt") + " --levels '0.3 x 0.9' --vctrl 0.5", __LINE__);
  expect_failure("zero-at " + quoted("pump_levels_garbled.txt") + " --levels '0.3 0.6 0.9' --vctrl 0.5", __LINE__);
  expect_failure("zero-at " + quoted("pump_levels.txt") + " --levels '0.3 0.6 0.9'", __LINE__);
  expect_failure("pump-levels --vdd 0.5 --margin 0.3", __LINE__);
  expect_failure("vctrl-sweep --vdd 1.2 --margin 0.3 --steps 2.5", __LINE__);
  expect_failure("staircase-shifts --first x --centre -5 --step 10", __LINE__);
  expect_failure("reference-pwl 0,,1 --start 2e-9 --period 5e-9 --ramp 150e-12", __LINE__);
  expect_failure("cycle-windows --cycles '' --period 5e-9 --lead 0.4e-9", __LINE__);
  expect_failure("cycle-windows --cycles '2 x' --period 5e-9 --lead 0.4e-9", __LINE__);
  expect_failure("staircase-fit " + quoted("pump_staircase_garbled.txt") + " --centre -5 --step 10", __LINE__);
  expect_failure("staircase-fit " + quoted("pump_staircase_short.txt") + " --centre -5 --step 10", __LINE__);
  expect_failure("staircase-fit " + quoted("missing.txt") + " --centre -5 --step 10", __LINE__);
  expect_failure("staircase-fit " + quoted("pump_staircase.txt"), __LINE__);
  expect_failure("drive-amplitude --swing -1", __LINE__);
  expect_failure("varactor-gain " + quoted("pump_gain.log") + " --inductance 1e-9 --freq 6.56e9 --points 13", __LINE__);
  expect_failure("varactor-gain " + quoted("pump_gain.log") + " --inductance '' --freq 6.56e9 --points 4", __LINE__);
  expect_failure("varactor-gain " + quoted("pump_gain_garbled.log") + " --inductance 1e-9 --freq 6.56e9 --points 4",
                 __LINE__);
  expect_failure("pump-figures " + quoted("pump_levels_garbled.txt") + " --kvco 500 --ref 200e6", __LINE__);
  expect_failure("pump-figures " + quoted("pump_levels.txt") + " --kvco 0 --ref 200e6", __LINE__);

  return check::finish();
}

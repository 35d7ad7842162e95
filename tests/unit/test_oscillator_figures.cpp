#include <unistd.h>

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <iterator>

#include "check.hpp"
#include "parse.hpp"
#include "oscillator_figures.hpp"
#include "tool_run.hpp"

namespace {

std::string folder;

std::string table(const std::string& name, const std::string& text) {
  const std::string path = folder + "/" + name;
  std::ofstream(path) << text;
  return path;
}

std::string contents(const std::string& path) {
  std::ifstream file(path);
  return {std::istreambuf_iterator<char>(file), std::istreambuf_iterator<char>()};
}

ToolRun pllmeasure(const std::string& arguments) { return run_tool("pllmeasure", arguments); }

}  // namespace

int main() {
  char pattern[] = "/tmp/test_oscillator_figures_XXXXXX";
  CHECK(mkdtemp(pattern) != nullptr);
  folder = pattern;

  // NUMBER TEXT
  CHECK(six_digits(6.400009364e9) == 6.40001e9);
  CHECK(six_digit_text(1234567.0) == "1.23457e+06");
  CHECK(plain_number(1234567.0) == "1234567");
  CHECK(plain_number(0.0) == "0");
  CHECK(plain_number(10.0) == "10");
  CHECK(plain_number(2.5e-30) == "2.5e-30");
  CHECK(plain_number(7.5) == "7.5");

  // PUSHING POINT
  // Band 5 spans 6.30 to 6.50 GHz and puts 6.4 GHz at 0.3 + 0.5 x 0.6 = 0.6 V,
  // band 6 spans 6.35 to 6.55 GHz and puts it at 0.45 V. Band 7 falls with
  // vctrl and band 4 lies above, so neither holds 6.4 GHz.
  const std::vector<BandEnds> bands = {{4, 6.45e9, 6.6e9}, {5, 6.3e9, 6.5e9}, {6, 6.35e9, 6.55e9}, {7, 6.5e9, 6.3e9}};
  for (const auto& order : {bands, std::vector<BandEnds>(bands.rbegin(), bands.rend())}) {
    const auto point = pushing_point(order, 0.3, 0.9, 6.4e9, 0.6);
    CHECK(point.band == 5);
    CHECK_NEAR(point.vctrl, 0.6, 1e-12);
  }
  const auto off_centre = pushing_point(bands, 0.3, 0.9, 6.4e9, 0.45);
  CHECK(off_centre.band == 6);
  CHECK_NEAR(off_centre.vctrl, 0.45, 1e-12);
  CHECK_THROWS(pushing_point(bands, 0.3, 0.9, 6.7e9, 0.6));
  CHECK_THROWS(read_band_ends(case_path("bands_garbled.txt")));
  CHECK_THROWS(read_band_ends(table("bands_short.txt", "0 6.5e9 6.7e9\n1 6.4e9\n")));

  // OSCILLATOR RUNS
  std::vector<VcoRun> runs = {
      {0, 0.3, 6.5e9, 0.70, 2.70, 2.06}, {0, 0.9, 6.7e9, 0.90, 2.90, 2.07}, {15, 0.3, 6.0e9, 0.60, 2.75, 2.05}};
  for (int pass = 0; pass < 2; ++pass) {
    const auto extremes = run_extremes(runs);
    CHECK_NEAR(extremes.amplitude_min, 0.60, 1e-12);
    CHECK_NEAR(extremes.amplitude_max, 0.90, 1e-12);
    CHECK_NEAR(extremes.power_max, 2.90, 1e-12);
    runs.assign(runs.rbegin(), runs.rend());
  }
  CHECK_THROWS(run_extremes({}));
  CHECK_THROWS(read_vco_runs(case_path("oscillator_runs_garbled.txt")));

  // 3 MHz lower for 0.1 mA more: -30 MHz/mA
  const VcoRun base{6, 0.5487, 6.400e9, 0.75, 2.71, 2.0};
  const VcoRun pushed{6, 0.5487, 6.397e9, 0.78, 2.83, 2.1};
  CHECK_NEAR(pushing_mhz_per_ma(base, pushed), -30.0, 1e-9);
  CHECK_THROWS(pushing_mhz_per_ma(base, base));
  CHECK_THROWS(pushing_mhz_per_ma(pushed, base));

  const auto runs_path = table("runs.txt", "6 0.5487 6.4e9 0.75 2.71 2.0\n6 0.5487 6.397e9 0.78 2.83 2.1\n");
  const auto pushing = pllmeasure("pushing " + runs_path);
  CHECK(pushing.status == 0);
  CHECK(pushing.output == "pushing_mhz_ma = -30.00\npushing_band = 6\npushing_vctrl = 0.5487\ntail_ma = 2.0000\n");
  CHECK(pllmeasure("pushing " + table("still.txt", "6 0.5487 6.4e9 0.75 2.71 2.0\n6 0.5487 6.4e9 0.75 2.71 2.005\n"))
            .status == 2);
  CHECK(pllmeasure("pushing " + table("one.txt", "6 0.5487 6.4e9 0.75 2.71 2.0\n")).status == 2);

  // STRESS
  // vgs peaks on bank3_switch in run a, vgd and vds on pair_n in run b.
  const std::string stress_rows =
      "a pair_p 0.9 0.8 0.7\n"
      "a bank3_switch 1.2 0.5 0.6\n"
      "b pair_n 0.95 0.85 1.0\n";
  const auto stress = read_stress(table("stress.txt", stress_rows));
  const auto kinds = worst_by_kind(stress);
  CHECK(kinds.size() == 3 && kinds[0].kind == "vgs" && kinds[1].kind == "vgd" && kinds[2].kind == "vds");
  CHECK(kinds[0].value == 1.2 && kinds[0].device == "bank3_switch" && kinds[0].run == "a");
  CHECK(kinds[1].value == 0.85 && kinds[1].device == "pair_n" && kinds[1].run == "b");
  CHECK(kinds[2].value == 1.0 && kinds[2].device == "pair_n" && kinds[2].run == "b");
  const auto reversed = worst_by_kind({stress.rbegin(), stress.rend()});
  CHECK(reversed[0].device == "bank3_switch" && reversed[1].run == "b" && reversed[2].value == 1.0);
  const auto tied = worst_by_kind({{"a", "tail", 1.0, 0.2, 0.3}, {"b", "buffer_n", 1.0, 0.2, 0.3}});
  CHECK(tied[0].run == "a" && tied[1].run == "a" && tied[2].device == "tail");
  const auto groups = worst_by_group(stress);
  CHECK(groups.size() == 2 && groups[0].first == "pair" && groups[1].first == "bank");
  CHECK(groups[0].second == 1.0 && groups[1].second == 1.2);
  CHECK(device_group("divider_master_p") == "divider");
  CHECK(device_group("varactor3_p") == "varactor");
  CHECK(device_group("tail") == "tail");
  CHECK_THROWS(device_group("3_p"));
  CHECK_THROWS(read_stress(case_path("stress_short_row.txt")));
  CHECK_THROWS(read_stress(table("stress_empty.txt", "\n")));

  const auto where = folder + "/worst.txt";
  const auto worst = pllmeasure("stress-worst " + folder + "/stress.txt --where " + where);
  CHECK(worst.status == 0);
  CHECK(worst.output ==
        "stress_vgs_v = 1.2000\nstress_vgd_v = 0.8500\nstress_vds_v = 1.0000\n"
        "stress_pair_v = 1.0000\nstress_bank_v = 1.2000\n");
  CHECK(contents(where) == "vgs 1.2000 bank3_switch in a\nvgd 0.8500 pair_n in b\nvds 1.0000 pair_n in b\n");

  // BAND MODEL
  // 1/f^2 of 2.5e-20 at band 4 and 2.9e-20 at band 12, low end: 0.05e-20 a
  // code. Band 8 reaches 2.5e-20 at the high end against 2.7e-20 at the low
  // end, so band 0 runs from 1/sqrt(2.3e-20) = 6.59380 GHz to 1/sqrt(2.1e-20)
  // = 6.90066 GHz, and band 15 from 5.72598 to 5.92349 GHz.
  const BandModel model({4, 1 / std::sqrt(2.5e-20)}, {12, 1 / std::sqrt(2.9e-20)}, {8, 1 / std::sqrt(2.5e-20)});
  CHECK(model.frequency(0, false) == 6.5938e9);
  CHECK(model.frequency(0, true) == 6.90066e9);
  CHECK(model.frequency(15, false) == 5.72598e9);
  CHECK(model.frequency(15, true) == 5.92349e9);
  CHECK(model.frequency(4, false) == 6.32456e9);
  CHECK_THROWS(BandModel({4, 6.4e9}, {4, 6.1e9}, {8, 6.4e9}));
  CHECK_THROWS(BandModel({4, 6.4e9}, {12, 0.0}, {8, 6.4e9}));

  const auto ends = pllmeasure("band-model 4:low:6324555320 12:low:5872202195 8:high:6324555320");
  CHECK(ends.status == 0);
  CHECK(ends.output.rfind("0 6.5938e+09 6.90066e+09\n1 ", 0) == 0);
  CHECK(pllmeasure("band-model 4:low:6.3e9 12:high:5.8e9 8:high:6.3e9").status == 2);
  CHECK(pllmeasure("band-model 4:low:6.3e9 12:low:5.8e9 8:high:fast").status == 2);

  // LOCK SEARCH
  // A band from 6.2 to 6.4 GHz over 0.3 to 0.9 V: 333 MHz/V. Targets up to a
  // sixth of the range (33 MHz) beyond either end still start, at that end.
  const LockSearch search{6.2e9, 6.4e9, 6.25e9, 0.3, 0.9};
  CHECK_NEAR(*lock_start(search), 0.45, 1e-12);
  auto beyond = search;
  beyond.target = 6.18e9;
  CHECK_NEAR(*lock_start(beyond), 0.3, 1e-12);
  beyond.target = 6.42e9;
  CHECK_NEAR(*lock_start(beyond), 0.9, 1e-12);
  beyond.target = 6.15e9;
  CHECK(!lock_start(beyond));
  beyond.target = 6.45e9;
  CHECK(!lock_start(beyond));

  // 10 MHz low at 0.45 V: 30 mV up. Past either end the run's line must come
  // within the tolerance of the target at that end, here 13.3 MHz away.
  CHECK_NEAR(*lock_refine(search, 0.45, 6.24e9, 5e6), 0.48, 1e-9);
  CHECK_NEAR(*lock_refine(search, 0.45, 6.26e9, 5e6), 0.42, 1e-9);
  auto high = search;
  high.target = 6.41e9;
  CHECK(!lock_refine(high, 0.88, 6.39e9, 5e6));
  CHECK_NEAR(*lock_refine(high, 0.88, 6.39e9, 20e6), 0.9, 1e-12);
  auto low = search;
  low.target = 6.19e9;
  CHECK(!lock_refine(low, 0.32, 6.21e9, 5e6));
  CHECK_NEAR(*lock_refine(low, 0.32, 6.21e9, 20e6), 0.3, 1e-12);
  CHECK_THROWS(lock_start({6.2e9, 6.2e9, 6.2e9, 0.3, 0.9}));

  const std::string lock_options = " --f-low 6.2e9 --f-high 6.4e9 --vctrl-low 0.3000 --vctrl-high 0.9000";
  const auto start = pllmeasure("lock-start --target 6.25e9" + lock_options);
  CHECK(start.status == 0 && start.output == "vctrl = 0.4500\n");
  const auto unreachable = pllmeasure("lock-start --target 6.45e9" + lock_options);
  CHECK(unreachable.status == 0 && unreachable.output.empty());
  const auto refined =
      pllmeasure("lock-refine --target 6.41e9 --vctrl 0.88 --freq 6.39e9 --tolerance 5e6" + lock_options);
  CHECK(refined.status == 0 && refined.output.empty());
  CHECK(pllmeasure("lock-refine --target 6.41e9 --vctrl 0.88 --tolerance 5e6" + lock_options).status == 2);

  // MIDDLE CASE
  // Middle 0.6 V: band 10 at 0.5654 V is nearest. Bands 2 and 3 lie 0.1 V
  // either side, and the lower band is taken in either order.
  const std::vector<LockCase> cases = {{6.24e9, 9, "0.4288"},
                                       {6.24e9, 10, "0.5654"},
                                       {6.24e9, 11, "0.6680"},
                                       {6.56e9, 3, "0.5000"},
                                       {6.56e9, 2, "0.7000"}};
  CHECK(middle_case(cases, 6.24e9, 0.6).band == 10);
  CHECK(middle_case(cases, 6.56e9, 0.6).band == 2);
  CHECK(middle_case({cases.rbegin(), cases.rend()}, 6.56e9, 0.6).band == 2);
  CHECK(middle_case(cases, 6.24e9, 0.45).band == 9);
  CHECK_THROWS(middle_case(cases, 6.4e9, 0.6));
  const auto middle = pllmeasure("middle-case " +
                                 table("cases.txt", "6.24e9 9 0.4288\n6.24e9 10 0.5654\n6.56e9 3 0.6444\n") +
                                 " --target 6.24e9 --vctrl-low 0.3000 --vctrl-high 0.9000");
  CHECK(middle.status == 0 && middle.output == "band = 10\nvctrl = 0.5654\n");
  CHECK(pllmeasure("middle-case " + table("cases_garbled.txt", "6.24e9 9 low\n") + " --target 6.24e9 "
                   "--vctrl-low 0.3 --vctrl-high 0.9").status == 2);

  // FREQUENCY ERROR
  CHECK(pllmeasure("frequency-error --freq 6.255e9 --target 6.24e9 --tolerance 20e6").status == 0);
  CHECK(pllmeasure("frequency-error --freq 6.225e9 --target 6.24e9 --tolerance 20e6").status == 0);
  CHECK(pllmeasure("frequency-error --freq 6.265e9 --target 6.24e9 --tolerance 20e6").status == 2);
  CHECK(pllmeasure("frequency-error --freq 6.215e9 --target 6.24e9 --tolerance 20e6").status == 2);

  // ESTIMATES
  const auto estimate_b9 = table("estimate_b9.txt", "pn_1mhz_dbc = -108.9\nfreq_hz = 6.24123456e+09\n");
  const std::string estimate_rows = "6.24e9 8 0.3000 -110.5 " + folder + "/estimate_b8.txt 9\n" +
                                    "6.24e9 9 0.4288 -108.9 " + estimate_b9 + " 9\n" +
                                    "6.56e9 1 0.4046 -109.2 " + folder + "/estimate_b1.txt 3\n";
  const auto estimates = read_estimates(table("estimates.txt", estimate_rows));
  CHECK(worst_estimate(estimates).band == 9);
  CHECK(worst_estimate({estimates.rbegin(), estimates.rend()}).band == 9);
  const std::vector<Estimate> even = {{6.24e9, 8, "0.3", "-109.0", "b8.txt", 9},
                                      {6.56e9, 1, "0.4", "-109.0", "b1.txt", 3}};
  CHECK(worst_estimate(even).band == 8);
  const auto figures = case_figures(estimates, 6.4e9);
  CHECK(figures == std::vector<std::string>({"case_low_b8_dbc = -110.5", "case_low_tank_band = 9",
                                             "case_low_b9_dbc = -108.9", "case_high_b1_dbc = -109.2",
                                             "case_high_tank_band = 3"}));
  const auto worst_row = pllmeasure("worst-estimate " + folder + "/estimates.txt");
  CHECK(worst_row.status == 0 && worst_row.output == "9 0.4288 -108.9 " + estimate_b9 + " 9 6.24123\n");
  CHECK(pllmeasure("worst-estimate " + table("estimates_bad.txt", "6.24e9 9 0.4288 loud x.txt 9\n")).status == 2);
  CHECK(pllmeasure("worst-estimate " +
                   table("estimates_missing.txt", "6.24e9 9 0.4288 -108 " + folder + "/none.txt 9\n")).status == 2);

  // ISF DECKS
  CHECK(sweep_times(3e-9, 1.5e-9, 5, 0.5e-9) == std::vector<double>({3e-9, 4.5e-9, 6e-9, 7.5e-9, 9e-9, 1.1e-8}));
  CHECK_THROWS(sweep_times(3e-9, 1.5e-9, 0, 0.5e-9));

  // A 100 ps period, 3 cycles between kicks: the two differential kicks are
  // 3.5 periods apart and the four common-mode ones 3.25.
  const auto kicks = kick_times(1.6e-9, 1e-10, 3, 2, 4);
  CHECK(kicks.differential == std::vector<double>({1.6e-9, 1.95e-9}));
  CHECK(kicks.common == std::vector<double>({2.3e-9, 2.625e-9, 2.95e-9, 3.275e-9}));
  CHECK(kicks.stop == 3.7e-9);
  CHECK_THROWS(kick_times(1.6e-9, 0.0, 3, 2, 4));

  const auto schedule = pllmeasure("kick-schedule --start 1.6e-9 --period 1e-10 --spacing 3 --diff 2 --cm 1 "
                                   "--charge 5e-15 --steps 100 --kicks " + folder + "/run.kicks");
  CHECK(schedule.status == 0 && schedule.output == "stop_s = 2.8e-09\nstep_s = 1e-12\n");
  CHECK(contents(folder + "/run.kicks") == "kick diff 1.6e-9 5e-15\nkick diff 1.95e-09 5e-15\nkick cm 2.3e-09 5e-15\n");

  // 5 fC in 4 ps: a 2.5 mA peak
  CHECK(triangle_pwl({{1e-9, 5e-15}, {2e-9, -5e-15}}, 4e-12) ==
        "0 0 9.98e-10 0 1e-09 0.0025 1.002e-09 0 1.998e-09 0 2e-09 -0.0025 2.002e-09 0");
  CHECK(triangle_pwl({}, 4e-12) == "0 0");
  CHECK_THROWS(triangle_pwl({{1e-9, 5e-15}}, 0.0));
  CHECK(pllmeasure("triangle-pwl " + table("pulses.txt", "1e-9 5e-15\n") + " --width 4e-12").output ==
        "0 0 9.98e-10 0 1e-09 0.0025 1.002e-09 0\n");
  CHECK(pllmeasure("triangle-pwl " + table("pulses_bad.txt", "1e-9\n") + " --width 4e-12").status == 2);

  // NOISE TABLE
  // The pair's total and the coil are kept, the pair's parts and onoise_spectrum
  // are not. The bias divider is counted at the tail gate only, and the coil
  // at the tank ports only.
  const auto densities = read_noise_densities(case_path("noise_blocks.out"));
  CHECK(densities.size() == 12);
  CHECK(densities[0].port == "diff" && densities[0].device == "xosc.xvco.xpair1" && densities[0].point == "0");
  CHECK(densities[0].frequency == "1.0000000000e+06" && std::fabs(densities[0].density - 1e-24) < 1e-36);
  CHECK(std::fabs(densities[1].density - 4e-24) < 1e-36);
  CHECK(densities[2].device == "xosc.xcoil.rn" && std::fabs(densities[3].density - 1.6e-23) < 1e-35);
  CHECK(densities[8].port == "g1" && densities[8].device == "xosc.xvco.xrb1p");
  CHECK(std::fabs(densities[9].density - 4e-18) < 1e-30);
  CHECK_THROWS(read_noise_densities(case_path("noise_short_vector.out")));
  CHECK_THROWS(read_noise_densities(case_path("noise_no_frequency.out")));
  CHECK_THROWS(read_noise_densities(case_path("noise_garbled.out")));
  CHECK_THROWS(read_noise_densities(case_path("missing.out")));
  CHECK_THROWS(read_noise_densities(table("noise_empty.out", "block 0 diff\nfrequency = ( 1e6 )\n")));

  CHECK(noise_source("diff", "xosc.xvco.xpair1") == "pair");
  CHECK(noise_source("g1", "xosc.xvco.xpair1") == "-");
  CHECK(noise_source("tailgate", "xosc.xvco.xcfilt") == "tail_filter");
  CHECK(noise_source("tailgate", "xosc.xvco.xdiode") == "tail_mirror");
  CHECK(noise_source("tailgate", "xosc.xbias.xdiv8") == "bias");
  CHECK(noise_source("bankbias", "xosc.xbias.xmid") == "bank_bias");
  CHECK(noise_source("tailgate", "xosc.xbias.xmid") == "-");
  CHECK(noise_source("cm", "xosc.xbank.xm0") == "bank");
  CHECK(noise_source("bankbias", "xosc.xbank.xm0") == "bank_bias");
  CHECK(noise_source("g12", "xosc.xvarbias.xr4") == "varbias");
  CHECK(noise_source("g2", "xosc.xvco.xrb2n") == "varactor_gate");
  CHECK(noise_source("p", "xosc.xvco.xcc1p.r1") == "varactor");
  CHECK(noise_source("diff", "xosc.xload.xpairp") == "loads");
  CHECK(noise_source("diff", "xosc.xunused1") == "-");
  CHECK(noise_source("diff", "xosc.xother") == "other");
  CHECK(noise_source("g1", "xosc.xother") == "-");
  CHECK_THROWS(noise_source("diff", "xload.r1"));

  const auto noise = pllmeasure("noise-table " + case_path("noise_blocks.out"));
  CHECK(noise.status == 0);
  CHECK(noise.output ==
        "noise 0 diff 1.0000000000e+06 pair xosc.xvco.xpair1 1e-24\n"
        "noise 0 diff 6.4000000000e+09 pair xosc.xvco.xpair1 4e-24\n"
        "noise 0 diff 1.0000000000e+06 coil xosc.xcoil.rn 9e-24\n"
        "noise 0 diff 6.4000000000e+09 coil xosc.xcoil.rn 1.6e-23\n"
        "noise 0 diff 1.0000000000e+06 bank xosc.xbank.xm0 0\n"
        "noise 0 diff 6.4000000000e+09 bank xosc.xbank.xm0 0\n"
        "noise 0 g1 1.0000000000e+05 varactor_gate xosc.xvco.xrb1p 1e-18\n"
        "noise 0 g1 1.0000000000e+06 varactor_gate xosc.xvco.xrb1p 4e-18\n");
  CHECK(pllmeasure("noise-table " + case_path("noise_outside_xosc.out")).status == 2);

  // TANK
  // A parallel RLC of 500 ohm and Q 8 at 6.4 GHz, sampled every 1 MHz
  std::vector<double> frequency, impedance;
  for (int k = 0; k <= 4000; ++k) {
    const double f = 4.4e9 + k * 1e6;
    frequency.push_back(f);
    impedance.push_back(500.0 / std::sqrt(1 + 64 * std::pow(f / 6.4e9 - 6.4e9 / f, 2)));
  }
  const auto resonance = tank_resonance(frequency, impedance);
  CHECK_NEAR(resonance.resistance, 500.0, 1e-9);
  CHECK_NEAR(resonance.q, 8.0, 0.001);
  const std::vector<double> upper(frequency.begin() + 2000, frequency.end());
  const std::vector<double> upper_impedance(impedance.begin() + 2000, impedance.end());
  CHECK_THROWS(tank_resonance(upper, upper_impedance));
  CHECK_THROWS(tank_resonance(case_path("tank_impedance_garbled.txt")));

  std::string sweep = " frequency       zmag           \n";
  for (std::size_t k = 0; k < frequency.size(); k += 10) {
    char line[64];
    std::snprintf(line, sizeof line, " %.8e  %.8e \n", frequency[k], impedance[k]);
    sweep += line;
  }
  const auto q = pllmeasure("tank-q " + table("tank_ac.dat", sweep));
  CHECK(q.status == 0);
  CHECK_NEAR(figure(q, "rp_ohm"), 500.0, 0.005);
  CHECK_NEAR(figure(q, "q"), 8.0, 0.002);

  // 0.40 pF less the cells' 123 fF leaves 277 fF, a MIM square of
  // sqrt(277 / 1.5) = 13.5892 um, and 1 / ((2 pi 6.4 GHz)^2 0.4 pF) = 1.54604 nH.
  const auto point = tank_point(0.40, 123.0, 6.4e9);
  CHECK(point.padding == 277.0);
  CHECK(point.side == 13.5892);
  CHECK(point.coil == 1.54604e-9);
  const auto skipped = pllmeasure("tank-point --c-pf 0.10 --cells-ff 123 --f0 6.4e9");
  CHECK(skipped.status == 0 && skipped.output.empty());
  CHECK(pllmeasure("tank-point --c-pf 0.40 --cells-ff many --f0 6.4e9").status == 2);

  // 0.7 V x pi / (4 x 550 ohm) x 1.5 = 1.49940 mA. The correction follows the
  // amplitude, by at most a factor of 2 either way.
  CHECK(tail_start(0.7, 550.0) == 1.4994e-3);
  CHECK(tail_correction(1.5e-3, 0.7, 0.8) == 1.3125e-3);
  CHECK(tail_correction(1.5e-3, 0.7, 0.35) == 3e-3);
  CHECK(tail_correction(1.5e-3, 0.7, 2.0) == 0.75e-3);
  CHECK_THROWS(tail_start(0.7, 0.0));
  CHECK(pllmeasure("tail-current --amp-target 0.7 --rp 550 --amp 0.8").status == 2);
  // A mirror of 7:3 is taken as 2.33333, as written.
  CHECK_NEAR(tail_reference(1.5e-3, 40, 4), 1.5e-4, 1e-18);
  CHECK_NEAR(tail_reference(1e-3, 7, 3), 1e-3 / 2.33333, 1e-18);
  CHECK_THROWS(tail_reference(1e-3, 7, 0));
  const auto reference = pllmeasure("tail-reference --itail 1.5e-3 --tail-m 30 --diode-m 4");
  CHECK(reference.status == 0 && reference.output == "iref_a = 0.0002\n");

  // 200 x 1 GHz / 13 GHz
  CHECK(tuning_range_pct(6e9, 7e9) == 15.3846);
  CHECK(tuning_range_pct(7e9, 6e9) == -15.3846);

  // CHOICE
  // Point 0.45 covers the range at -113 dBc/Hz with the best FoM_T of those
  // that qualify. 0.65 has a higher FoM_T but starts at 6.000 GHz, and 0.55
  // misses the noise limit.
  const std::string header = "c_pf l_nh q rp_ohm i_ma amp_v f_ghz p_mw flo_ghz fhi_ghz ftr_pct pn_dbc fom fom_t\n";
  const std::string row_40 = "0.40 1.546 8.48 531 1.889 0.700 6.3916 2.563 5.940 6.910 13.5 -112.00 183.2 190.0\n";
  const std::string row_45 = "0.45 1.374 8.48 531 1.889 0.700 6.3916 2.563 5.950 6.900 13.5 -113.00 183.2 192.0\n";
  const std::string row_55 = "0.55 1.124 8.48 531 1.889 0.700 6.3916 2.563 5.900 6.950 13.5 -110.90 183.2 195.0\n";
  const std::string row_65 = "0.65 0.951 8.48 531 1.889 0.700 6.3916 2.563 6.000 6.950 13.5 -114.00 183.2 200.0\n";
  for (const auto& rows : {row_40 + row_45 + row_55 + row_65, row_65 + row_55 + row_45 + row_40}) {
    const auto choice = choose_tank(table("choice.txt", header + rows), 5.95, 6.90, -111.0);
    CHECK(choice && choice->capacitance == "0.45" && choice->coil == "1.374" && choice->tail == "1.889");
  }
  CHECK(!choose_tank(table("choice_none.txt", header + row_55 + row_65), 5.95, 6.90, -111.0));
  CHECK_THROWS(choose_tank(table("choice_short.txt", header + "0.40 1.546 8.48\n"), 5.95, 6.90, -111.0));
  CHECK_THROWS(choose_tank(table("choice_header.txt", "c_pf l_nh\n" + row_40), 5.95, 6.90, -111.0));
  const auto none = pllmeasure("tank-choice " + folder + "/choice_none.txt --f-low 5.95 --f-high 6.90 --pn -111");
  CHECK(none.status == 2 && none.output == "chosen = none\n");
  const auto chosen = pllmeasure("tank-choice " + folder + "/choice.txt --f-low 5.95 --f-high 6.90 --pn -111");
  CHECK(chosen.status == 0 && chosen.output == "chosen_c_pf = 0.45\nchosen_l_nh = 1.374\nchosen_itail_ma = 1.889\n");

  // SPANS AND RANGES
  CHECK(pllmeasure("control-range --vdd 1.2").output == "vctrl_low = 0.3000\nvctrl_high = 0.9000\n");
  CHECK(pllmeasure("cycle --freq 6.56017181e+09").output == "freq_hz = 6.56017e+09\nperiod_s = 1.52435e-10\n");
  CHECK(pllmeasure("tank-span --freq 6.4e9 --span 0.4").output == "from_hz = 3.84e+09\nto_hz = 8.96e+09\n");
  CHECK(pllmeasure("tank-span --freq 6.4e9 --span 1.5").status == 2);
  const auto units = pllmeasure("tank-figures --coil-h 1.54604e-9 --itail 1.4994e-3 --freq 6.3916e9 --power 2.563e-3 "
                                "--f-low 6e9 --f-high 7e9");
  CHECK(units.status == 0);
  CHECK(units.output ==
        "l_nh = 1.54604\ni_ma = 1.4994\nf_ghz = 6.3916\np_mw = 2.563\nflo_ghz = 6\nfhi_ghz = 7\nrange_pct = 15.3846\n");

  std::system(("rm -r " + folder).c_str());
  return check::finish();
}

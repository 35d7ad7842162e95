#include <unistd.h>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <functional>
#include <string>
#include <vector>

#include "block_figures.hpp"
#include "check.hpp"
#include "parse.hpp"
#include "tool_run.hpp"

namespace {

ToolRun pllmeasure(const std::string& arguments) { return run_tool("pllmeasure", arguments); }

std::string quoted(const std::string& name) { return "'" + case_path(name) + "'"; }

void write_file(const std::string& path, const std::string& text) {
  std::FILE* file = std::fopen(path.c_str(), "w");
  std::fputs(text.c_str(), file);
  std::fclose(file);
}

OscillatorRun run(int band, double vctrl, double frequency, double amplitude = 0.8) {
  return {band, std::to_string(vctrl), vctrl, frequency, amplitude, 0.5};
}

Figures figures(const std::vector<std::pair<std::string, std::string>>& entries) { return {"test", entries}; }

// A signal that steps between low and high in 20 ps ramps centred on each edge
// time, starting low unless the first edge falls.
struct Edges {
  double low;
  double high;
  std::vector<std::pair<double, bool>> edges;  // time, rising

  double at(double t) const {
    double value = edges.empty() || edges.front().second ? low : high;
    for (const auto& [time, rising] : edges) {
      const double x = std::min(1.0, std::max(0.0, (t - time) / 20e-12 + 0.5));
      value += (rising ? 1 : -1) * (high - low) * x;
    }
    return value;
  }
};

// The divider chain's columns, each with its edges around the fdiv edge at
// 6 ns. Each stage has edges of the other kind and later ones beside the one
// that the trace must find, so that a swapped edge gives a different delay.
std::string divider_waveform() {
  const Edges fdiv{0, 1.2, {{3.0e-9, true}, {4.5e-9, false}, {6.0e-9, true}}};
  const Edges div16{0, 1.2, {{2.0e-9, true}, {3.0e-9, false}, {5.8e-9, true}, {5.9e-9, false}, {6.5e-9, true}}};
  const Edges div8{0, 1.2, {{1.0e-9, true}, {2.0e-9, false}, {5.6e-9, true}, {5.7e-9, false}}};
  const Edges div4{0, 1.2, {{5.5e-9, true}, {5.65e-9, false}}};
  const Edges div2{-0.3, 0.3, {{5.4e-9, true}, {5.45e-9, false}}};
  const Edges div1{-0.3, 0.3, {{5.35e-9, false}, {5.37e-9, true}}};
  const Edges tank{-0.3, 0.3, {{5.30e-9, false}, {5.33e-9, true}, {5.36e-9, false}}};
  std::string text = "time tank div1 div2 v(div4) v(div8) v(div16) v(fdiv)\n";
  char line[256];
  for (int i = 0; i <= 8000; ++i) {
    const double t = i * 1e-12;
    std::snprintf(line, sizeof line, "%.6e %.6f %.6f %.6f %.6f %.6f %.6f %.6f\n", t, tank.at(t), div1.at(t), div2.at(t),
                  div4.at(t), div8.at(t), div16.at(t), fdiv.at(t));
    text += line;
  }
  return text;
}

// wrdata lines "frequency density" at ten points a decade, density in V/sqrt(Hz)
std::string spectrum(const std::function<double(double)>& v2hz, double from, double to) {
  std::string text;
  char line[96];
  for (double decade = std::log10(from); decade <= std::log10(to) + 1e-9; decade += 0.1) {
    const double f = std::pow(10.0, decade);
    std::snprintf(line, sizeof line, " %.10e  %.10e \n", f, std::sqrt(v2hz(f)));
    text += line;
  }
  return text;
}

}  // namespace

int main() {
  char folder[] = "/tmp/test_block_figures_XXXXXX";
  CHECK(mkdtemp(folder) != nullptr);
  const std::string work = folder;
  std::vector<std::string> written;
  const auto file = [&](const std::string& name, const std::string& text) {
    const std::string path = work + "/" + name;
    write_file(path, text);
    written.push_back(path);
    return path;
  };

  // PRINTED FIGURES
  CHECK(as_printed("%.4g", 0.5612345) == 0.5612);
  CHECK(as_printed("%.6e", 2.5e-9 + 1.23456789e-12) == 2.501235e-9);
  CHECK(printed("%.4f", 1.15) == "1.1500");

  const auto detector = read_figures(case_path("blocks_detector_1.txt"));
  CHECK(detector.has("both_on_s"));
  CHECK(!detector.has("slope_pin"));
  CHECK(detector.text("charge_c") == "1E-15");
  CHECK_NEAR(detector.number("offset_s"), 1e-11, 1e-24);
  CHECK_THROWS(detector.number("slope_pin"));
  CHECK_THROWS(figures({{"offset_s", "1e-12"}, {"offset_s", "2e-12"}}).number("offset_s"));
  CHECK_THROWS(figures({{"estimate_name", "pn_b6"}}).number("estimate_name"));
  CHECK_THROWS(read_figures(case_path("missing.txt")));

  // SUPPLY LEVELS
  const auto levels = bench_levels(1.2);
  CHECK(levels.bit_low == 0.0);
  CHECK(levels.bit_high == 1.2);
  CHECK_NEAR(levels.half, 0.6, 1e-15);
  CHECK_NEAR(levels.low, 0.36, 1e-15);
  CHECK_NEAR(levels.high, 0.84, 1e-15);
  CHECK_NEAR(levels.rise_low, 0.12, 1e-15);
  CHECK_NEAR(levels.rise_high, 1.08, 1e-15);
  CHECK_NEAR(levels.swing, 0.48, 1e-15);
  CHECK_NEAR(levels.vctrl_high, 0.9, 1e-15);
  CHECK_THROWS(bench_levels(0.2));
  const auto points = pump_points(0.57, 0.84, 1.14);
  const std::vector<double> expected_points{0.0, 0.1, 0.2, 0.3, 0.435, 0.57, 0.705, 0.84, 0.94, 1.04, 1.14};
  CHECK(points.size() == expected_points.size());
  for (std::size_t i = 0; i < std::min(points.size(), expected_points.size()); ++i)
    CHECK_NEAR(points[i], expected_points[i], 1e-12);
  CHECK_THROWS(pump_points(0.9, 0.84, 1.14));
  CHECK_THROWS(pump_points(0.57, 0.84, 1.0));

  // Oscillator rows beyond the control range: both ends reach 0 and vdd.
  const auto reach = reach_points(0.96, 1.26);
  const std::vector<double> expected_reach{0.0, 0.1, 0.2, 1.06, 1.16, 1.26};
  CHECK(reach.size() == expected_reach.size());
  for (std::size_t i = 0; i < std::min(reach.size(), expected_reach.size()); ++i)
    CHECK_NEAR(reach[i], expected_reach[i], 1e-12);
  CHECK(reach_points(0.9, 0.95).size() == 4);
  CHECK_THROWS(reach_points(1.3, 1.2));

  // vmid goes to four digits and the pump points fall between the written
  // levels (0.5712 and 0.84, not 0.5712345 and 0.84).
  const auto bench = pllmeasure("bench-levels --vdd 1.14 --vmid 0.5712345");
  CHECK(bench.status == 0);
  CHECK(bench.output ==
        "bit_low_v = 0.0000\nbit_high_v = 1.1400\nhalf_v = 0.57\nlow_v = 0.342\nhigh_v = 0.798\nrise_low_v = 0.114\n"
        "rise_high_v = 1.026\nswing_v = 0.456\nvctrl_high_v = 0.84\nvmid = 0.5712\npump_vctrl_v = 0\n"
        "pump_vctrl_v = 0.1\npump_vctrl_v = 0.2\npump_vctrl_v = 0.3\npump_vctrl_v = 0.4356\npump_vctrl_v = 0.5712\n"
        "pump_vctrl_v = 0.7056\npump_vctrl_v = 0.84\npump_vctrl_v = 0.94\npump_vctrl_v = 1.04\npump_vctrl_v = 1.14\n"
        "reach_vctrl_v = 0\nreach_vctrl_v = 0.1\nreach_vctrl_v = 0.2\nreach_vctrl_v = 0.94\nreach_vctrl_v = 1.04\n"
        "reach_vctrl_v = 1.14\n");
  CHECK(pllmeasure("tank-kick --vdd 1.14 --offset -0.05").output == "tank_v = 1.0900\n");
  CHECK(pllmeasure("tank-kick --vdd 1.14 --offset 0.05").output == "tank_v = 1.1900\n");
  CHECK(pllmeasure("power-window --stop 2.5e-7").output == "from_s = 2.000000e-07\n");
  CHECK(pllmeasure("elapsed-minutes --seconds 490").output == "minutes = 8.16667\n");

  // OSCILLATOR TABLE
  // Band 1 runs at 300 MHz/V up to 0.72 V and 500 MHz/V above, band 2 at
  // 200 MHz/V up to 0.6 V and 500 MHz/V above, bands 0 and 3 lie outside the
  // lock window and its 40 MHz margin. The rows are out of order.
  const auto table = read_oscillator_table(case_path("blocks_oscillator.txt"));
  CHECK(table.size() == 13);
  CHECK(table[7].vctrl_text == "0.72");
  CHECK_NEAR(table[7].amplitude, 0.75, 1e-15);
  CHECK_THROWS(read_oscillator_table(case_path("blocks_oscillator_garbled.txt")));
  CHECK_THROWS(read_oscillator_table(case_path("blocks_oscillator_twice.txt")));
  CHECK_THROWS(read_oscillator_table(case_path("missing.txt")));

  // Band 1 reaches 6.43, 6.46 and 6.566 GHz at 0.4, 0.5 and 0.8 V, while 0.6 V
  // and 0.7 V lie within 30 mV of its runs. Band 2 reaches 6.21 and 6.26 GHz
  // at 0.7 and 0.8 V only on its upper segment (6.18 and 6.20 GHz on the
  // lower one, outside the margin).
  const auto fine = fine_points(table, 6.24e9, 6.56e9, 0.9);
  CHECK(fine.size() == 5);
  const std::vector<std::pair<int, double>> expected = {{1, 0.4}, {1, 0.5}, {1, 0.8}, {2, 0.7}, {2, 0.8}};
  for (std::size_t i = 0; i < std::min(fine.size(), expected.size()); ++i) {
    CHECK(fine[i].band == expected[i].first);
    CHECK_NEAR(fine[i].vctrl, expected[i].second, 1e-9);
  }
  CHECK(fine_points(table, 6.24e9, 6.56e9, 0.9, 2).size() == 2);
  CHECK(fine_points(table, 6.24e9, 6.56e9, 0.8).size() == 3);  // 0.8 V is beyond 0.8 - 0.02
  CHECK_THROWS(fine_points({run(4, 0.3, 6.3e9)}, 6.24e9, 6.56e9, 0.9));
  CHECK(pllmeasure("window-points " + quoted("blocks_oscillator.txt") + " --low 6.24e9 --high 6.56e9 --top 0.9")
            .output == "1 0.40\n1 0.50\n1 0.80\n2 0.70\n2 0.80\n");
  CHECK(pllmeasure("window-points " + quoted("blocks_oscillator.txt") +
                   " --low 6.24e9 --high 6.56e9 --top 0.9 --band 3")
            .output.empty());

  // A band that stops short gets no grid point beyond its runs: band 4 runs at
  // 6.45 GHz at 0.6 V and 6.60 GHz at 0.9 V, so 0.7 and 0.8 V lie in the window,
  // while 0.4 and 0.5 V, 6.35 and 6.40 GHz on that line, lie below its runs.
  const auto short_band = fine_points({run(4, 0.6, 6.45e9), run(4, 0.9, 6.60e9)}, 6.24e9, 6.56e9, 0.9);
  CHECK(short_band.size() == 2);
  CHECK(!short_band.empty() && std::fabs(short_band.front().vctrl - 0.7) < 1e-9);

  // END ROWS
  // At vmid band B runs at 6.80 - 0.05 B GHz, so bands 0 to 3 lie above the
  // window and its margin (6.20 to 6.60 GHz), band 4 on its top and band 12 on
  // its bottom, and bands 13 to 15 below it. With only the vmid runs, bands 0
  // to 3 get their low end alone, bands 13 to 15 their top alone, and bands 4
  // to 12 both.
  std::vector<OscillatorRun> middles;
  for (int band = 0; band < 16; ++band) middles.push_back(run(band, 0.6, 6.80e9 - 0.05e9 * band));
  const EndRows ends{0.6, 0.3, 0.9, 6.24e9, 6.56e9};
  const auto first_ends = end_points(middles, ends);
  CHECK(first_ends.size() == 25);
  const auto listed = [](const std::vector<GridPoint>& points, int band, double vctrl) {
    return std::any_of(points.begin(), points.end(),
                       [&](const GridPoint& point) { return point.band == band && std::fabs(point.vctrl - vctrl) < 1e-9; });
  };
  CHECK(listed(first_ends, 3, 0.3) && !listed(first_ends, 3, 0.9));
  CHECK(listed(first_ends, 4, 0.3) && listed(first_ends, 4, 0.9));
  CHECK(listed(first_ends, 12, 0.3) && listed(first_ends, 12, 0.9));
  CHECK(!listed(first_ends, 13, 0.3) && listed(first_ends, 13, 0.9));

  // With the rows beside vmid in, band 2's low end (6.55 GHz) lies inside the
  // window, so it needs its top, while band 3's (6.57 GHz) lies above. Band
  // 14's next row up (6.24 GHz) reaches the window, so it needs its low end,
  // while band 13's top (6.23 GHz) stays below.
  std::vector<OscillatorRun> filled = middles;
  for (int band = 4; band <= 12; ++band) {
    filled.push_back(run(band, 0.3, 6.70e9 - 0.05e9 * band));
    filled.push_back(run(band, 0.9, 6.90e9 - 0.05e9 * band));
  }
  for (const auto& extra : {run(0, 0.3, 6.70e9), run(1, 0.3, 6.65e9), run(2, 0.3, 6.55e9), run(3, 0.3, 6.57e9),
                            run(13, 0.9, 6.23e9), run(14, 0.7, 6.24e9), run(14, 0.9, 6.30e9), run(15, 0.9, 6.15e9)})
    filled.push_back(extra);
  const auto late_ends = end_points(filled, ends);
  CHECK(late_ends.size() == 2);
  CHECK(listed(late_ends, 2, 0.9) && listed(late_ends, 14, 0.3));
  CHECK_THROWS(end_points(std::vector<OscillatorRun>(middles.begin() + 1, middles.end()), ends));  // band 0 has no vmid run
  CHECK_THROWS(end_points(middles, EndRows{0.95, 0.3, 0.9, 6.24e9, 6.56e9}));
  CHECK(pllmeasure("end-points " + quoted("blocks_oscillator_ends.txt") +
                   " --vmid 0.6 --bottom 0.3 --top 0.90 --low 6.24e9 --high 6.56e9")
            .output == "2 0.90\n14 0.3\n");
  CHECK(pllmeasure("end-points " + quoted("blocks_oscillator_garbled.txt") +
                   " --vmid 0.6 --bottom 0.3 --top 0.9 --low 6.24e9 --high 6.56e9")
            .status == 2);
  CHECK(pllmeasure("end-points " + quoted("blocks_oscillator_ends.txt") + " --vmid 0.6 --bottom 0.3 --top 0.9")
            .status == 2);

  CHECK(pllmeasure("oscillator-rows " + quoted("blocks_oscillator.txt") + " --band 1").output ==
        "osc 1 0.3 6.400000e+09\nosc 1 0.6 6.490000e+09\nosc 1 0.72 6.526000e+09\nosc 1 0.9 6.616000e+09\n");

  // BAND SEARCH
  // vmid frequencies 6.9 GHz down to 6.15 GHz in 50 MHz steps. For 6.52 GHz
  // the search goes 8, 4, 6, 7 and then takes 8 (20 MHz away) over 7 (30 MHz);
  // for 6.53 GHz it keeps 7.
  std::vector<OscillatorRun> ladder;
  for (int band = 0; band < 16; ++band) ladder.push_back(run(band, 0.6, 6.9e9 - 50e6 * band));
  const auto nearer_above = band_search(ladder, 0.6, 6.52e9);
  CHECK(!nearer_above.needs_run && nearer_above.band == 8);
  const auto nearer_below = band_search(ladder, 0.6, 6.53e9);
  CHECK(!nearer_below.needs_run && nearer_below.band == 7);
  const auto past_top = band_search(ladder, 0.6, 7.0e9);
  CHECK(!past_top.needs_run && past_top.band == 0);
  const auto past_bottom = band_search(ladder, 0.6, 6.0e9);
  CHECK(!past_bottom.needs_run && past_bottom.band == 15);

  // The runs that the search asks for, one at a time
  std::vector<OscillatorRun> searched;
  std::vector<int> asked;
  for (int step = 0; step < 6; ++step) {
    const auto next = band_search(searched, 0.6, 6.52e9);
    if (!next.needs_run) break;
    asked.push_back(next.band);
    searched.push_back(ladder[next.band]);
  }
  CHECK((asked == std::vector<int>{8, 4, 6, 7}));
  CHECK(band_search(searched, 0.6, 6.52e9).band == 8);
  CHECK(band_search({run(8, 0.5, 6.5e9)}, 0.6, 6.52e9).needs_run);
  const std::string search = file("search.txt", "8 0.6 6.5e9 0.8 0.5\n");
  CHECK(pllmeasure("band-search " + search + " --target 6.52e9 --vmid 0.6").output == "run_band = 4\n");

  // LOCK POINT
  // Band 1 lies nearest 6.45 GHz at vmid (6.49 GHz) and crosses it at
  // 0.3 + 50/300 V on its 300 MHz/V segment.
  CHECK(nearest_band(table, 0.6, 6.45e9) == 1);
  CHECK(nearest_band(table, 0.6, 6.2e9) == 2);
  CHECK_NEAR(lock_vctrl(table, 1, 6.45e9), 0.3 + 0.05 / 0.3, 1e-12);
  CHECK_NEAR(lock_vctrl(table, 1, 6.6e9), 0.72 + 0.074 / 0.5, 1e-12);
  CHECK_NEAR(lock_vctrl(table, 3, 6.45e9), 0.3, 0);
  CHECK_NEAR(local_gain(table, 1, 0.467), 300e6, 1e-3);
  CHECK_NEAR(local_gain(table, 1, 0.8), 500e6, 1e-3);
  CHECK_NEAR(local_gain(table, 1, 0.95), 500e6, 1e-3);
  CHECK_NEAR(local_gain(table, 2, 0.2), 200e6, 1e-3);
  CHECK_THROWS(nearest_band(table, 0.5, 6.45e9));
  CHECK_THROWS(lock_vctrl(table, 5, 6.45e9));
  // A tie keeps the first band in the table, in either order.
  CHECK(nearest_band({run(5, 0.6, 6.42e9), run(4, 0.6, 6.38e9)}, 0.6, 6.4e9) == 5);
  CHECK(nearest_band({run(4, 0.6, 6.38e9), run(5, 0.6, 6.42e9)}, 0.6, 6.4e9) == 4);
  CHECK(nearest_band({run(4, 0.6, 6.37e9), run(5, 0.6, 6.42e9)}, 0.6, 6.4e9) == 5);
  CHECK(pllmeasure("lock-point " + quoted("blocks_oscillator.txt") + " --vmid 0.6 --freq 6.45e9").output ==
        "lock_band = 1\nlock_vctrl = 0.467\nlock_gain_hz_v = 3.000000e+08\n");

  // LOCK SEARCH
  // From the vmid run alone the search steps one grid point toward the target
  // on each side, skips a point too near a run, and stops once two runs lie on
  // either side of the target.
  const auto above = lock_search({run(6, 0.6, 6.41e9)}, 6, 6.4e9, 0.9);
  CHECK(above.needs_run);
  CHECK_NEAR(above.vctrl, 0.5, 1e-12);
  const auto below = lock_search({run(6, 0.6, 6.39e9)}, 6, 6.4e9, 0.9);
  CHECK(below.needs_run);
  CHECK_NEAR(below.vctrl, 0.7, 1e-12);
  CHECK_NEAR(lock_search({run(6, 0.58, 6.39e9)}, 6, 6.4e9, 0.9).vctrl, 0.7, 1e-12);
  CHECK_NEAR(lock_search({run(6, 0.6, 6.42e9), run(6, 0.5, 6.41e9)}, 6, 6.4e9, 0.9).vctrl, 0.4, 1e-12);
  CHECK_NEAR(lock_search({run(6, 0.4, 6.41e9), run(6, 0.6, 6.42e9)}, 6, 6.4e9, 0.9).vctrl, 0.3, 1e-12);
  CHECK_NEAR(lock_search({run(6, 0.8, 6.38e9), run(6, 0.6, 6.36e9)}, 6, 6.4e9, 0.84).vctrl, 0.84, 1e-12);
  const auto bracketed = lock_search({run(6, 0.6, 6.42e9), run(6, 0.5, 6.38e9)}, 6, 6.4e9, 0.9);
  CHECK(!bracketed.needs_run);
  CHECK_NEAR(bracketed.vctrl, 0.55, 1e-12);
  const auto table_lock = lock_search(table, 1, 6.45e9, 0.9);
  CHECK(!table_lock.needs_run);
  CHECK_NEAR(table_lock.vctrl, 0.3 + 0.05 / 0.3, 1e-12);
  CHECK_THROWS(lock_search({run(6, 0.3, 6.36e9), run(6, 0.9, 6.39e9)}, 6, 6.4e9, 0.9));
  CHECK_THROWS(lock_search({run(6, 0.3, 6.41e9), run(6, 0.9, 6.5e9)}, 6, 6.4e9, 0.9));
  CHECK_THROWS(lock_search({run(5, 0.6, 6.41e9)}, 6, 6.4e9, 0.9));
  const std::string lock_runs = file("lock.txt", "6 0.6 6.41e9 0.75 0.51\n4 0.6 6.5e9 0.77 0.52\n");
  CHECK(pllmeasure("lock-search " + lock_runs + " --band 6 --freq 6.4e9 --top 0.9").output == "run_vctrl = 0.50\n");
  CHECK(pllmeasure("lock-search " + quoted("blocks_oscillator.txt") + " --band 1 --freq 6.45e9 --top 0.9").output ==
        "lock_vctrl = 0.4667\n");

  // DETECTOR
  // A 1 fC charge at 200 uA is 5 ps of offset. The second run goes 15 ps past
  // the zero-charge point, away from the first run.
  CHECK_NEAR(zero_charge_offset(10e-12, 1e-15, 200e-6), 5e-12, 1e-24);
  CHECK_NEAR(zero_charge_offset(10e-12, -1e-15, 200e-6), 15e-12, 1e-24);
  CHECK_NEAR(second_run_delay(2.6e-9, 10e-12, 5e-12, 15e-12), 2.62e-9, 1e-21);
  CHECK_NEAR(second_run_delay(2.6e-9, 0.0, 5e-12, 15e-12), 2.58e-9, 1e-21);
  CHECK(pllmeasure("detector-delay --delay 2.6e-9 --offset 1e-11 --charge 1.23456789e-15 --pump 200e-6 --step 15e-12")
            .output == "zero_offset_s = 3.82716e-12\nref_delay_s = 2.621173e-09\n");

  // Offsets 10 and -14 ps with 1 and -2 fC: zero charge lies a third of the
  // way from the first run to the second.
  const auto first = read_figures(case_path("blocks_detector_1.txt"));
  const auto second = read_figures(case_path("blocks_detector_2.txt"));
  const auto zero = zero_charge_figures(first, second);
  CHECK(zero.size() == 4);
  const std::vector<std::pair<std::string, double>> at_zero = {
      {"offset_s", 2e-12}, {"both_on_s", 3.7e-10}, {"ref_path_s", 9.1e-11}, {"slope_up", 4e10 / 3}};
  for (std::size_t i = 0; i < std::min(zero.size(), at_zero.size()); ++i) {
    CHECK(zero[i].first == at_zero[i].first);
    CHECK_NEAR(zero[i].second, at_zero[i].second, 1e-6 * std::fabs(at_zero[i].second) + 1e-24);
  }
  const auto reversed = zero_charge_figures(second, first);
  CHECK_NEAR(reversed[1].second, 3.7e-10, 1e-21);
  CHECK_THROWS(zero_charge_figures(first, read_figures(case_path("blocks_detector_near.txt"))));
  CHECK_THROWS(zero_charge_figures(first, figures({{"offset_s", "-2E-11"}, {"charge_c", "3E-15"}})));
  CHECK_THROWS(zero_charge_figures(first, figures({{"charge_c", "-2E-15"}})));
  CHECK(pllmeasure("zero-charge " + quoted("blocks_detector_1.txt") + " " + quoted("blocks_detector_2.txt")).output ==
        "offset_s = 2e-12\nboth_on_s = 3.7e-10\nref_path_s = 9.1e-11\nslope_up = 1.33333e+10\n");

  // DIVIDER
  // fdiv rises at 6 ns, then div16 at 5.8, div8 at 5.6, div4 at 5.5 ns, div2
  // rises through zero at 5.4, div1 falls at 5.35 and the tank at 5.3 ns.
  const std::string divider = file("divider.dat", divider_waveform());
  const auto timing = trace_divider(read_wrdata(divider), 5e-9, 0.6);
  CHECK_NEAR(timing.tank_to_fdiv, 0.7e-9, 1e-15);
  CHECK_NEAR(timing.release_latency, 1.0e-9, 1e-15);
  CHECK_THROWS(trace_divider(read_wrdata(divider), 2.5e-9, 0.6));  // the 3 ns edge has no div4 edge behind it
  CHECK_THROWS(trace_divider(read_wrdata(divider), 6.5e-9, 0.6));
  CHECK_THROWS(trace_divider(read_wrdata(divider), 1e-9, 2.0));
  const auto trace = pllmeasure("divider-trace " + divider + " --release 5e-9 --level 0.6");
  CHECK(trace.status == 0);
  CHECK_NEAR(figure(trace, "tank_to_fdiv_s"), 0.7e-9, 1e-15);
  CHECK_NEAR(figure(trace, "release_latency_s"), 1.0e-9, 1e-15);
  CHECK(pllmeasure("divider-delay --tank-to-fdiv 5.77002e-10 --ref-path 9.09601e-11").output ==
        "divider_delay_s = 4.86042e-10\n");

  // NOISE
  // A white 1e-16 V^2/Hz integrates exactly, and a 1/f density is a straight
  // line on log axes, so the spot value is exact between points and beyond.
  const std::string white = file("white.dat", spectrum([](double) { return 1e-16; }, 1e3, 1e9));
  const std::string flicker = file("flicker.dat", spectrum([](double f) { return 1e-12 / f; }, 1e3, 1e9));
  const auto white_points = read_noise_spectrum(white);
  CHECK(white_points.size() == 61);
  CHECK_NEAR(integrated_noise(white_points, 0, 1e300), 1e-16 * (1e9 - 1e3), 1e-12 * 1e-7);
  CHECK_NEAR(integrated_noise(white_points, 1e6, 1e8), 1e-16 * 99e6, 1e-12 * 1e-8);
  CHECK_THROWS(integrated_noise(white_points, 2e9, 3e9));
  const auto flicker_points = read_noise_spectrum(flicker);
  CHECK_NEAR(spot_noise(flicker_points, 2e4), 5e-17, 5e-17 * 1e-9);
  CHECK_NEAR(spot_noise(flicker_points, 1e6), 1e-18, 1e-18 * 1e-9);
  CHECK_NEAR(spot_noise(flicker_points, 500), 2e-15, 2e-15 * 1e-9);
  CHECK_THROWS(spot_noise(flicker_points, 2e9));
  CHECK(read_noise_spectrum(file("dc.dat", " 0 1e-8\n 1e3 1e-8\n")).size() == 1);
  CHECK_THROWS(read_noise_spectrum(file("complex.dat", " 1e3 1e-8 0\n")));
  CHECK_THROWS(read_noise_spectrum(file("garbled.dat", " 1e3 1e-8\n 1e4 l.0e-8\n")));
  const auto integral = pllmeasure("noise-integral " + white + " --from 1e6 --to 1e8");
  CHECK(integral.status == 0);
  CHECK_NEAR(figure(integral, "noise_v2"), 9.9e-9, 1e-14);
  CHECK(pllmeasure("noise-at " + flicker + " --freq 2e4").output == "noise_v2hz = 5.000000e-17\n");

  // A 1 mV rms edge at 1e10 V/s is 0.1 ps rms; at 200 MHz that is 1e-34 s^2/Hz.
  CHECK_NEAR(edge_psd(1e-6, 1e10, 200e6), 1e-34, 1e-44);
  CHECK_NEAR(edge_psd(1e-6, -1e10, 200e6), 1e-34, 1e-44);
  CHECK_THROWS(edge_psd(1e-6, 0.0, 200e6));
  CHECK_NEAR(sine_slope(1e9, 0.5), 3.14159265e9, 1e-3);
  CHECK(pllmeasure("edge-psd --noise 1e-6 --slope 1e10 --rate 200e6").output == "psd_s2hz = 1e-34\n");
  CHECK(pllmeasure("sine-slope --freq 6.4e9 --amp 0.5").output == "slope_v_s = 2.01062e+10\n");

  // C2S 4e-6 V^2 at 2e10 V/s and three TSPC stages of 1e-6 V^2 at 1e10 V/s
  const auto divider_jitter = divider_noise(4e-6, 2e10, 1e-6, 1e10, 3, 200e6);
  CHECK_NEAR(divider_jitter.variance, 4e-26, 1e-36);
  CHECK_NEAR(divider_jitter.psd, 4e-34, 1e-44);
  CHECK_NEAR(divider_noise(4e-6, 2e10, 1e-6, 1e10, 1, 200e6).variance, 2e-26, 1e-36);
  CHECK(pllmeasure("divider-psd --c2s 4e-6 --c2s-slope 2e10 --tspc 1e-6 --tspc-slope 1e10 --tspc-stages 3 --rate 200e6")
            .output == "variance_s2 = 4e-26\npsd_s2hz = 4e-34\n");

  // The pump's 1e-22 A^2/Hz for 0.4 ns of each 5 ns cycle averages to 8e-24,
  // and 3e-22 at 10 kHz puts the 1/f corner at 20 kHz.
  const auto pump = pump_noise(1e-22, 3e-22, 10e3, 0.4e-9, 200e6);
  CHECK_NEAR(pump.white, 8e-24, 1e-34);
  CHECK_NEAR(pump.flicker_ratio, 3.0, 1e-12);
  CHECK_NEAR(pump.flicker_corner, 20e3, 1e-6);
  CHECK_NEAR(pump_noise(3e-22, 1e-22, 10e3, 0.4e-9, 200e6).flicker_corner, 0.0, 0);
  CHECK_THROWS(pump_noise(0.0, 1e-22, 10e3, 0.4e-9, 200e6));
  CHECK(pllmeasure("pump-noise --white 1e-22 --low 1.23456789e-22 --low-freq 10e3 --both-on 0.4e-9 --rate 200e6")
            .output == "flicker_ratio = 1.23457\nnoise_pump_a2hz = 8e-24\nnoise_pump_flicker_hz = 2345.7\n");

  // OSCILLATOR NOISE
  // Three bias sources of -130 dBc/Hz add to -125.23; the pair at -121 is the
  // oscillator's own. Moved out of -120, they leave -120.46, and referred to
  // vctrl through 100 MHz/V they are 2 x 1e-13 x (1 MHz)^2 / (100 MHz/V)^2.
  const auto isf = read_figures(case_path("blocks_isf.txt"));
  CHECK_NEAR(bias_noise_dbc(isf), 10 * std::log10(3e-13), 1e-9);
  CHECK_THROWS(bias_noise_dbc(figures({{"pn_pair_dbc", "-121"}})));
  const auto split = split_oscillator_noise(-120, -130, 100e6, 1e6);
  CHECK_NEAR(split.white_dbc, 10 * std::log10(0.9e-12), 1e-9);
  CHECK_NEAR(split.bias_v2hz, 2e-17, 1e-27);
  CHECK_NEAR(split_oscillator_noise(-120, -130, -100e6, 1e6).bias_v2hz, 2e-17, 1e-27);
  CHECK_THROWS(split_oscillator_noise(-130, -120, 100e6, 1e6));
  CHECK_THROWS(split_oscillator_noise(-120, -120, 100e6, 1e6));
  CHECK(pllmeasure("bias-noise " + quoted("blocks_isf.txt")).output == "bias_dbc = -125.2288\n");
  CHECK(pllmeasure("noise-split --white -120 --bias -125.2288 --gain 1e8 --offset 1e6").output ==
        "noise_bias_v2hz = 5.99998e-17\nnoise_osc_white_dbc = -121.5490\n");

  // LOCK WINDOW
  // Band 3 steps at 300, 300 and 420 MHz/V (mean 340, worst 80/340), band 5
  // at 200 and 260 MHz/V (worst 30/230). Band 0 lies above the window and
  // band 9 has one step across its lower edge.
  const std::vector<OscillatorRun> steps = {
      run(0, 0.3, 6.7e9),  run(0, 0.6, 6.8e9),   run(3, 0.3, 6.30e9),  run(3, 0.4, 6.33e9), run(3, 0.5, 6.36e9),
      run(3, 0.6, 6.402e9), run(5, 0.3, 6.25e9), run(5, 0.4, 6.27e9),  run(5, 0.5, 6.296e9), run(9, 0.3, 6.20e9),
      run(9, 0.6, 6.26e9)};
  const auto spread = local_gain_spread(steps, 6.24e9, 6.56e9);
  CHECK_NEAR(spread.fraction, 80.0 / 340, 1e-9);
  CHECK(spread.band == 3);
  // The same spreads the other way round: band 3 the narrow one
  const std::vector<OscillatorRun> swapped = {run(3, 0.3, 6.25e9), run(3, 0.4, 6.27e9),   run(3, 0.5, 6.296e9),
                                              run(5, 0.3, 6.30e9), run(5, 0.4, 6.33e9),   run(5, 0.5, 6.36e9),
                                              run(5, 0.6, 6.402e9)};
  const auto swapped_spread = local_gain_spread(swapped, 6.24e9, 6.56e9);
  CHECK_NEAR(swapped_spread.fraction, 80.0 / 340, 1e-9);
  CHECK(swapped_spread.band == 5);
  CHECK_THROWS(local_gain_spread({run(0, 0.3, 6.7e9), run(0, 0.6, 6.8e9)}, 6.24e9, 6.56e9));
  std::string parameters = "vdd = 1.2\nvctrl_low = 0.3\nvctrl_high = 0.9\n# oscillator rows\n";
  for (const auto& each : steps)
    parameters += "osc " + std::to_string(each.band) + " " + each.vctrl_text + " " + printed("%.6e", each.frequency) +
                  "\n";
  parameters += "pump 0.3 1.85e-04 1.84e-04\n";
  const std::string params = file("params.txt", parameters);
  CHECK(pllmeasure("gain-spread " + params + " --low 6.24e9 --high 6.56e9").output ==
        "kvco_local_spread_pct = 23.5\nkvco_local_spread_band = 3\n");

  // Rows below vctrl_low and above vctrl_high leave the spread alone: band 5's
  // 0.2 V row would step at 1000 MHz/V into the window, band 3's 1.0 V row at
  // 980 MHz/V.
  const std::string reaching = file("reaching.txt", parameters + "osc 5 0.2 6.15e9\nosc 3 1.0 6.5e9\n");
  CHECK(pllmeasure("gain-spread " + reaching + " --low 6.24e9 --high 6.56e9").output ==
        "kvco_local_spread_pct = 23.5\nkvco_local_spread_band = 3\n");
  const auto inside = control_range_runs({run(5, 0.2, 6.15e9), run(5, 0.3, 6.25e9), run(5, 0.9, 6.4e9),
                                          run(5, 0.9000000001, 6.4e9), run(5, 1.0, 6.5e9)}, 0.3, 0.9);
  CHECK(inside.size() == 3);
  CHECK_THROWS(control_range_runs({run(5, 0.3, 6.25e9)}, 0.9, 0.3));
  CHECK(pllmeasure("gain-spread " + file("no_range.txt", "vdd = 1.2\nosc 3 0.3 6.3e9\nosc 3 0.4 6.33e9\n") +
                   " --low 6.24e9 --high 6.56e9").status == 2);
  CHECK(pllmeasure("gain-spread " + file("short_osc.txt", "osc 3 0.3\n") + " --low 6.24e9 --high 6.56e9").status == 2);

  // Band 1's runs at 6.40, 6.49 and 6.526 GHz and band 2's at 6.31 GHz lie in
  // the window: 0.70 to 0.80 V.
  const auto range = lock_amplitude_range(table, 6.24e9, 6.56e9);
  CHECK_NEAR(range.low, 0.70, 1e-15);
  CHECK_NEAR(range.high, 0.80, 1e-15);
  const std::vector<OscillatorRun> reversed_table(table.rbegin(), table.rend());
  CHECK_NEAR(lock_amplitude_range(reversed_table, 6.24e9, 6.56e9).low, 0.70, 1e-15);
  CHECK_NEAR(lock_amplitude_range(reversed_table, 6.24e9, 6.56e9).high, 0.80, 1e-15);
  CHECK_THROWS(lock_amplitude_range(table, 7e9, 8e9));
  CHECK(pllmeasure("amp-range " + quoted("blocks_oscillator.txt") + " --low 6.24e9 --high 6.56e9").output ==
        "amp_lock_min_v = 0.7000\namp_lock_max_v = 0.8000\n");

  // COLD LOCK
  CHECK(slowest_lock({10.0, 12.0, 11.0}) == 1);
  CHECK(slowest_lock({12.0, 10.0}) == 0);
  CHECK(slowest_lock({10.0, 12.0}) == 1);
  CHECK(slowest_lock({12.0, 12.0}) == 0);
  CHECK_THROWS(slowest_lock({}));
  const std::string fast = file("lock_fast.txt", "band = 11\ncold_lock_us = 10.76\n");
  const std::string slow = file("lock_slow.txt", "band = 12\ncold_lock_us = 11.0569231\n");
  CHECK(pllmeasure("cold-lock-worst 195e6 " + fast + " 200e6 " + slow + " 205e6 " + fast).output ==
        "cold_lock_195mhz_us = 10.76\ncold_lock_200mhz_us = 11.0569231\ncold_lock_205mhz_us = 10.76\n"
        "cold_lock_us = 11.0569231\ncold_lock_ref_mhz = 200\nworst_ref_hz = 200e6\n");
  CHECK(pllmeasure("cold-lock-worst 195e6 " + slow + " 200e6 " + fast).output.find("cold_lock_ref_mhz = 195\n") !=
        std::string::npos);

  // PARAMETER FILE ROWS
  // The pair at 0.45 and 0.5 V does not agree, so it is left out.
  const auto pumps = read_pump_rows(case_path("blocks_pump.log"));
  CHECK(pumps.size() == 2);
  CHECK(pumps[1].vctrl_text == "0.6");
  CHECK_NEAR(pumps[1].up, 202e-6, 1e-15);
  CHECK_NEAR(pumps[1].down, 201.5e-6, 1e-15);
  CHECK_THROWS(read_pump_rows(case_path("blocks_isf.txt")));
  CHECK(pllmeasure("pump-rows " + quoted("blocks_pump.log")).output ==
        "pump 0.3 1.850000e-04 1.840000e-04\npump 0.6 2.020000e-04 2.015000e-04\n");

  // At the ends the source without headroom reads the other side's leakage,
  // which counts as zero; 20 nA the wrong way is a fault.
  const auto headroom = read_pump_rows(case_path("blocks_pump_ends.log"));
  CHECK(headroom.size() == 3);
  CHECK(headroom.size() == 3 && headroom[0].down == 0.0 && headroom[0].up == 153.078e-6 && headroom[2].up == 0.0 &&
        headroom[2].down == 218.149e-6 && headroom[1].up == 212.825e-6);
  CHECK_THROWS(read_pump_rows(case_path("blocks_pump_negative.log")));
  CHECK(pllmeasure("pump-rows " + quoted("blocks_pump_ends.log")).output ==
        "pump 0 1.530780e-04 0.000000e+00\npump 0.6 2.128250e-04 2.126890e-04\npump 1.2 0.000000e+00 2.181490e-04\n");
  CHECK(pllmeasure("pump-rows " + quoted("blocks_pump_negative.log")).status == 2);

  // RUN TIME
  const std::string times = file("times.txt", "0m1.500s 0m0.500s\n1m0.000s 0m30.000s\n");
  CHECK_NEAR(cpu_seconds(times), 92.0, 1e-12);
  CHECK_THROWS(cpu_seconds(file("times_garbled.txt", "0m1.500s 0.500\n")));
  CHECK(pllmeasure("run-time " + times + " --wall-seconds 60").output == "wall_minutes = 1.00\ncpu_minutes = 1.53\n");

  // BAD INPUT
  const std::string failing[] = {
      "tank-kick --vdd 1.2",
      "power-window --stop -1e-9",
      "run-time " + work + "/none.txt --wall-seconds 60",
      "elapsed-minutes",
      "bench-levels --vdd 1.2 --vmid 0.95",
      "window-points " + quoted("blocks_oscillator_garbled.txt") + " --low 6.24e9 --high 6.56e9 --top 0.9",
      "window-points " + quoted("blocks_oscillator.txt") + " --low 6.24e9 --high 6.56e9",
      "band-search " + quoted("blocks_oscillator_twice.txt") + " --target 6.4e9 --vmid 0.6",
      "lock-point " + quoted("blocks_oscillator.txt") + " --vmid 0.55 --freq 6.4e9",
      "lock-search " + quoted("blocks_oscillator.txt") + " --freq 6.45e9 --top 0.9",
      "lock-search " + quoted("blocks_oscillator.txt") + " --band 3 --freq 6.45e9 --top 0.9",
      "lock-search " + quoted("blocks_oscillator_garbled.txt") + " --band 1 --freq 6.45e9 --top 0.9",
      "oscillator-rows " + quoted("missing.txt"),
      "pump-rows " + quoted("blocks_isf.txt"),
      "detector-delay --delay 2.6e-9 --offset 1e-11 --charge 1e-15 --pump 0 --step 15e-12",
      "zero-charge " + quoted("blocks_detector_1.txt") + " " + quoted("blocks_detector_near.txt"),
      "zero-charge " + quoted("blocks_detector_1.txt"),
      "divider-trace " + divider + " --release 7e-9 --level 0.6",
      "divider-trace " + quoted("blocks_isf.txt") + " --release 5e-9 --level 0.6",
      "divider-delay --tank-to-fdiv 5e-10",
      "noise-integral " + white + " --from 2e9",
      "noise-integral " + quoted("blocks_isf.txt"),
      "noise-at " + flicker + " --freq 2e9",
      "edge-psd --noise 1e-6 --slope 0 --rate 200e6",
      "sine-slope --freq 6.4e9",
      "divider-psd --c2s 4e-6 --c2s-slope 2e10 --tspc 1e-6 --tspc-slope 1e10 --rate 200e6",
      "pump-noise --white 0 --low 1e-22 --low-freq 10e3 --both-on 0.4e-9 --rate 200e6",
      "bias-noise " + quoted("blocks_detector_1.txt"),
      "noise-split --white -130 --bias -120 --gain 1e8 --offset 1e6",
      "gain-spread " + quoted("blocks_isf.txt") + " --low 6.24e9 --high 6.56e9",
      "amp-range " + quoted("blocks_oscillator.txt") + " --low 7e9 --high 8e9",
      "cold-lock-worst 195e6 " + quoted("blocks_isf.txt"),
      "cold-lock-worst 195e6",
  };
  for (const auto& arguments : failing) {
    const auto result = pllmeasure(arguments);
    check::expect(result.status == 2 && result.output.empty(), __FILE__, __LINE__,
                  "pllmeasure " + arguments + " exits 2 with nothing on stdout (status " +
                      std::to_string(result.status) + ")");
  }

  for (const auto& path : written) std::remove(path.c_str());
  rmdir(folder);
  return check::finish();
}

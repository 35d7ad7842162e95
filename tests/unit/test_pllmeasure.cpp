#include <sys/wait.h>
#include <unistd.h>

#include <cmath>
#include <cstdio>
#include <fstream>
#include <regex>
#include <sstream>

#include "check.hpp"

namespace {

struct Run {
  int status;
  std::string output;
};

Run pllmeasure(const std::string& arguments, bool whole_command = false) {
  const std::string command =
      (whole_command ? "(" + arguments + ")" : std::string(TOOLS_DIR) + "/pllmeasure " + arguments) + " 2>/dev/null";
  std::FILE* pipe = popen(command.c_str(), "r");
  if (!pipe) return {-1, ""};
  std::string output;
  char buffer[256];
  while (std::fgets(buffer, sizeof buffer, pipe)) output += buffer;
  const int status = pclose(pipe);
  return {WIFEXITED(status) ? WEXITSTATUS(status) : -1, output};
}

double figure(const Run& run, const std::string& name) {
  std::istringstream lines(run.output);
  for (std::string line; std::getline(lines, line);)
    if (line.rfind(name + " = ", 0) == 0) return std::stod(line.substr(name.size() + 3));
  return std::nan("");
}

bool only_figures(const Run& run) {
  static const std::regex figure_line(R"([a-z_]+ = [-+0-9.eE]+)");
  std::istringstream lines(run.output);
  for (std::string line; std::getline(lines, line);)
    if (!std::regex_match(line, figure_line)) return false;
  return !run.output.empty();
}

std::string quoted(const std::string& name) { return "'" + case_path(name) + "'"; }

// Reference and feedback clocks, 5 ns period, 50 ps ramps, sampled every 5 ps;
// the feedback follows the reference by the given error on each cycle.
void write_clocks(const std::string& path, const std::vector<double>& errors_ps) {
  std::FILE* file = std::fopen(path.c_str(), "w");
  std::fprintf(file, "time v(ref) v(fb)\n");
  const auto clock = [](double t, double start) {
    const double x = t - start;
    if (x < -25e-12) return 0.0;
    if (x < 25e-12) return 1.2 * (x + 25e-12) / 50e-12;
    if (x < 2.475e-9) return 1.2;
    if (x < 2.525e-9) return 1.2 * (2.525e-9 - x) / 50e-12;
    return 0.0;
  };
  for (int i = 0; i < static_cast<int>(errors_ps.size()) * 1000 + 1000; ++i) {
    const double t = i * 5e-12;
    const int k = static_cast<int>(std::floor((t - 1e-9 + 2e-9) / 5e-9));
    double reference = 0.0, feedback = 0.0;
    if (k >= 0 && k < static_cast<int>(errors_ps.size())) {
      reference = clock(t, 1e-9 + k * 5e-9);
      feedback = clock(t, 1e-9 + k * 5e-9 + errors_ps[k] * 1e-12);
    }
    std::fprintf(file, "%.6e %.6f %.6f\n", t, reference, feedback);
  }
  std::fclose(file);
}

}  // namespace

int main() {
  const std::string clocks = quoted("clocks.txt");

  // EDGES
  const auto rising = pllmeasure("edges " + clocks + " 'v(ref)' --level 0.6");
  CHECK(rising.status == 0);
  CHECK(only_figures(rising));
  CHECK_NEAR(figure(rising, "first_s"), 1.025e-9, 1e-13);
  CHECK_NEAR(figure(rising, "count"), 6, 0);
  const auto falling = pllmeasure("edges " + clocks + " 'v(ref)' --level 0.6 --falling 1");
  CHECK_NEAR(figure(falling, "first_s"), 2.025e-9, 1e-13);
  const auto later = pllmeasure("edges " + clocks + " 'v(fb)' --level 0.6 --from 2e-9");
  CHECK_NEAR(figure(later, "first_s"), 3.055e-9, 1e-13);
  CHECK(pllmeasure("edges " + clocks + " 'v(ref)' --level 2.0").status == 2);
  CHECK(pllmeasure("edges " + clocks + " 'v(ref)'").status == 2);

  // FREQ
  const auto sine = pllmeasure("freq " + clocks + " 'v(p)-v(n)'");
  CHECK(sine.status == 0);
  CHECK(only_figures(sine));
  CHECK_NEAR(figure(sine, "freq_hz"), 1e9, 1e3);
  CHECK_NEAR(figure(sine, "cycles"), 11, 0);

  const auto window = pllmeasure("freq " + clocks + " 'v(p)-v(n)' --from 2.5e-9 --to 8.5e-9");
  CHECK_NEAR(figure(window, "cycles"), 5, 0);

  const auto reference = pllmeasure("freq " + clocks + " 'v(ref)' --level 0.6");
  CHECK_NEAR(figure(reference, "freq_hz"), 5e8, 1e3);

  const auto both = pllmeasure("freq " + clocks + " 'v(p)-v(n)' --from 2.5e-9 --to 8.5e-9 --edges both");
  CHECK(both.status == 0);
  CHECK_NEAR(figure(both, "freq_hz"), 1e9, 1e3);
  CHECK_NEAR(figure(both, "half_cycles"), 12, 0);
  CHECK(pllmeasure("freq " + clocks + " 'v(p)-v(n)' --edges falling").status == 2);
  CHECK(pllmeasure("freq " + clocks + " 'v(p)-v(n)' --edges").status == 2);

  // PHASE
  // The feedback pulse starts 30 ps after the reference pulse.
  const auto late = pllmeasure("phase " + clocks + " 'v(ref)' 'v(fb)' --level 0.6 --last 4");
  CHECK(late.status == 0);
  CHECK(only_figures(late));
  CHECK_NEAR(figure(late, "cycles"), 6, 0);
  CHECK_NEAR(figure(late, "final_error_ps"), 30.0, 0.01);
  CHECK_NEAR(figure(late, "mean_error_ps"), 30.0, 0.01);
  CHECK_NEAR(figure(late, "settled_ps"), 0.0, 0.01);
  CHECK_NEAR(figure(late, "settled_at_ns"), 1.025, 1e-6);

  const auto swapped = pllmeasure("phase " + clocks + " 'v(fb)' 'v(ref)' --level 0.6 --last 4");
  CHECK_NEAR(figure(swapped, "first_error_ps"), -30.0, 0.01);

  // RATIO
  const auto ratio = pllmeasure("ratio " + clocks + " 'v(p)-v(n)' 'v(ref)' --level 0.6");
  CHECK(ratio.status == 0);
  CHECK(only_figures(ratio));
  CHECK_NEAR(figure(ratio, "periods"), 5, 0);
  CHECK_NEAR(figure(ratio, "ratio_min"), 2, 0);
  CHECK_NEAR(figure(ratio, "ratio_max"), 2, 0);
  const auto inverted = pllmeasure("ratio " + clocks + " 'v(ref)' 'v(p)-v(n)' --level 0 --fast-level 0.6");
  CHECK(figure(inverted, "ratio_max") <= 1);
  const auto late_window = pllmeasure("ratio " + clocks + " 'v(p)-v(n)' 'v(ref)' --level 0.6 --from 5e-9");
  CHECK(figure(late_window, "periods") < 5);

  const auto early = pllmeasure("phase " + clocks + " 'v(ref)' 'v(fb)' --level 0.6 --last 2 --to 6e-9");
  CHECK(early.status == 0);
  CHECK_NEAR(figure(early, "cycles"), 3, 0);

  // UNSETTLED AND FAILED
  // A loop whose last error jumps by 30 ps still prints its figures, with its
  // own status, and an internal failure (memory exhausted on a long waveform)
  // must not be read as either a settled or an unsettled loop.
  char folder[] = "/tmp/test_pllmeasure_XXXXXX";
  CHECK(mkdtemp(folder) != nullptr);
  const std::string settling = std::string(folder) + "/settling.txt";
  std::vector<double> errors(24, 0.0);
  write_clocks(settling, errors);
  const std::string steady_series = std::string(folder) + "/steady_series.txt";
  const std::string jumping_series = std::string(folder) + "/jumping_series.txt";
  const auto steady =
      pllmeasure("phase " + settling + " 'v(ref)' 'v(fb)' --level 0.6 --last 20 --series " + steady_series);
  CHECK(steady.status == 0);
  CHECK_NEAR(figure(steady, "settled_ps"), 0.0, 0.01);
  errors.back() = 30.0;
  write_clocks(settling, errors);
  const auto jumping =
      pllmeasure("phase " + settling + " 'v(ref)' 'v(fb)' --level 0.6 --last 20 --series " + jumping_series);
  CHECK(jumping.status == 3);
  CHECK(only_figures(jumping));
  CHECK_NEAR(figure(jumping, "settled_ps"), 30.0 - 30.0 / 20, 0.01);

  // SERIES FILES
  // The header line comes first and series-difference skips it. Only the last
  // cycle differs, by 30 ps, in either order.
  std::ifstream written(jumping_series);
  std::string header;
  std::getline(written, header);
  CHECK(header == "# reference_ns error_ps");
  for (const auto& pair : {steady_series + " " + jumping_series, jumping_series + " " + steady_series}) {
    const auto difference = pllmeasure("series-difference " + pair);
    CHECK(difference.status == 0);
    CHECK(only_figures(difference));
    const double cycles = figure(difference, "compared_cycles");
    CHECK(cycles >= 20);
    CHECK_NEAR(figure(difference, "series_max_ps"), 30.0, 0.01);
    CHECK_NEAR(figure(difference, "series_rms_ps"), 30.0 / std::sqrt(cycles), 0.01);
  }

  const std::string long_run = std::string(folder) + "/long_run.txt";
  {
    std::FILE* file = std::fopen(long_run.c_str(), "w");
    std::fprintf(file, "time v(ref) v(fb)\n");
    for (int i = 0; i < 1000000; ++i) std::fprintf(file, "%d %d %d\n", i, i % 7, (i + 1) % 7);
    std::fclose(file);
  }
  const std::string limit = "ulimit -v 16000; ";
  CHECK(pllmeasure(limit + TOOLS_DIR "/pllmeasure phase " + settling + " 'v(ref)' 'v(fb)' --level 0.6", true).status
        == 3);
  const auto exhausted =
      pllmeasure(limit + TOOLS_DIR "/pllmeasure phase " + long_run + " 'v(ref)' 'v(fb)' --level 3.5", true);
  CHECK(exhausted.status == 1);
  CHECK(exhausted.output.empty());
  std::remove(settling.c_str());
  std::remove(long_run.c_str());
  std::remove(steady_series.c_str());
  std::remove(jumping_series.c_str());
  rmdir(folder);

  // OVERLAP
  const auto bands = pllmeasure("overlap " + quoted("bands_high_worst.txt"));
  CHECK(bands.status == 0);
  CHECK(only_figures(bands));
  CHECK_NEAR(figure(bands, "overlap_pct"), 40.0, 1e-6);
  CHECK_NEAR(figure(bands, "worst_band"), 1, 0);
  CHECK_NEAR(figure(bands, "f_low_ghz"), 6.52, 1e-9);
  CHECK_NEAR(figure(bands, "f_high_ghz"), 6.95, 1e-9);

  // LEESON
  const auto leeson = pllmeasure("leeson --f0 6.4e9 --q 7 --amp 0.6 --rp 300 --pdc 3e-3 --offset 1e6 "
                                 "--noise-factor 3 --temp 27 --range 14");
  CHECK(leeson.status == 0);
  CHECK_NEAR(figure(leeson, "pn_dbc"), -110.6247, 0.001);
  CHECK_NEAR(figure(leeson, "fom_db"), 181.9771, 0.001);
  CHECK_NEAR(figure(leeson, "fom_t_db"), 184.8997, 0.001);

  // BAD INPUT
  const char* const failing[] = {
      "",
      "jitter",
      "freq",
      "freq 'missing.txt' 'v(p)'",
      "freq {clocks} 'v(x)'",
      "freq {clocks} 'v(p)'",
      "freq {clocks} 'v(p)-v(n)' --to 1.5e-9",
      "freq {clocks} 'v(p)-v(n)' --level high",
      "freq {clocks} 'v(p)-v(n)' --span 1e-9",
      "freq {garbled} 'v(a)'",
      "freq {nan} 'v(a)'",
      "freq {backwards} 'v(a)'",
      "freq {no_header} 'v(a)'",
      "phase {clocks} 'v(ref)' 'v(fb)'",
      "phase {clocks} 'v(ref)' 'v(fb)' --level 0.6",
      "ratio {clocks} 'v(p)-v(n)' 'v(ref)'",
      "ratio {clocks} 'v(p)-v(n)' 'v(ref)' --level 2.0",
      "ratio {clocks} 'v(p)-v(n)' 'v(x)' --level 0.6",
      "overlap {bands_garbled}",
      "overlap {bands_duplicate}",
      "leeson --f0 6.4e9 --amp 0.6 --rp 300 --pdc 3e-3 --offset 1e6",
      "leeson --f0 6.4e9 --q -7 --amp 0.6 --rp 300 --pdc 3e-3 --offset 1e6",
  };
  const std::pair<std::string, std::string> files[] = {
      {"{clocks}", clocks},
      {"{garbled}", quoted("garbled_row.txt")},
      {"{nan}", quoted("nan_value.txt")},
      {"{backwards}", quoted("time_backwards.txt")},
      {"{no_header}", quoted("no_header.txt")},
      {"{bands_garbled}", quoted("bands_garbled.txt")},
      {"{bands_duplicate}", quoted("bands_duplicate.txt")},
  };
  for (std::string arguments : failing) {
    for (const auto& [key, path] : files) {
      const auto at = arguments.find(key);
      if (at != std::string::npos) arguments.replace(at, key.size(), path);
    }
    CHECK(arguments.find('{') == std::string::npos);
    const auto run = pllmeasure(arguments);
    check::expect(run.status == 2 && run.output.empty(), __FILE__, __LINE__,
                  "pllmeasure " + arguments + " exits 2 with nothing on stdout (status " +
                      std::to_string(run.status) + ")");
  }

  return check::finish();
}

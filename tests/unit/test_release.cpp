#include <algorithm>
#include <string>
#include <vector>

#include "check.hpp"
#include "release.hpp"
#include "tool_run.hpp"

namespace {

const double period = 625e-12;

ToolRun pllmeasure(const std::string& arguments) { return run_tool("pllmeasure", arguments); }

std::string quoted(const std::string& name) { return "'" + case_path(name) + "'"; }

// A first feedback edge c - offset late, one period later once offset passes jump
double sawtooth(double c, double jump, double offset) { return c - offset + (offset >= jump ? period : 0.0); }

// Runs the search to its end on the sawtooth and returns it with its runs
ReleaseSearch searched(double c, double jump, std::vector<ReleasePoint>& points) {
  points = {{0.0, sawtooth(c, jump, 0.0)}};
  for (int run = 0; run < 20; ++run) {
    const auto search = release_search(points, period, 5e-12);
    if (search.done) return search;
    points.push_back({search.next_offset, sawtooth(c, jump, search.next_offset)});
  }
  return release_search(points, period, 5e-12);
}

void test_edges() {
  // Retimed by the reference edge at 6 ns, compared at 11 ns
  const auto late = release_edges(read_wrdata(case_path("release_late.txt")), 0.6);
  CHECK_NEAR(late.retiming, 6e-9, 1e-13);
  CHECK_NEAR(late.paired, 11e-9, 1e-13);
  CHECK_NEAR(late.error(), 0.2e-9, 1e-13);
  CHECK_NEAR(late.detector_release, 0.3e-9, 1e-13);
  const auto early = release_edges(read_wrdata(case_path("release_early.txt")), 0.6);
  CHECK_NEAR(early.error(), -0.3e-9, 1e-13);

  // The detector leaving reset before its retiming edge would compare that edge
  CHECK_THROWS(release_edges(read_wrdata(case_path("release_detector_early.txt")), 0.6));
  CHECK_THROWS(release_edges(read_wrdata(case_path("release_no_clear.txt")), 0.6));
  CHECK_THROWS(release_edges(read_wrdata(case_path("release_late.txt")), 1.5));
}

void test_search() {
  // Both signs of the error, and a jump near either end of the period
  for (const double c : {150e-12, -200e-12, 480e-12}) {
    for (const double jump : {3e-12, 304e-12, 620e-12}) {
      std::vector<ReleasePoint> points;
      const auto search = searched(c, jump, points);
      const double true_min = c - jump;
      const double true_max = c - jump + period;
      CHECK(search.done);
      CHECK(search.high - search.low <= 5e-12);
      CHECK(search.low < jump && jump <= search.high);
      CHECK(search.bound_min <= true_min + 1e-15 && true_min - search.bound_min <= 5e-12);
      CHECK(search.bound_max >= true_max - 1e-15 && search.bound_max - true_max <= 5e-12);
      CHECK(points.size() <= 9);

      // The order of the runs does not matter
      std::reverse(points.begin(), points.end());
      const auto reversed = release_search(points, period, 5e-12);
      CHECK_NEAR(reversed.bound_min, search.bound_min, 1e-18);
      CHECK_NEAR(reversed.bound_max, search.bound_max, 1e-18);
    }
  }

  // The first step halves the period
  const auto first = release_search({{0.0, 100e-12}}, period, 5e-12);
  CHECK(!first.done);
  CHECK_NEAR(first.next_offset, period / 2, 1e-18);

  CHECK_THROWS(release_search({{1e-12, 100e-12}}, period, 5e-12));                          // no run at 0
  CHECK_THROWS(release_search({{0.0, 100e-12}, {100e-12, 300e-12}}, period, 5e-12));        // off the sawtooth
  CHECK_THROWS(release_search({{0.0, 100e-12}, {700e-12, -600e-12}}, period, 5e-12));       // beyond a period
  CHECK_THROWS(release_search({{0.0, 100e-12}, {100e-12, 625e-12}, {200e-12, -100e-12}}, period, 5e-12));
}

void test_tool() {
  const auto done = pllmeasure("release-search " + quoted("release_points_done.txt") +
                               " --period 625e-12 --resolution 5e-12");
  CHECK(done.status == 0);
  CHECK_NEAR(figure(done, "release_error_min_s"), -155.17e-12, 0.01e-12);
  CHECK_NEAR(figure(done, "release_error_max_s"), 472.27e-12, 0.01e-12);
  CHECK_NEAR(figure(done, "sampled_min_s"), -152.73e-12, 0.01e-12);
  CHECK_NEAR(figure(done, "release_error_max_ps"), 472.27, 0.01);

  const auto open = pllmeasure("release-search " + quoted("release_points_open.txt") +
                               " --period 625e-12 --resolution 5e-12");
  CHECK(open.status == 0);
  CHECK_NEAR(figure(open, "next_offset_s"), 390.625e-12, 0.001e-12);
  CHECK(std::isnan(figure(open, "release_error_min_s")));

  CHECK(pllmeasure("release-search " + quoted("release_points_garbled.txt") +
                   " --period 625e-12 --resolution 5e-12").status == 2);
  CHECK(pllmeasure("release-search " + quoted("release_points_off.txt") +
                   " --period 625e-12 --resolution 5e-12").status == 2);
  CHECK(pllmeasure("release-search " + quoted("no_such_file.txt") + " --period 625e-12 --resolution 5e-12").status ==
        2);

  const auto edges = pllmeasure("release-edges " + quoted("release_early.txt") + " --level 0.6");
  CHECK(edges.status == 0);
  CHECK_NEAR(figure(edges, "release_error_s"), -0.3e-9, 1e-13);
  CHECK(pllmeasure("release-edges " + quoted("release_detector_early.txt") + " --level 0.6").status == 2);
  CHECK(pllmeasure("release-edges " + quoted("release_no_clear.txt") + " --level 0.6").status == 2);
}

}  // namespace

int main() {
  test_edges();
  test_search();
  test_tool();
  return check::finish();
}

#include <cstdio>
#include <sstream>

#include "check.hpp"
#include "tool_run.hpp"

namespace {

using Run = ToolRun;

Run pllnoise(const std::string& arguments) { return run_tool("pllnoise", arguments); }

std::string quoted(const std::string& name) { return "'" + case_path(name) + "'"; }

}  // namespace

int main() {
  // BIAS POINTS
  // clocks.txt holds a 1 GHz sine on v(p)-v(n); the first point of the last
  // whole cycle is its rising zero crossing.
  const auto points = pllnoise("points " + quoted("clocks.txt") + " --signal 'v(p)-v(n)' --columns 'v(p),v(n)' --count 4");
  CHECK(points.status == 0);
  std::istringstream lines(points.output);
  int rows = 0;
  for (std::string line; std::getline(lines, line);)
    if (line.rfind("point ", 0) == 0) ++rows;
  CHECK(rows == 4);
  CHECK(points.output.find("point 1 1.570796 0.850000 0.350000") != std::string::npos);   // peak a quarter cycle on
  CHECK(points.output.find("period_s = 1e-09") != std::string::npos);

  // MISSING OR GARBLED INPUTS
  CHECK(pllnoise("").status == 2);
  CHECK(pllnoise("jitter").status == 2);
  CHECK(pllnoise("points " + quoted("no_such_file.txt") + " --columns 'v(p)'").status == 2);
  CHECK(pllnoise("points " + quoted("clocks.txt") + " --signal 'v(p)-v(n)' --columns 'v(q)'").status == 2);
  CHECK(pllnoise("points " + quoted("clocks.txt") + " --signal 'v(p)-v(n)' --columns 'v(p)' --count 2").status == 2);

  const std::string rest = " --kick-run " + quoted("clocks.txt") + " --sweep " + quoted("clocks.txt") +
                           " --ports g1 --sweep-from 0 --noise " + quoted("isf_noise.txt") + " --white 6.4e9";
  CHECK(pllnoise("isf --kicks " + quoted("isf_kicks.txt") + rest).status == 2);            // 3 kicks, 20 needed
  CHECK(pllnoise("isf --kicks " + quoted("isf_kicks_garbled.txt") + rest).status == 2);
  CHECK(pllnoise("isf --kicks " + quoted("no_such_file.txt") + rest).status == 2);
  CHECK(pllnoise("isf --kicks " + quoted("isf_kicks.txt")).status == 2);
  CHECK(pllnoise("isf --kicks " + quoted("isf_kicks.txt") + rest + " --offset -1").status == 2);

  return check::finish();
}

#include "release.hpp"

#include <algorithm>
#include <cmath>

#include "crossing.hpp"
#include "input_error.hpp"
#include "parse.hpp"

namespace {

double first_after(const std::vector<double>& edges, double time, const std::string& what) {
  const auto next = std::upper_bound(edges.begin(), edges.end(), time);
  if (next == edges.end()) throw InputError("no " + what);
  return *next;
}

}  // namespace

ReleaseEdges release_edges(const Waveform& run, double level) {
  const auto& time = run.time();
  const auto fref = smooth_crossings(time, run.column("v(fref)"), level, Edge::rising);
  const auto fref_falls = smooth_crossings(time, run.column("v(fref)"), level, Edge::falling);
  const auto fdiv = smooth_crossings(time, run.column("v(fdiv)"), level, Edge::rising);
  const auto release = crossings(time, run.column("v(div_release)"), level, Edge::rising);
  const auto clear = crossings(time, run.column("v(xpfd.clear)"), level, Edge::falling);
  if (release.empty()) throw InputError("div_release never rises");

  ReleaseEdges edges;
  edges.retiming = first_after(fref, release.front(), "reference edge after the release");
  edges.paired = first_after(fref, edges.retiming, "second reference edge after the release");
  edges.feedback = first_after(fdiv, edges.retiming, "fdiv rising edge after the release");
  edges.detector_release = first_after(clear, release.front(), "detector release after the logic's") - edges.retiming;
  const double high = first_after(fref_falls, edges.retiming, "reference fall after the retiming edge") - edges.retiming;
  if (edges.detector_release <= 0 || edges.detector_release >= high)
    throw InputError("the detector leaves reset outside the retiming edge's high time, so it does not skip that edge");
  return edges;
}

ReleaseSearch release_search(const std::vector<ReleasePoint>& points, double period, double resolution) {
  if (!(period > 0) || !(resolution > 0)) throw InputError("the period and the resolution must be positive");
  const auto start = std::find_if(points.begin(), points.end(), [](const ReleasePoint& p) { return p.offset == 0; });
  if (start == points.end()) throw InputError("no run at offset 0");
  const double level = start->error + start->offset;

  // The run at offset 0 stands again one period on, past the jump.
  double low = 0, high = period;
  for (const auto& point : points) {
    if (!(point.offset >= 0 && point.offset < period) || !std::isfinite(point.error))
      throw InputError("offset outside one period, or an error that is not a number");
    const double step = point.error + point.offset - level;
    if (std::fabs(step) < period / 4)
      low = std::max(low, point.offset);
    else if (std::fabs(step - period) < period / 4)
      high = std::min(high, point.offset);
    else
      throw InputError("a run lies off the sawtooth of the first feedback edge");
  }
  for (const auto& point : points) {
    const double step = point.error + point.offset - level;
    const bool before = std::fabs(step) < period / 4;
    if ((before && point.offset > high) || (!before && point.offset < low))
      throw InputError("the error jumps more than once over the offsets");
  }

  ReleaseSearch search{};
  search.low = low;
  search.high = high;
  search.done = high - low <= resolution;
  search.next_offset = search.done ? 0 : (low + high) / 2;
  const auto [smallest, largest] = std::minmax_element(
      points.begin(), points.end(), [](const ReleasePoint& a, const ReleasePoint& b) { return a.error < b.error; });
  search.sampled_min = smallest->error;
  search.sampled_max = largest->error;
  search.bound_min = search.sampled_min - (high - low);
  search.bound_max = search.sampled_max + (high - low);
  return search;
}

std::vector<ReleasePoint> read_release_points(const std::string& path) {
  std::vector<ReleasePoint> points;
  for_each_line(path, [&](const std::vector<std::string>& words, const std::string& where) {
    if (words.size() != 2) throw InputError(where + ": expected 'offset_s error_s'");
    points.push_back({parse_number(words[0], where + " offset_s"), parse_number(words[1], where + " error_s")});
  });
  if (points.empty()) throw InputError(path + ": no runs");
  return points;
}

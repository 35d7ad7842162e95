#pragma once

#include <string>
#include <vector>

#include "wrdata.hpp"

// RELEASE FROM STANDBY
// One release in a run of the release deck: the logic's div_release rises,
// the next rising reference edge at the detector retimes it, and the detector,
// left while that edge is high, first compares the edge after it with the
// first fdiv rising edge.
struct ReleaseEdges {
  double retiming;          // s, reference edge at the detector that retimes the release
  double paired;            // the next reference edge, the detector's first
  double feedback;          // first fdiv rising edge after the retiming edge
  double detector_release;  // the detector's latch clear falling, which must lie inside the retiming edge's high time

  double error() const { return feedback - paired; }   // positive: feedback late
};

// From columns v(fref), v(fdiv), v(div_release) and v(xpfd.clear)
ReleaseEdges release_edges(const Waveform& run, double level);

// SEARCH OVER THE 1.6 GHZ PHASE
// Each run moves the reference by offset within one period of the 1.6 GHz
// clock, while the tank source stays as it was. The error then falls one for
// one with the offset and jumps up by a period once, where the release passes
// the edge that the first stage still takes, so error + offset takes two values
// a period apart. A search starts with a run at offset 0 and halves the offset
// range that holds the jump.
struct ReleasePoint {
  double offset;   // s, added to the reference delay
  double error;    // s
};

struct ReleaseSearch {
  bool done;
  double next_offset;   // s, the next run, while not done
  double low;           // the jump lies between these offsets
  double high;
  double sampled_min;   // s, extremes of the runs
  double sampled_max;
  double bound_min;     // the extremes widened by high - low, which the jump's place can add
  double bound_max;
};

ReleaseSearch release_search(const std::vector<ReleasePoint>& points, double period, double resolution);

// Lines "offset_s error_s"
std::vector<ReleasePoint> read_release_points(const std::string& path);

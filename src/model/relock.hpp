#pragma once

#include <cstddef>
#include <limits>
#include <vector>

#include "params.hpp"

struct LockPoint {
  int band = -1;
  double vctrl = std::numeric_limits<double>::quiet_NaN();
  double reference_hz = std::numeric_limits<double>::quiet_NaN();
};

struct LockRange {
  LockPoint high, low;  // highest and lowest lock vctrl
  int searches = 0;
};

// The band that the logic's own search chooses from reset at this reference
int searched_band(const ModelParams& params, double reference_hz, ReleaseEnd release);

// Output frequencies from f_low to f_high at step_hz or finer, each searched at
// both ends of the release error, since a target within a count of a band
// boundary can go either way. Every band chosen at a frequency gives a lock
// point there.
LockRange lock_range(const ModelParams& params, double f_low, double f_high, double step_hz);

struct RelockRun {
  LockPoint point;
  ReleaseEnd release = ReleaseEnd::max;
  double release_error = 0.0;  // s
  bool locked = false;         // locked and settled before the standby
  double relock = std::numeric_limits<double>::quiet_NaN();  // s from STANDBY's end to within 10 ps, NaN if never
  double first_error = std::numeric_limits<double>::quiet_NaN();  // s, first detector comparison after the release
  double locked_vctrl = 0.0;   // V as the standby began
  double held_vctrl = 0.0;     // V as it ended
  double excursion = 0.0;      // V, largest distance of vctrl from its held value after the exit
  double leakage = 0.0;        // A drawn at the lock point
  double restart_offset = std::numeric_limits<double>::quiet_NaN();  // Hz at the release after the exit
  bool lost = false;           // sticky loss of lock, cal_fail, or no lock flag at the end
  bool searched = false;       // a search after the standby began
  bool preset = false;         // a preset after the standby began
};

// Locks the band of the point as a manual band, holds lock for hold_s, sets
// CTRL.standby for standby_s, and runs after_s beyond its end.
RelockRun run_relock(const ModelParams& params, const LockPoint& point, ReleaseEnd release, double standby_s,
                     double after_s = 8e-6, double hold_s = 5e-6);

// Index of the slowest time; one that is NaN (never settled) counts as slowest
std::size_t slowest(const std::vector<double>& times);

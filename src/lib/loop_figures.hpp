#pragma once

#include <string>
#include <vector>

#include "agreement.hpp"

// PRINTED VALUES
// Every time below is derived from the printed times before it, because the
// decks and the bench's windows take the printed values.
double printed_time(double seconds);  // %.6e, as in the decks

// RUN TIMES
// The reference source's delay that puts a reference edge at the detector at
// detector_time, brought into (0, period]
double source_delay(double detector_time, double buffer_delay, double period);

struct LoopStart {
  double buffer_delay;      // s, reference source to the detector
  double zero;              // reference edge at the detector, the phase error ahead of the feedback edge
  double period;            // of the reference
  double reference_delay;   // source delay that puts a reference edge at zero
  double detector_release;  // 1 ns before the reference edge ahead of zero, which retimes it
};

// From a slice whose reference source had slice_delay: its feedback edge and
// its first reference edge after the buffer
LoopStart loop_start(double feedback_edge, double buffered_edge, double slice_delay, double phase_error_ps,
                     double reference_hz);

// A transistor run keeps the slice's reference until its dividers have left
// reset, because the retimed release ties their first edges to that reference.
// From after past the slice's buffered edge the reference walks by shift, while
// the detector is held, so that an edge falls at zero.
struct ReferenceWalk {
  double shift;   // s, later edges positive, within half a period
  double from;
  double to;      // 0.3 ns before the detector's release
};
ReferenceWalk reference_walk(const LoopStart& start, double buffered_edge, double after);

// A run held for hold after the feedback edge, its figures taken before the stop
struct HeldRun {
  double stop;
  double output_from;      // output_window before the stop
  double last_cycle_from;  // one reference period before the stop
};
HeldRun held_run(const LoopStart& start, double feedback_edge, double hold, double output_window);

// A settling run whose reference steps a whole number of periods after zero,
// the nearest to step_after, and runs for step_window more. A phase_window
// above zero ends the phase step's comparison that long after zero, less
// 10 ns, instead of 10 ns before the reference step.
struct SteppedRun {
  int step_cycles;
  double model_step_at;      // s after zero, the model's clock
  double source_step_at;     // the source's clock
  double step_time;          // the deck's clock
  double stop;
  double model_stop;
  double output_from;        // output_window before the step
  double last_cycle_from;    // one reference period before the step
  double phase_step_to;      // 10 ns before the model's phase step run or the phase window ends
  double reference_step_to;  // 10 ns before its reference step run stops
};
SteppedRun stepped_run(const LoopStart& start, double step_after, double step_window, double output_window,
                       double phase_window = 0.0);

// A run of whole reference cycles from zero
struct CycleRun {
  double stop;          // 1 ns after the last cycle
  double before_first;  // 0.5 ns before zero, ahead of the first pump pulse
  double last_middle;   // middle of the last cycle
};
CycleRun cycle_run(const LoopStart& start, int cycles);

double projected_minutes(double seconds, double simulated, double stop);  // at the pace of a run of simulated s

// WAVEFORMS
double window_mean(const Series& series, double from, double to);  // samples with from <= t <= to

// The change between two times, each value first rounded to the six decimals
// that the bench prints
double printed_rise(const Series& series, double from, double to);

// OSCILLATOR
double tuning_gain(double low_hz, double high_hz, double step_v);  // Hz/V

// Within 0.5 MHz and 1% of local gain
bool tunings_match(double model_ghz, double model_gain_mhz_v, double behavioural_ghz, double behavioural_gain_mhz_v);

// The "curve vctrl hz ..." lines of pllmodel curve as the ngspice function
// oscillator_hz(v), four points a line, the numbers as written
std::string oscillator_function(const std::string& curve_path);

// The amplitude, as written, of the band's row nearest vctrl in a table of
// "band vctrl freq_hz amp_v ..." rows
std::string nearest_amplitude(const std::string& table_path, int band, double vctrl);

// REFERENCE STEP
// Every feedback cycle counted ratio output cycles, over at least cycles - 1 of them
bool count_ok(double periods, double ratio_min, double ratio_max, double cycles, double ratio);

// PHASE ERROR SERIES
struct SeriesDifference {
  int cycles;  // compared, the shorter series' length
  double rms;
  double max;  // largest magnitude
};

// The error column of "reference_ns error_ps" lines, one a cycle, skipping
// lines that start with #
std::vector<double> read_error_series(const std::string& path);

SeriesDifference series_difference(const std::vector<double>& first, const std::vector<double>& second);

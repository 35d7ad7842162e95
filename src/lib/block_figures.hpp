#pragma once

#include <cstddef>
#include <string>
#include <utility>
#include <vector>

#include "wrdata.hpp"

// 'name = value' lines in file order; every other line is skipped. A name
// given twice is an error, because no reader could tell which one holds.
struct Figures {
  std::string path;
  std::vector<std::pair<std::string, std::string>> entries;

  bool has(const std::string& name) const;
  const std::string& text(const std::string& name) const;
  double number(const std::string& name) const;
};

Figures read_figures(const std::string& path);

// SUPPLY LEVELS
// Thresholds and levels of the block decks, from vdd and the bias block's vmid
struct BenchLevels {
  double bit_low;       // band bit levels, 0 and vdd
  double bit_high;
  double half;          // vdd / 2, logic threshold
  double low;           // 30 % of vdd, slope window
  double high;          // 70 %
  double rise_low;      // 10 % of vdd, rise time window
  double rise_high;     // 90 %
  double swing;         // 40 % of vdd, the slope window's span
  double vctrl_high;    // top of the control range, 0.3 V below vdd
};

BenchLevels bench_levels(double vdd);

// Five control voltages from 0.3 V to the top of the range, with vmid in the
// middle, given as they are written to the decks, and three more 0.1 V apart
// at each end up to 0 and vdd, where the sources run out of headroom.
std::vector<double> pump_points(double vmid, double vctrl_high, double vdd);

// Oscillator rows beyond the control range, 0.1 V apart from 0 up to 0.3 V and
// from the top of the range up to vdd, the ends 0 and vdd included.
std::vector<double> reach_points(double vctrl_high, double vdd);

// OSCILLATOR TABLE
// One run of the oscillator test circuit. The table has "band vctrl freq_hz
// amp_v out_amp_v" lines, the parameter file "osc band vctrl freq_hz" lines.
struct OscillatorRun {
  int band;
  std::string vctrl_text;   // as written to the deck (0.3, 0.40)
  double vctrl;             // V
  double frequency;         // Hz
  double amplitude;         // V, differential at the tank
  double output_amplitude;  // V, differential at the output buffer
};

std::vector<OscillatorRun> read_oscillator_table(const std::string& path);
std::vector<OscillatorRun> read_oscillator_parameters(const std::string& path);

// By band, then by vctrl
void sort_runs(std::vector<OscillatorRun>& runs);

struct FineGrid {
  double first = 0.4;       // V
  double step = 0.1;        // V
  double clearance = 0.02;  // V, the last point stays this far below the top
  double margin = 40e6;     // Hz, around the lock window
  double spacing = 0.03;    // V, a point this close to a run is not repeated
};

struct GridPoint {
  int band;
  double vctrl;
};

// Grid points of every band (or of only_band) whose frequency, interpolated
// between the band's runs, lies within the margin of [low, high]. A band that
// stops short of an end of the control range gets no point beyond its runs.
std::vector<GridPoint> fine_points(std::vector<OscillatorRun> runs, double low, double high, double vctrl_high,
                                   int only_band = -1, const FineGrid& grid = FineGrid());

// END ROWS
// The rows at the ends of the control range that a band still needs, given its
// vmid run. A band whose vmid run lies more than the margin below [low, high]
// leaves out its low end as long as its next run above vmid lies below low as
// well, because the model's curve between those two runs then stays below the
// window, and the low end only sets the slope at vmid. The top end of a band
// above the window goes the same way. Called before the fine points, a band
// of either kind does not list that end yet.
struct EndRows {
  double vmid;
  double bottom;     // V, vctrl_low
  double top;        // V, vctrl_high
  double low;        // Hz
  double high;       // Hz
  double margin = FineGrid().margin;
};

std::vector<GridPoint> end_points(std::vector<OscillatorRun> runs, const EndRows& ends);

// BAND SEARCH
// As the logic searches: binary from the MSB at vmid, then the neighbour across
// the last decision, and the band whose vmid frequency lies nearer the target
// is kept. Higher codes lower the frequency. The search stops at the first
// band that has no run at vmid yet, so that the band can be run and the search
// taken again.
struct SearchStep {
  int band;
  bool needs_run;  // the band has no run at vmid
};

SearchStep band_search(const std::vector<OscillatorRun>& runs, double vmid, double target);

// LOCK POINT
// The band whose vmid run lies nearest the target (the first on a tie)
int nearest_band(const std::vector<OscillatorRun>& runs, double vmid, double target);

// vctrl where the band crosses the target, linear between its runs, or its
// lowest run's vctrl when it never does
double lock_vctrl(const std::vector<OscillatorRun>& runs, int band, double target);

// Hz/V over the step between runs that holds vctrl, the band's end steps
// beyond its runs
double local_gain(const std::vector<OscillatorRun>& runs, int band, double vctrl);

// One step of a band toward its lock point. While the band's runs all lie on
// one side of the target, the next run is the nearest fine grid point or end of
// the control range beyond them on the target's side. Once two runs lie on
// either side, the step gives the lock vctrl between them. Frequency rises with
// vctrl in every band.
struct LockStep {
  bool needs_run;
  double vctrl;  // V, the point to run, or the lock vctrl once bracketed
};

LockStep lock_search(const std::vector<OscillatorRun>& runs, int band, double target, double vctrl_high,
                     const FineGrid& grid = FineGrid());

// DETECTOR
// Feedback edge offset at zero pump charge, from one run and a nominal pump
// current
double zero_charge_offset(double offset, double charge, double pump);

// Reference delay for a second run whose offset lands the step past the zero
// charge point, on the side away from the first run
double second_run_delay(double delay, double offset, double zero, double step);

// Every figure of two detector runs (except the charge itself) interpolated to
// zero charge. The charge must follow the feedback edge and the runs must lie
// more than min_separation apart.
std::vector<std::pair<std::string, double>> zero_charge_figures(const Figures& first, const Figures& second,
                                                                double min_separation = 5e-12);

// DIVIDER
// The first fdiv edge after release traced back stage by stage to the tank edge
// that caused it: TSPC stages on their clock's rising edge, C2S on its input's
// rising difference, CML stages on their input's falling difference.
struct DividerTiming {
  double tank_to_fdiv;     // s
  double release_latency;  // s, release to that fdiv edge
};

DividerTiming trace_divider(const Waveform& waveform, double release, double half);

// NOISE
// wrdata lines "frequency density" with the density in V/sqrt(Hz) (or A into
// 1 ohm), kept where the frequency is positive and squared to V^2/Hz.
struct SpectrumPoint {
  double frequency;  // Hz
  double density;    // V^2/Hz
};

std::vector<SpectrumPoint> read_noise_spectrum(const std::string& path);

// Trapezoids over the points inside [from, to], V^2
double integrated_noise(const std::vector<SpectrumPoint>& spectrum, double from, double to);

// Log-log interpolation at the frequency, between the first point at or above
// it and the point before
double spot_noise(const std::vector<SpectrumPoint>& spectrum, double frequency);

// One-sided PSD of a white edge sequence: an edge of slope s at rate r with
// voltage variance v has timing noise 2 v / s^2 / r, s^2/Hz.
double edge_psd(double variance, double slope, double rate);

// Slope of a sine of this amplitude at its zero crossing
double sine_slope(double frequency, double amplitude);

// C2S edge and the TSPC stages behind it, each with its own slope
struct DividerNoise {
  double variance;  // s^2, one edge
  double psd;       // s^2/Hz, from the printed variance
};

DividerNoise divider_noise(double c2s_variance, double c2s_slope, double tspc_variance, double tspc_slope,
                           int tspc_stages, double rate);

// The pump is noisy only while both switches are on, a fraction both_on * rate
// of the time. The flicker corner is read off the density at low_frequency.
struct PumpNoise {
  double white;           // A^2/Hz, averaged over the reference cycle
  double flicker_ratio;   // density at low_frequency over the white one
  double flicker_corner;  // Hz, from the printed ratio
};

PumpNoise pump_noise(double white, double low, double low_frequency, double both_on, double rate);

// OSCILLATOR NOISE
// Sum of the bias block, varactor bias ladder and varactor gate resistor
// sources of an ISF estimate, dBc/Hz
double bias_noise_dbc(const Figures& isf);

// The bias sources moved out of the oscillator's 1/f^2 noise and referred to
// vctrl through the local gain: S_v = 2 L(f_m) f_m^2 / K^2.
struct NoiseSplit {
  double bias_v2hz;
  double white_dbc;  // what remains of the oscillator's own
};

NoiseSplit split_oscillator_noise(double white_dbc, double bias_dbc, double gain, double offset);

// LOCK WINDOW
// Largest deviation of a step's local gain from its band's mean gain, over the
// steps between adjacent runs that reach into [low, high], and its band
struct GainSpread {
  double fraction;
  int band;
};

GainSpread local_gain_spread(std::vector<OscillatorRun> runs, double low, double high);

// The runs inside [vctrl_low, vctrl_high], where the loop can lock; rows beyond
// it feed only the model's excursions out of the range.
std::vector<OscillatorRun> control_range_runs(const std::vector<OscillatorRun>& runs, double vctrl_low,
                                              double vctrl_high);

struct AmplitudeRange {
  double low;   // V
  double high;  // V
};

AmplitudeRange lock_amplitude_range(const std::vector<OscillatorRun>& runs, double low, double high);

// COLD LOCK
// Index of the longest lock time, the first on a tie
std::size_t slowest_lock(const std::vector<double>& lock_times);

// PARAMETER FILE ROWS
// Pump currents, "pump_up vctrl A" and "pump_down vctrl A" lines of the pump
// log, paired in order where the vctrl agrees. A source with no headroom left
// (down at 0 V, up at vdd) delivers nothing, and the deck then reads the other
// side's leakage, about a nanoampere into vctrl. A negative current down to
// leakage_floor is taken as zero, and a larger one is refused.
struct PumpRow {
  std::string vctrl_text;
  double up;    // A
  double down;  // A
};

std::vector<PumpRow> read_pump_rows(const std::string& path, double leakage_floor = 10e-9);

// RUN TIME
// User and system seconds of the shell and its children, the output of the
// shell's times builtin
double cpu_seconds(const std::string& times_path);

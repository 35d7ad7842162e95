#pragma once

#include <optional>
#include <string>
#include <vector>

#include "wrdata.hpp"

// CONTROL EDGES
// Times of the logic's vco_en and tail_bypass edges in a restart deck, and
// the time where the deck stops.
struct ControlTimes {
  double vco_en;       // s
  double tail_bypass;  // s
  double stop;         // s
};

// Out of standby: vco_en rises at lead, tail_bypass falls hold after it, and
// the run goes on past beyond that.
ControlTimes exit_times(double lead, double hold, double past);

// Into standby: running until running, where vco_en falls and tail_bypass
// rises on the same clock edge, and the run stops standby after that.
ControlTimes entry_times(double running, double standby);

// FREQUENCY AFTER VCO_EN
// Times are taken from vco_en rising at the oscillator, the last rising edge
// of its column. The settled frequency and amplitude are those of the
// reference stretch that ends where tail_bypass falls after it, and drift is
// the frequency of that stretch's second half less that of its first. Each
// window holds its frequency from both edges of the tank's zero crossings and
// its half peak-to-peak swing. Rows start at the first window both of whose
// halves swing at least half the settled amplitude, since a window that holds
// the start itself gives no frequency worth the name, and run to the last
// whole window.
struct RestartSettings {
  double level;               // V, threshold of the control columns
  double window = 5e-9;       // s
  double reference = 50e-9;   // s
};

struct RestartRow {
  double time;       // s after vco_en, the window's centre
  double frequency;  // Hz
  double offset;     // Hz, against the settled frequency
  double amplitude;  // V
};

struct RestartFigures {
  double enable;              // s, vco_en at the oscillator
  double bypass;              // s after vco_en, tail_bypass at the oscillator
  double settled_frequency;   // Hz
  double settled_amplitude;   // V
  double drift;               // Hz
  std::vector<RestartRow> rows;
};

RestartFigures restart_figures(const Waveform& waveform, const std::string& tank, const std::string& vco_en,
                               const std::string& tail_bypass, const RestartSettings& settings);

// WHOLE-LOOP EXIT
// The logic's edges out of STANDBY in a whole-loop deck, on its clock of half
// the reference: vco_en rises lead after the reference edge at ref_delay
// (RESTART), tail_bypass falls restart_cycles logic cycles later (ARM), and the
// release comes one cycle after that (ACQUIRE). The deck stops four reference
// periods past after_s beyond vco_en.
struct ExitTimes {
  double vco_en;       // s
  double tail_bypass;  // s
  double release;      // s
  double stop;         // s
};

ExitTimes loop_exit_times(double ref_hz, double ref_delay, double lead, int restart_cycles, double after);

// The restart's frequency is the tank's over the window that ends at the
// release, and its offset is that less the oscillator table's frequency at the
// held vctrl. The detector's edge pairs run from the release until after_s
// beyond vco_en; relock is the time from vco_en to the reference edge from
// which every error stays within band of the mean of the last cycles. vctrl
// is held at its value at the release, its excursion is its largest distance
// from that value after the release, and its final value its mean from the
// first of the last cycles' reference edges to the end.
struct ExitSettings {
  double vco_en;            // s
  double release;           // s
  double after;             // s
  double table_hz;          // Hz
  double level;             // V, threshold of the detector's inputs
  double window = 5e-9;     // s
  double band = 10e-12;     // s
  int last = 20;
};

struct ExitFigures {
  double restart_frequency;     // Hz
  double restart_offset;        // Hz
  int cycles;
  double first_error;           // s, feedback late when positive
  double final_error;           // s
  double mean_error;            // s, over the last cycles
  std::optional<double> relock; // s after vco_en, empty if never within band
  double held_vctrl;            // V
  double excursion;             // V
  double final_vctrl;           // V
};

ExitFigures exit_figures(const Waveform& waveform, const std::string& tank, const std::string& reference,
                         const std::string& feedback, const std::string& vctrl, const ExitSettings& settings);

// LEAKAGE
// "leak_source VCTRL_V I_A" lines of the leakage deck's log, the current of
// the source that holds vctrl as ngspice signs it (positive into its plus
// terminal). The rows must run from 0 to vdd in equal steps, both ends
// included, where the last step may be shorter because the sweep's step need
// not divide vdd. They give the current drawn out of vctrl.
struct LeakRow {
  double vctrl;    // V
  double current;  // A, positive out of vctrl
};

std::vector<LeakRow> read_leak_rows(const std::string& path, double vdd);

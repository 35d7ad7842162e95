#pragma once

#include <optional>
#include <string>
#include <utility>
#include <vector>

// NUMBER TEXT
// Values that reach a deck or a run's name are rounded to the digits that the
// deck carries, and the next step starts from the rounded value.
double six_digits(double value);                // printf "%.6g", read back
std::string six_digit_text(double value);

// BAND ENDS
// One line per band: "band f_at_vctrl_low_hz f_at_vctrl_high_hz", in that order.
struct BandEnds {
  int band;
  double at_low;    // Hz
  double at_high;   // Hz
};

std::vector<BandEnds> read_band_ends(const std::string& path);

// The band whose straight line between its ends puts the frequency nearest the
// control voltage, and the control voltage on that line.
struct PushingPoint {
  int band;
  double vctrl;
};

PushingPoint pushing_point(const std::vector<BandEnds>& bands, double vctrl_low, double vctrl_high, double frequency,
                           double vctrl_centre);

// OSCILLATOR RUNS
// One line per run: "band vctrl f_hz amp_v power_mw tail_ma".
struct VcoRun {
  int band;
  double vctrl;
  double frequency;   // Hz
  double amplitude;   // V, differential peak
  double power;       // mW
  double tail;        // mA
};

std::vector<VcoRun> read_vco_runs(const std::string& path);

struct RunExtremes {
  double amplitude_min;   // V
  double amplitude_max;   // V
  double power_max;       // mW
};

RunExtremes run_extremes(const std::vector<VcoRun>& runs);

// Frequency step over tail current step, MHz/mA. The tail must move by 0.01 mA.
double pushing_mhz_per_ma(const VcoRun& base, const VcoRun& pushed);

// STRESS
// One line per device and run: "run device vgs vgd vds", each the largest
// magnitude over the run.
struct StressRow {
  std::string run;
  std::string device;
  double vgs;
  double vgd;
  double vds;
};

std::vector<StressRow> read_stress(const std::string& path);

struct StressWorst {
  std::string kind;     // vgs, vgd or vds
  double value;         // V
  std::string device;
  std::string run;
};

// The largest of each kind, the first row that reaches it.
std::vector<StressWorst> worst_by_kind(const std::vector<StressRow>& rows);

// A device's group is its name up to the first '_', less trailing digits
// (bank3_switch is in bank). Groups come in the order of their first row.
std::string device_group(const std::string& device);
std::vector<std::pair<std::string, double>> worst_by_group(const std::vector<StressRow>& rows);

// BAND MODEL
// 1/f^2 is taken as linear in the bank code, and the control range adds the
// same amount of 1/f^2 to every band. Two runs at the low end of the control
// range give the line, one at the high end gives the range.
struct EndRun {
  int band;
  double frequency;   // Hz
};

class BandModel {
 public:
  BandModel(const EndRun& low_first, const EndRun& low_second, const EndRun& high);
  double frequency(int band, bool high_end) const;   // Hz, six digits

 private:
  int first_band_;
  int high_band_;
  double first_;    // 1/f^2 at the low end of first_band_, six digits
  double slope_;    // change of 1/f^2 per code
  double high_;     // 1/f^2 at the high end of high_band_, six digits
};

// LOCK SEARCH
struct LockSearch {
  double f_low;        // Hz, predicted at vctrl_low
  double f_high;       // Hz, predicted at vctrl_high
  double target;       // Hz
  double vctrl_low;    // V
  double vctrl_high;   // V
};

// The control voltage on the predicted line, or nothing when the target lies
// more than a sixth of the band's range beyond either end.
std::optional<double> lock_start(const LockSearch& search);

// One step along the predicted slope from a run at vctrl. A step past the
// control range stops at its end, and gives nothing when that end misses the
// target by more than the tolerance.
std::optional<double> lock_refine(const LockSearch& search, double vctrl, double frequency, double tolerance);

// One line per lock point: "target_hz band vctrl".
struct LockCase {
  double target;   // Hz
  int band;
  std::string vctrl;
};

std::vector<LockCase> read_lock_cases(const std::string& path);

// The case at the target whose control voltage lies nearest the middle, the
// distances taken to six significant digits and the lower band on a tie.
LockCase middle_case(const std::vector<LockCase>& cases, double target, double middle);

// NOISE ESTIMATES
// One line per lock point: "target_hz band vctrl pn_dbc estimate_file tank_band".
struct Estimate {
  double target;       // Hz
  int band;
  std::string vctrl;
  std::string noise;   // dBc/Hz at the offset, as the estimate gave it
  std::string file;
  int tank_band;
};

std::vector<Estimate> read_estimates(const std::string& path);

// The value of the one 'name = value' line of that name in a file
double figure_in(const std::string& path, const std::string& name);

// The highest phase noise, the first row on a tie.
const Estimate& worst_estimate(const std::vector<Estimate>& estimates);

// case_low_bB_dbc or case_high_bB_dbc for every row, low below the centre, and
// case_low_tank_band or case_high_tank_band after the first row of each.
std::vector<std::string> case_figures(const std::vector<Estimate>& estimates, double centre);

// ISF DECKS
// Each slow port's kick time, then the end of the run after the last kick.
std::vector<double> sweep_times(double settle, double spacing, int ports, double hold);

struct KickTimes {
  std::vector<double> differential;   // s
  std::vector<double> common;         // s
  double stop;                        // s, one period after the next kick would be
};

// Each kick lands 1/count of a period later in the cycle than the one before,
// after spacing whole periods. The common-mode kicks follow the differential ones.
KickTimes kick_times(double start, double period, double spacing, int differential, int common);

struct Pulse {
  double time;     // s, centre
  double charge;   // C
};

// One line per pulse: "time_s charge_c"
std::vector<Pulse> read_pulses(const std::string& path);

// A pwl current of triangular pulses of the given width, each carrying its charge.
std::string triangle_pwl(const std::vector<Pulse>& pulses, double width);

// NOISE TABLE
// From the figures that the noise deck prints: after each 'block POINT PORT'
// line, ngspice's frequency vector and an onoise_ vector per device and per
// part of a device (name_flicker, name_igig and so on). Only whole devices are
// kept, a name that extends another of its block by "_..." being a part, and
// their densities are squared from V/sqrt(Hz) to V^2/Hz.
struct NoiseDensity {
  std::string port;
  std::string device;      // the name less its "n." or one-letter prefix and, for "n.", its model
  std::string point;
  std::string frequency;   // as ngspice wrote it
  double density;
};

std::vector<NoiseDensity> read_noise_densities(const std::string& path);

// The source that a device's noise at a port is counted in, or "-" when that
// port does not carry it. A source belongs either to the tank ports or to one
// slow port, so that nothing is counted twice. Every noisy device lies inside
// the test circuit's instance xosc, and a device elsewhere is an error rather
// than going uncounted.
std::string noise_source(const std::string& port, const std::string& device);

// TANK
// From a "frequency zmag" table: the peak impedance and the Q of the
// half-power points, each found by linear interpolation.
struct Resonance {
  double resistance;   // ohm, the largest sample
  double q;
};

Resonance tank_resonance(const std::vector<double>& frequency, const std::vector<double>& impedance);
Resonance tank_resonance(const std::string& path);

// A tank point: the padding capacitor that brings the cells up to the point's
// capacitance, its square MIM side, and the coil that resonates at f0.
struct TankPoint {
  double padding;   // fF
  double side;      // um
  double coil;      // H
};

TankPoint tank_point(double capacitance_pf, double cells_ff, double f0);

// The tail current for the target amplitude, A = (4/pi) I rp, times 1.5, and
// the correction toward the target from a run, by at most a factor of 2.
double tail_start(double amplitude_target, double rp);
double tail_correction(double itail, double amplitude_target, double amplitude);

// The reference that the tail mirror scales to itail. The mirror ratio is
// written whole when it is whole, else to six digits, and the reference is
// taken from the ratio as written.
double tail_reference(double itail, double tail_m, double diode_m);

double tuning_range_pct(double f_low, double f_high);

// One line of the tank sweep's table, by its header's column names.
struct TankChoice {
  std::string capacitance;   // pF
  std::string coil;          // nH
  std::string tail;          // mA
};

// Among the points whose range covers [f_low, f_high] GHz and whose phase noise
// is at most pn_limit, the best FoM_T, the first on a tie.
std::optional<TankChoice> choose_tank(const std::string& path, double f_low, double f_high, double pn_limit);

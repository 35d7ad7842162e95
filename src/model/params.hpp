#pragma once

#include <istream>
#include <map>
#include <string>
#include <vector>

struct PumpCurrents {
  double up;    // A, into vctrl
  double down;  // A, out of vctrl
};

// The ends of the measured release error, the first feedback edge after a
// release against its reference edge (feedback late is positive)
enum class ReleaseEnd { min, max };

// Oscillator restart after a standby of standby_s: the frequency offset against
// f(band, vctrl) at each time after vco_en rose, linear between the rows. The
// oscillator is not running before the first row, and the last offset holds
// after the last.
struct RestartSet {
  double standby_s = 0.0;
  std::vector<double> time, offset;  // s, Hz
  double offset_at(double after) const;
};

// Pump current at trim code 0..7 as a share of the reset code's (3). The pump spans
// 0.6 to 1.6 times nominal linearly over the codes, so code 3 sits at 0.6 + 3/7 of
// nominal and every code is taken relative to that.
double trim_scale(int code);

class ModelParams {
 public:
  static constexpr int band_count = 16;

  // A run of one band (the loop comparison's lock-only file) may leave the other bands out.
  // The model bench's table leaves out the end rows of a band that lie beyond the output
  // range, so with short_ends a band may stop short of the control range (see check_reach).
  enum class Bands { every, listed, short_ends };
  static ModelParams read(const std::string& path, Bands bands = Bands::every);
  static ModelParams parse(std::istream& input, const std::string& name, Bands bands = Bands::every);

  bool has(const std::string& name) const { return scalars_.count(name) > 0; }
  double scalar(const std::string& name) const;
  void set_scalar(const std::string& name, double value) { scalars_[name] = value; }

  // Oscillator, monotone cubic through the table rows of one band. Outside the
  // table's vctrl span the end value is held.
  double frequency(int band, double vctrl) const;
  double gain(int band, double vctrl) const;  // dF/dV, Hz/V

  // Every band that stops short of the control range must lie beyond [f_low, f_high]
  // on the side that it leaves out and rise from its first row to its last, since the
  // end value held there stands in for rows that were never run.
  void check_reach(double f_low, double f_high) const;

  // vctrl inside [vctrl_low, vctrl_high] where the band gives f_hz, or NaN if it can't
  double lock_vctrl(int band, double f_hz) const;

  // Pump at the reset trim code. Beyond a table that stops short of vdd the up
  // current falls linearly to zero at vdd, and beyond one that stops short of
  // ground the down current falls to zero there, which is how the sources run out
  // of headroom. A table that reaches either rail holds its end row beyond it.
  PumpCurrents pump(double vctrl) const;

  // RELOCK INPUTS
  double release_error(ReleaseEnd end) const;  // s, from release_error_min_s and release_error_max_s

  // The set whose standby lies nearest, on a log scale, to the time vco_en was
  // low; a cold start takes the longest standby
  const RestartSet& restart_after(double low_s) const;
  const RestartSet& restart_cold() const;
  const std::vector<RestartSet>& restart_sets() const { return restart_sets_; }

  // Current drawn out of vctrl, linear between the rows and held beyond them;
  // none where the file has no leak rows
  bool has_leakage() const { return !leak_vctrl_.empty(); }
  double leakage(double vctrl) const;
  void set_leakage(double amps);  // a constant in place of the rows

  // vctrl span of a table's rows
  struct Span {
    double low, high;
  };
  Span band_span(int band) const;
  Span pump_span() const { return {pump_vctrl_.front(), pump_vctrl_.back()}; }
  Span leak_span() const;

  // Multiplies every oscillator frequency, e.g. to stand in for a capacitor corner
  void scale_frequency(double factor) { frequency_scale_ *= factor; }

  const std::string& name() const { return name_; }

 private:
  struct Curve {
    std::vector<double> x, y, slope;
    void prepare(const std::string& what);
    double value(double at) const;
    double derivative(double at) const;
  };

  std::string name_;
  std::map<std::string, double> scalars_;
  Curve bands_[band_count];
  Curve inside_[band_count];  // rows within the control range, where a band has rows beyond it
  const Curve& curve_at(int band, double vctrl) const;
  std::vector<double> pump_vctrl_, pump_up_, pump_down_;
  std::vector<double> leak_vctrl_, leak_current_;
  std::vector<RestartSet> restart_sets_;
  double frequency_scale_ = 1.0;
};

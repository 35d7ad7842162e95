#pragma once

#include <istream>
#include <map>
#include <string>
#include <vector>

struct PumpCurrents {
  double up;    // A, into vctrl
  double down;  // A, out of vctrl
};

// Oscillator frequency against the settled one, time_s after vco_en at the end
// of a standby of standby_s
struct RestartOffset {
  double standby_s;
  double time_s;
  double offset_hz;
};

// Current drawn out of vctrl with the pump tristated and the oscillator off
struct LeakCurrent {
  double vctrl_v;
  double current_a;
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

  // Pump at the reset trim code. Beyond the table the up current falls linearly to
  // zero at vdd and the down current to zero at ground, which is how the sources run
  // out of headroom.
  PumpCurrents pump(double vctrl) const;

  // The restart rows by standby and time, the leak rows by vctrl. The model
  // takes no figure from them yet.
  const std::vector<RestartOffset>& restart_offsets() const { return restart_; }
  const std::vector<LeakCurrent>& leak_currents() const { return leak_; }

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
  std::vector<double> pump_vctrl_, pump_up_, pump_down_;
  std::vector<RestartOffset> restart_;
  std::vector<LeakCurrent> leak_;
  double frequency_scale_ = 1.0;
};

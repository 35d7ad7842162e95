#pragma once

#include <limits>
#include <vector>

#include "filter.hpp"
#include "params.hpp"

// Levels of the logic's outputs as the analog blocks see them
struct Controls {
  int band = 8;
  int icp_trim = 3;
  bool pump_en = false;
  bool pfd_rst = true;
  bool preset = false;
  bool vco_en = false;
  bool tail_bypass = true;
  bool div_release = false;
};

struct PhaseSample {
  double time;   // reference edge at the detector, s
  double error;  // feedback edge minus reference edge, s (feedback early is negative)
};

// Net pump charge of one detector cycle, once both switches have opened after its reset pulse
struct PumpPulse {
  double time;
  double charge;  // C, into vctrl
};

// Dividers released by the retimer after the reference edge at 'time'
struct Release {
  double time;
  double offset;  // oscillator frequency offset of its restart then, Hz
};

enum class Event { None, ReferenceEdge, FeedbackEdge };

class Loop {
 public:
  Loop(const ModelParams& params, double reference_hz);

  // START
  void set_filter(const FilterState& state) { filter_state_ = state; }
  // Places the first feedback edge after every divider release
  void set_release_error(double seconds);
  // Oscillator and divider already running, first feedback edge at the detector at
  // first_feedback (the first reference edge is at 0)
  void start_locked(const Controls& controls, double first_feedback);

  // REFERENCE
  void step_frequency(double at, double hz);  // for periods that start at or after 'at'
  void step_phase(double at, double seconds);

  // Takes effect at the present time, except pfd_rst and div_release, which the
  // retimer passes on just after the next reference edge
  void apply(const Controls& controls);

  // Runs to the next reference or feedback edge at the detector, or to limit
  Event advance(double limit);

  double time() const { return time_; }
  double vctrl() const { return filter_state_.vctrl; }
  const FilterState& filter_state() const { return filter_state_; }
  double frequency() const;
  bool clk_logic() const { return clk_logic_; }
  bool div64() const { return div64_; }
  bool oscillating() const;
  const Controls& controls() const { return controls_; }
  const std::vector<PhaseSample>& phase_errors() const { return phase_errors_; }
  const std::vector<PumpPulse>& pump_pulses() const { return pulses_; }
  const std::vector<Release>& releases() const { return releases_; }

 private:
  static constexpr double never = std::numeric_limits<double>::infinity();

  double pump_current(double vctrl) const;
  double restart_offset(double at) const;
  double tank_frequency(double vctrl, double at) const;  // table and restart offset, Hz
  double phase_integral(const FilterState& start, double current, double span) const;
  void integrate(double until, bool& crossed);
  void reference_edge();
  void retime(double period);
  void feedback_edge();
  void pfd_update();

  const ModelParams& params_;
  LoopFilter filter_;
  FilterState filter_state_{0.0, 0.0};
  Controls controls_;
  double time_ = 0.0;

  // REFERENCE
  double reference_hz_;
  double next_reference_ = 0.0;
  double last_reference_ = -never;
  struct FrequencyStep {
    double at, hz;
  };
  std::vector<FrequencyStep> frequency_steps_;
  double phase_step_at_ = never;
  double phase_step_ = 0.0;
  bool clk_logic_ = false;

  // OSCILLATOR AND DIVIDER
  double oscillator_on_at_ = never;  // first row of the restart
  double vco_rose_at_ = -never;
  double vco_fell_at_ = -never;
  bool started_ = false;              // vco_en has been high before
  const RestartSet* restart_ = nullptr;
  bool divider_running_ = false;
  double cycles_to_edge_ = 0.0;      // tank cycles to the next /32 edge
  std::vector<double> fdiv_pending_; // fdiv edges at the detector, after the divider delay
  bool div64_ = false;

  // RETIMER
  bool detector_reset_ = true;   // pfd_rst and div_release as they reach the blocks
  bool divider_released_ = false;
  bool release_error_set_ = false;
  double release_error_ = 0.0;
  std::vector<Release> releases_;

  // DETECTOR
  double up_set_at_ = never;    // edges reach the flops after the offset delay
  double down_set_at_ = never;
  double reset_at_ = never;
  bool up_ = false;
  bool down_ = false;

  // PUMP SWITCHES
  // Each switch follows its detector state a fixed lag later, the up switch a
  // skew behind the down switch (pfd_moment_cs and pfd_centroid_s).
  struct Switch {
    bool on = false;
    double on_at = never;
    double off_at = never;
  };
  Switch up_switch_, down_switch_;
  bool pulse_open_ = false;  // a reset has ended the detector pulse, and a switch is still on
  void schedule(Switch& side, bool on, double at);
  void switch_update();

  // FIXED VALUES
  double pfd_reset_s_, reference_delay_, feedback_delay_, divider_delay_, up_lag_, down_lag_;
  std::vector<PhaseSample> phase_errors_;
  std::vector<PumpPulse> pulses_;
  double charge_ = 0.0;  // pump charge since the last cycle's switches opened
};

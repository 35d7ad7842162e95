#include "loop.hpp"

#include <algorithm>
#include <cmath>

#include "input_error.hpp"

namespace {

constexpr double divide_ratio = 32.0;
constexpr double longest_piece = 0.25e-9;  // pump current and frequency are re-read this often

// Gauss-Legendre, three points on [0, 1]
constexpr double node_offset = 0.3872983346207417;
constexpr double weight_outer = 5.0 / 18.0;
constexpr double weight_middle = 8.0 / 18.0;

FilterValues filter_values(const ModelParams& params) {
  return {params.scalar("r1_ohm"), params.scalar("c1_f"), params.scalar("c2_f"), params.scalar("preset_ohm"),
          params.scalar("preset_zero_ohm"), params.scalar("vmid")};
}

}  // namespace

Loop::Loop(const ModelParams& params, double reference_hz)
    : params_(params), filter_(filter_values(params)), reference_hz_(reference_hz) {
  if (!(reference_hz > 0.0)) throw InputError("reference frequency must be positive");
  pfd_reset_s_ = params.scalar("pfd_reset_s");
  const double offset = params.scalar("pfd_offset_s");
  reference_delay_ = std::max(0.0, offset);
  feedback_delay_ = std::max(0.0, -offset);
  divider_delay_ = params.scalar("divider_delay_s");
  // The pump's two switches, as equal pulses of the pump current at vmid,
  // pfd_reset_s wide: the up one a skew behind the down one, which gives the
  // net current's first moment about a cycle at zero charge,
  //   I skew pfd_reset_s = pfd_moment_cs,
  // and both placed so that the centroid of the current's magnitude lies
  // pfd_centroid_s after the feedback edge,
  //   down_lag + (pfd_reset_s + skew) / 2 = pfd_centroid_s.
  const PumpCurrents mid = params.pump(params.scalar("vmid"));
  const double moment = params.scalar("pfd_moment_cs");
  const double pulse_charge = 0.5 * (mid.up + mid.down) * pfd_reset_s_;
  if (moment != 0.0 && !(pulse_charge > 0.0))
    throw InputError("pfd_moment_cs needs a pump current and a reset pulse to give a skew");
  const double skew = moment != 0.0 ? moment / pulse_charge : 0.0;
  down_lag_ = params.scalar("pfd_centroid_s") - 0.5 * (pfd_reset_s_ + skew);
  up_lag_ = down_lag_ + skew;
  if (divider_delay_ < 0.0 || pfd_reset_s_ < 0.0 || down_lag_ < 0.0 || up_lag_ < 0.0)
    throw InputError("delays in the parameter file must not be negative");
}

// SET-UP
void Loop::set_release_error(double seconds) {
  release_error_ = seconds;
  release_error_set_ = true;
}

void Loop::start_locked(const Controls& controls, double first_feedback) {
  controls_ = controls;
  time_ = std::min(0.0, first_feedback);
  oscillator_on_at_ = -never;
  started_ = true;
  restart_ = nullptr;
  detector_reset_ = controls.pfd_rst;
  divider_released_ = controls.div_release;
  divider_running_ = true;
  fdiv_pending_.assign(1, first_feedback);
  const double tank_edge = first_feedback - divider_delay_;
  cycles_to_edge_ = divide_ratio - frequency() * (time_ - tank_edge);
}

void Loop::step_frequency(double at, double hz) {
  if (!(hz > 0.0)) throw InputError("reference frequency must be positive");
  frequency_steps_.push_back({at, hz});
  std::sort(frequency_steps_.begin(), frequency_steps_.end(),
            [](const FrequencyStep& a, const FrequencyStep& b) { return a.at < b.at; });
}

void Loop::step_phase(double at, double seconds) {
  phase_step_at_ = at;
  phase_step_ = seconds;
}

// CONTROLS
void Loop::apply(const Controls& next) {
  if (next.band < 0 || next.band >= ModelParams::band_count) throw InputError("band code outside 0..15");
  trim_scale(next.icp_trim);

  // A first start takes the restart after the longest standby. After that the
  // restart follows the time that vco_en was low, whatever the logic's state.
  if (next.vco_en && !controls_.vco_en) {
    restart_ = started_ ? &params_.restart_after(time_ - vco_fell_at_) : &params_.restart_cold();
    started_ = true;
    vco_rose_at_ = time_;
    oscillator_on_at_ = time_ + restart_->time.front();
  }
  if (!next.vco_en && controls_.vco_en) vco_fell_at_ = time_;
  if (!next.vco_en) oscillator_on_at_ = never;
  controls_ = next;
}

// RETIMER
// The detector does not see the reference edge that passes its reset on. A
// released divider counts tank cycles from that edge so that, at exactly 32
// cycles a reference period, its first edge reaches the detector one period
// plus the release error later.
void Loop::retime(double period) {
  if (controls_.pfd_rst && !detector_reset_) {
    up_ = down_ = false;
    up_set_at_ = down_set_at_ = reset_at_ = never;
    up_switch_ = down_switch_ = Switch{};
    pulse_open_ = false;
  }
  detector_reset_ = controls_.pfd_rst;

  if (controls_.div_release && !divider_released_) {
    if (!release_error_set_) throw InputError("a divider release at t = " + std::to_string(time_) +
                                              " needs a release error, and the run chose none");
    cycles_to_edge_ = divide_ratio * (period + release_error_ - divider_delay_) / period;
    if (!(cycles_to_edge_ > 0.0)) throw InputError("the release error and divider delay leave no time for a first edge");
    divider_running_ = true;
    releases_.push_back({time_, restart_offset(time_)});
  }
  if (!controls_.div_release) {
    divider_running_ = false;
    fdiv_pending_.clear();
    div64_ = false;
  }
  divider_released_ = controls_.div_release;
}

bool Loop::oscillating() const { return controls_.vco_en && time_ >= oscillator_on_at_; }

double Loop::restart_offset(double at) const { return restart_ ? restart_->offset_at(at - vco_rose_at_) : 0.0; }

double Loop::tank_frequency(double vctrl, double at) const {
  return params_.frequency(controls_.band, vctrl) + restart_offset(at);
}

double Loop::frequency() const {
  return oscillating() ? tank_frequency(filter_state_.vctrl, time_) : 0.0;
}

// PUMP AND FILTER
// The leakage is drawn out of vctrl at all times; in lock the pump makes it up.
double Loop::pump_current(double vctrl) const {
  double current = -params_.leakage(vctrl);
  if (controls_.pump_en && (up_switch_.on || down_switch_.on)) {
    const PumpCurrents pump = params_.pump(vctrl);
    const double scale = trim_scale(controls_.icp_trim);
    if (up_switch_.on) current += scale * pump.up;
    if (down_switch_.on) current -= scale * pump.down;
  }
  return current;
}

double Loop::phase_integral(const FilterState& start, double current, double span) const {
  double sum = 0.0;
  const double points[3] = {0.5 - node_offset, 0.5, 0.5 + node_offset};
  const double weights[3] = {weight_outer, weight_middle, weight_outer};
  for (int i = 0; i < 3; ++i) {
    const FilterState at = filter_.evolve(start, current, controls_.preset, points[i] * span);
    sum += weights[i] * tank_frequency(at.vctrl, time_ + points[i] * span);
  }
  return sum * span;
}

// Advances the filter and the oscillator phase to 'until', or to the first /32 tank
// edge before it (crossed is then set)
void Loop::integrate(double until, bool& crossed) {
  crossed = false;
  while (time_ < until) {
    const double span = std::min(longest_piece, until - time_);
    const double current = pump_current(filter_state_.vctrl);
    const double leak = params_.leakage(filter_state_.vctrl);
    const bool counting = oscillating() && divider_running_;
    double step = span;
    if (counting) {
      const double cycles = phase_integral(filter_state_, current, span);
      if (cycles >= cycles_to_edge_) {
        // Newton on the phase inside this piece
        double guess = span * cycles_to_edge_ / cycles;
        for (int i = 0; i < 6; ++i) {
          const double error = phase_integral(filter_state_, current, guess) - cycles_to_edge_;
          const double rate =
              tank_frequency(filter_.evolve(filter_state_, current, controls_.preset, guess).vctrl, time_ + guess);
          guess = std::clamp(guess - error / rate, 0.0, span);
        }
        step = guess;
        crossed = true;
        cycles_to_edge_ = divide_ratio;
      } else {
        cycles_to_edge_ -= cycles;
      }
    }
    filter_state_ = filter_.evolve(filter_state_, current, controls_.preset, step);
    charge_ += (current + leak) * step;
    time_ += step;
    if (crossed) return;
  }
  time_ = until;
}

// DETECTOR
void Loop::reference_edge() {
  last_reference_ = time_;
  clk_logic_ = !clk_logic_;
  if (!detector_reset_ && reset_at_ == never) up_set_at_ = time_ + reference_delay_;

  double hz = reference_hz_;
  for (const auto& step : frequency_steps_)
    if (time_ >= step.at) hz = step.hz;
  next_reference_ = time_ + 1.0 / hz;
  if (next_reference_ >= phase_step_at_) {
    next_reference_ += phase_step_;
    phase_step_at_ = never;
  }
  retime(1.0 / hz);
}

void Loop::feedback_edge() {
  const double nearest = (time_ - last_reference_ <= next_reference_ - time_) ? last_reference_ : next_reference_;
  phase_errors_.push_back({nearest, time_ - nearest});
  div64_ = !div64_;
  if (!detector_reset_ && reset_at_ == never) down_set_at_ = time_ + feedback_delay_;
}

void Loop::pfd_update() {
  if (time_ >= up_set_at_) {
    up_ = true;
    up_set_at_ = never;
    schedule(up_switch_, true, time_ + up_lag_);
  }
  if (time_ >= down_set_at_) {
    down_ = true;
    down_set_at_ = never;
    schedule(down_switch_, true, time_ + down_lag_);
  }
  if (time_ >= reset_at_) {
    up_ = down_ = false;
    reset_at_ = never;
    schedule(up_switch_, false, time_ + up_lag_);
    schedule(down_switch_, false, time_ + down_lag_);
    pulse_open_ = true;
  }
  if (up_ && down_ && reset_at_ == never) reset_at_ = time_ + pfd_reset_s_;
  switch_update();
}

// PUMP SWITCHES
void Loop::schedule(Switch& side, bool on, double at) {
  double& slot = on ? side.on_at : side.off_at;
  if (slot != never) throw InputError("pump switch lag longer than a detector cycle at t = " + std::to_string(time_));
  slot = at;
}

void Loop::switch_update() {
  for (Switch* side : {&up_switch_, &down_switch_}) {
    if (time_ >= side->on_at) {
      side->on = true;
      side->on_at = never;
    }
    if (time_ >= side->off_at && side->on_at == never) {
      side->on = false;
      side->off_at = never;
    }
  }
  // The cycle's charge is complete once both switches are open after its reset.
  const bool pending = up_switch_.off_at != never || down_switch_.off_at != never;
  if (pulse_open_ && !pending && !up_switch_.on && !down_switch_.on) {
    pulse_open_ = false;
    if (controls_.pump_en) pulses_.push_back({time_, charge_});
    charge_ = 0.0;
  }
}

// EVENTS
Event Loop::advance(double limit) {
  for (int guard = 0; guard < 1000000; ++guard) {
    double next = std::min({limit, next_reference_, up_set_at_, down_set_at_, reset_at_, up_switch_.on_at,
                            up_switch_.off_at, down_switch_.on_at, down_switch_.off_at});
    if (controls_.vco_en && oscillator_on_at_ > time_) next = std::min(next, oscillator_on_at_);
    for (double edge : fdiv_pending_) next = std::min(next, edge);
    next = std::max(next, time_);

    bool crossed = false;
    integrate(next, crossed);
    if (crossed) {
      fdiv_pending_.push_back(time_ + divider_delay_);
      continue;
    }

    // Discrete events due now
    pfd_update();

    auto due = std::find_if(fdiv_pending_.begin(), fdiv_pending_.end(), [&](double t) { return t <= time_; });
    if (due != fdiv_pending_.end()) {
      fdiv_pending_.erase(due);
      feedback_edge();
      pfd_update();
      return Event::FeedbackEdge;
    }
    if (time_ >= next_reference_) {
      reference_edge();
      pfd_update();
      return Event::ReferenceEdge;
    }
    if (time_ >= limit) return Event::None;
  }
  throw InputError("loop model made no progress at t = " + std::to_string(time_));
}

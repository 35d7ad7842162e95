#include "closed_loop.hpp"

#include <algorithm>

namespace {

bool same_outputs(const LogicTrace& a, const LogicTrace& b) {
  const Controls& x = a.controls;
  const Controls& y = b.controls;
  return x.band == y.band && x.icp_trim == y.icp_trim && x.pump_en == y.pump_en && x.pfd_rst == y.pfd_rst &&
         x.preset == y.preset && x.vco_en == y.vco_en && x.tail_bypass == y.tail_bypass &&
         x.div_release == y.div_release && a.lock == b.lock &&
         a.cal_fail == b.cal_fail && a.state == b.state;
}

}  // namespace

ClosedLoop::ClosedLoop(const ModelParams& params, double reference_hz, ReleaseEnd release)
    : loop_(params, reference_hz) {
  loop_.set_release_error(params.release_error(release));
  logic_.set_reset(true);
  sync();
}

void ClosedLoop::write(double at, int address, int data) {
  writes_.push_back({at, address, data});
  std::stable_sort(writes_.begin(), writes_.end(),
                   [](const RegisterWrite& a, const RegisterWrite& b) { return a.at < b.at; });
}

void ClosedLoop::run(double until) {
  while (loop_.time() < until) {
    const double limit = reset_ ? std::min(until, reset_s) : until;
    const Event event = loop_.advance(limit);
    if (event == Event::ReferenceEdge) {
      // The retimer may have reset the dividers at this edge.
      logic_.set_div64(loop_.div64());
      clock_edge();
    } else if (event == Event::FeedbackEdge) {
      logic_.set_div64(loop_.div64());
    } else if (reset_ && loop_.time() >= reset_s) {
      logic_.set_reset(false);
      reset_ = false;
    }
    sync();
  }
}

void ClosedLoop::clock_edge() {
  const bool level = loop_.clk_logic();
  const bool writing = level && !writes_.empty() && writes_.front().at <= loop_.time();
  if (writing) logic_.set_write(true, writes_.front().address, writes_.front().data);
  logic_.set_clock(level);
  if (writing) {
    writes_.pop_front();
    logic_.set_write(false, 0, 0);
  }
}

// Hands the logic's outputs to the loop. A divider reset drops div64, which the logic
// must see before anything else happens.
void ClosedLoop::sync() {
  for (int pass = 0; pass < 4; ++pass) {
    Controls controls = loop_.controls();
    logic_.update_controls(controls);
    const bool div64 = loop_.div64();
    loop_.apply(controls);

    const LogicTrace now{loop_.time(), controls, logic_.lock(), logic_.cal_fail(), (logic_.read(3) >> 4) & 15};
    if (trace_.empty() || !same_outputs(trace_.back(), now)) trace_.push_back(now);

    if (loop_.div64() == div64) return;
    logic_.set_div64(loop_.div64());
  }
}

#include "cold_lock.hpp"

#include <cmath>

#include "analysis.hpp"
#include "closed_loop.hpp"

ColdLock run_cold_lock(const ModelParams& params, double reference_hz, double stop_s, ReleaseEnd end) {
  ClosedLoop system(params, reference_hz, end);
  system.run(stop_s);

  const double nothing = std::nan("");
  const double enable = system.enable_time();
  double release = nothing;
  double pump_on = nothing;
  double lock_on = nothing;
  const auto& trace = system.trace();
  for (std::size_t i = 1; i < trace.size(); ++i) {
    const LogicTrace& before = trace[i - 1];
    const LogicTrace& now = trace[i];
    if (std::isnan(release) && now.controls.div_release && !before.controls.div_release) release = now.time;
    if (now.controls.pump_en && !before.controls.pump_en) pump_on = now.time;
    if (now.lock && !before.lock) lock_on = now.time;
    if (!now.lock) lock_on = nothing;
  }

  ColdLock result;
  result.release_error = params.release_error(end);
  result.band = system.loop().controls().band;
  result.cal_fail = system.cal_fail();
  result.lock_flag = lock_on - enable;
  result.startup = release - enable;
  result.search = pump_on - release;
  result.cold_lock = nothing;
  result.settle = nothing;
  if (!std::isnan(pump_on) && system.loop().controls().pump_en) {
    const PhaseSummary phase = summarize_phase(system.loop().phase_errors(), 20, 10e-12, pump_on);
    result.final_error = phase.mean;
    if (phase.entered >= 0.0) {
      result.cold_lock = phase.entered - enable;
      result.settle = phase.entered - pump_on;
    }
  }
  return result;
}

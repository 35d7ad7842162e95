#include "relock.hpp"

#include <algorithm>
#include <cmath>

#include "analysis.hpp"
#include "closed_loop.hpp"
#include "input_error.hpp"

namespace {

// Sequencer states as STATUS shows them
constexpr int search_state = 2;
constexpr int preset_state = 7;
constexpr int standby_state = 8;

constexpr double poll_s = 0.1e-6;
constexpr double sample_s = 0.1e-9;  // vctrl after the exit, fine enough for the pump pulses
constexpr double settle_band = 10e-12;

}  // namespace

// LOCK POINTS
int searched_band(const ModelParams& params, double reference_hz, ReleaseEnd release) {
  ClosedLoop system(params, reference_hz, release);
  const double limit = system.enable_time() + 30e-6;
  bool searching = false;
  for (double t = system.enable_time(); t < limit; t += poll_s) {
    system.run(t);
    const int state = system.state();
    if (state == search_state)
      searching = true;
    else if (searching)
      return system.loop().controls().band;
  }
  throw InputError("the band search at " + std::to_string(reference_hz) + " Hz did not end within 30 us");
}

LockRange lock_range(const ModelParams& params, double f_low, double f_high, double step_hz) {
  if (!(step_hz > 0.0) || !(f_high >= f_low)) throw InputError("lock range needs f_low <= f_high and a positive step");
  LockRange range;
  auto search = [&](double target) {
    std::vector<int> bands;
    for (ReleaseEnd release : {ReleaseEnd::min, ReleaseEnd::max}) {
      const int band = searched_band(params, target / 32.0, release);
      ++range.searches;
      const double vctrl = params.lock_vctrl(band, target);
      if (std::isnan(vctrl))
        throw InputError("the search chooses band " + std::to_string(band) + " for " + std::to_string(target) +
                         " Hz, which it does not reach inside the control range");
      const LockPoint point{band, vctrl, target / 32.0};
      if (range.high.band < 0 || vctrl > range.high.vctrl) range.high = point;
      if (range.low.band < 0 || vctrl < range.low.vctrl) range.low = point;
      bands.push_back(band);
    }
    return bands;
  };

  // Inside a band's share of the output range its lock vctrl rises with the
  // frequency, so the extremes lie where the choice changes. Near a band
  // boundary the choice flickers between the two bands over about one count
  // (25 MHz), with the phase of the count windows, so every coarse step with a
  // change within one coarse step either side is searched at the fine step.
  constexpr int fine_steps = 5;
  const double coarse_hz = fine_steps * step_hz;
  const int steps = static_cast<int>(std::ceil((f_high - f_low) / coarse_hz - 1e-9));
  std::vector<double> coarse;
  std::vector<std::vector<int>> chosen;
  for (int i = 0; i <= steps; ++i) {
    coarse.push_back(std::min(f_low + i * coarse_hz, f_high));
    chosen.push_back(search(coarse.back()));
  }
  for (int i = 0; i < steps; ++i) {
    std::vector<int> near;
    for (int j = std::max(0, i - 1); j <= std::min(steps, i + 2); ++j)
      near.insert(near.end(), chosen[j].begin(), chosen[j].end());
    if (std::all_of(near.begin(), near.end(), [&](int band) { return band == near.front(); })) continue;
    for (int j = 1; j < fine_steps && coarse[i] + j * step_hz < coarse[i + 1]; ++j) search(coarse[i] + j * step_hz);
  }
  return range;
}

// RELOCK
RelockRun run_relock(const ModelParams& params, const LockPoint& point, ReleaseEnd release, double standby_s,
                     double after_s, double hold_s) {
  if (!(standby_s > 0.0) || !(after_s > 0.0) || !(hold_s > 0.0))
    throw InputError("standby, hold and run after the exit must be positive");
  RelockRun run;
  run.point = point;
  run.release = release;
  run.release_error = params.release_error(release);
  run.leakage = params.leakage(point.vctrl);

  // LOCK
  // The band goes in as a manual band, because at a target within a count of a
  // band boundary the search's choice can follow the release error. The writes
  // wait for the logic's reset synchroniser and come before the search starts.
  ClosedLoop system(params, point.reference_hz, release);
  const double enable = system.enable_time();
  system.write(enable + 0.1e-6, 1, point.band);
  system.write(enable + 0.1e-6, 0, 0x05);
  double locked_at = std::nan("");
  for (double t = enable; t < enable + 40e-6; t += poll_s) {
    system.run(t);
    if (system.lock()) {
      locked_at = t;
      break;
    }
  }
  if (std::isnan(locked_at)) return run;
  system.run(locked_at + hold_s);
  double pump_on = enable;
  const auto& trace = system.trace();
  for (std::size_t i = 1; i < trace.size(); ++i)
    if (trace[i].controls.pump_en && !trace[i - 1].controls.pump_en) pump_on = trace[i].time;
  const double standby_at = system.loop().time();
  const PhaseSummary before = summarize_phase(system.loop().phase_errors(), 20, settle_band, pump_on, standby_at);
  if (!system.lock() || before.entered < 0.0 || system.loop().controls().band != point.band) return run;
  run.locked = true;
  run.locked_vctrl = system.loop().vctrl();

  // STANDBY
  system.write(standby_at, 0, 0x07);
  system.write(standby_at + standby_s, 0, 0x05);
  system.run(standby_at + standby_s);
  const double end = standby_at + standby_s + after_s;
  std::vector<std::pair<double, double>> vctrl;
  for (double t = system.loop().time(); t < end; t += sample_s) {
    system.run(t);
    vctrl.push_back({t, system.loop().vctrl()});
  }
  system.run(end);

  // FIGURES
  double exit = std::nan("");
  const auto& states = system.trace();
  for (std::size_t i = 1; i < states.size(); ++i) {
    const LogicTrace& now = states[i];
    if (now.time <= standby_at) continue;
    if (std::isnan(exit) && states[i - 1].state == standby_state && now.state != standby_state) exit = now.time;
    if (now.state == search_state) run.searched = true;
    if (now.state == preset_state || now.controls.preset) run.preset = true;
  }
  run.lost = (system.read(3) & 0x02) || system.cal_fail() || !system.lock();
  if (std::isnan(exit)) return run;

  run.held_vctrl = std::nan("");
  for (const auto& [time, value] : vctrl) {
    if (time < exit) continue;
    if (std::isnan(run.held_vctrl)) run.held_vctrl = value;
    run.excursion = std::max(run.excursion, std::fabs(value - run.held_vctrl));
  }
  for (const auto& sample : system.loop().phase_errors())
    if (sample.time > exit) {
      run.first_error = sample.error;
      break;
    }
  for (const auto& released : system.loop().releases())
    if (released.time > exit) {
      run.restart_offset = released.offset;
      break;
    }
  const PhaseSummary after = summarize_phase(system.loop().phase_errors(), 20, settle_band, exit, end);
  if (after.entered >= 0.0) run.relock = after.entered - exit;
  return run;
}

std::size_t slowest(const std::vector<double>& times) {
  if (times.empty()) throw InputError("no relock times to compare");
  std::size_t worst = 0;
  for (std::size_t i = 1; i < times.size(); ++i) {
    if (std::isnan(times[worst])) break;
    if (std::isnan(times[i]) || times[i] > times[worst]) worst = i;
  }
  return worst;
}

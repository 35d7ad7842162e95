#include "analysis.hpp"

#include <algorithm>
#include <cmath>

#include "input_error.hpp"
#include "loop_gain.hpp"

// LINEAR
LinearSummary linear_analysis(const ModelParams& params, double f_low, double f_high) {
  const double low = params.scalar("vctrl_low");
  const double high = params.scalar("vctrl_high");
  if (!(high > low)) throw InputError("vctrl_high must lie above vctrl_low");
  const double r1 = params.scalar("r1_ohm");
  const double c1 = params.scalar("c1_f");
  const double c2 = params.scalar("c2_f");
  const int steps = static_cast<int>(std::lround((high - low) / 1e-3));
  params.check_reach(f_low, f_high);

  LinearSummary summary;
  auto keep = [](LoopPoint& worst, bool better, int band, double vctrl, double value) {
    if (worst.band < 0 || better) worst = {band, vctrl, value};
  };
  for (int band = 0; band < ModelParams::band_count; ++band) {
    for (int i = 0; i <= steps; ++i) {
      const double vctrl = low + (high - low) * i / steps;
      const double f = params.frequency(band, vctrl);
      if (f < f_low || f > f_high) continue;
      const double kvco = params.gain(band, vctrl);
      const PumpCurrents pump = params.pump(vctrl);
      const double icp = 0.5 * (pump.up + pump.down) * trim_scale(3);
      const LoopFigures figures = loop_figures({icp, r1, c1, c2, kvco, 32.0});

      ++summary.points;
      keep(summary.bw_min, figures.bandwidth_hz < summary.bw_min.value, band, vctrl, figures.bandwidth_hz);
      keep(summary.bw_max, figures.bandwidth_hz > summary.bw_max.value, band, vctrl, figures.bandwidth_hz);
      keep(summary.pm_min, figures.margin_deg < summary.pm_min.value, band, vctrl, figures.margin_deg);
      keep(summary.kvco_min, kvco < summary.kvco_min.value, band, vctrl, kvco);
      keep(summary.kvco_max, kvco > summary.kvco_max.value, band, vctrl, kvco);
    }
  }
  if (summary.points == 0) throw InputError("no band reaches the output range inside the control range");
  return summary;
}

// PHASE ERROR
PhaseSummary summarize_phase(const std::vector<PhaseSample>& samples, int last, double band, double from, double to) {
  std::vector<PhaseSample> used;
  for (const auto& sample : samples)
    if (sample.time >= from && sample.time < to) used.push_back(sample);
  if (static_cast<int>(used.size()) < last)
    throw InputError("only " + std::to_string(used.size()) + " phase samples, " + std::to_string(last) + " needed");

  PhaseSummary summary;
  for (auto it = used.end() - last; it != used.end(); ++it) summary.mean += it->error / last;
  for (auto it = used.end() - last; it != used.end(); ++it)
    summary.settled = std::max(summary.settled, std::fabs(it->error - summary.mean));

  for (std::size_t i = used.size(); i-- > 0;) {
    if (std::fabs(used[i].error - summary.mean) > band) break;
    summary.entered = used[i].time;
  }
  return summary;
}

// TRANSIENT
Loop run_transient(const ModelParams& params, const TransientSetup& setup, std::FILE* vctrl_out) {
  if (!(setup.stop_s > 0.0) || !(setup.sample_s > 0.0)) throw InputError("stop time and sample step must be positive");
  Loop loop(params, setup.reference_hz);
  loop.set_filter({setup.vctrl, setup.vctrl});
  Controls controls;
  controls.band = setup.band;
  controls.pump_en = true;
  controls.pfd_rst = false;
  controls.vco_en = true;
  controls.div_release = true;
  loop.start_locked(controls, setup.phase_s);
  if (setup.step_at_s >= 0.0) loop.step_frequency(setup.step_at_s, setup.step_hz);
  if (setup.phase_step_at_s >= 0.0) loop.step_phase(setup.phase_step_at_s, setup.phase_step_s);

  if (vctrl_out) std::fprintf(vctrl_out, "time_s vctrl_v\n");
  const long samples = std::lround(setup.stop_s / setup.sample_s);
  for (long i = 0; i <= samples; ++i) {
    const double at = i * setup.sample_s;
    if (at < loop.time()) continue;
    while (loop.advance(at) != Event::None) {
    }
    if (vctrl_out) std::fprintf(vctrl_out, "%.4e %.9f\n", at, loop.vctrl());
  }
  return loop;
}

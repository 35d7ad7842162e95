#include "restart.hpp"

#include <cmath>

#include "crossing.hpp"
#include "frequency.hpp"
#include "input_error.hpp"
#include "parse.hpp"
#include "phase.hpp"

namespace {

double window_frequency(const Waveform& waveform, const std::vector<double>& tank, double from, double to) {
  const auto rising = crossings(waveform.time(), tank, 0.0, Edge::rising, from, to);
  const auto falling = crossings(waveform.time(), tank, 0.0, Edge::falling, from, to);
  try {
    return mean_frequency_both(rising, falling);
  } catch (const InputError& error) {
    throw InputError("no frequency from " + printed("%.6g", from) + " to " + printed("%.6g", to) + " s: " +
                     error.what());
  }
}

}  // namespace

// CONTROL EDGES
ControlTimes exit_times(double lead, double hold, double past) {
  if (!(lead > 0.0 && hold > 0.0 && past > 0.0)) throw InputError("the lead, hold and past times must be positive");
  return {lead, lead + hold, lead + hold + past};
}

ControlTimes entry_times(double running, double standby) {
  if (!(running > 0.0 && standby > 0.0)) throw InputError("the running and standby times must be positive");
  return {running, running, running + standby};
}

// WHOLE-LOOP EXIT
ExitTimes loop_exit_times(double ref_hz, double ref_delay, double lead, int restart_cycles, double after) {
  if (!(ref_hz > 0.0 && ref_delay >= 0.0 && lead > 0.0 && after > 0.0 && restart_cycles > 0))
    throw InputError("the reference, lead, restart cycles and run after the exit must be positive");
  const double cycle = 2.0 / ref_hz;
  if (lead >= 1.0 / ref_hz) throw InputError("the lead must fall inside one reference period");
  const double vco_en = ref_delay + lead;
  const double tail_bypass = vco_en + restart_cycles * cycle;
  return {vco_en, tail_bypass, tail_bypass + cycle, vco_en + after + 4.0 / ref_hz};
}

ExitFigures exit_figures(const Waveform& waveform, const std::string& tank, const std::string& reference,
                         const std::string& feedback, const std::string& vctrl, const ExitSettings& settings) {
  if (!(settings.window > 0.0 && settings.table_hz > 0.0 && settings.band > 0.0 && settings.last > 0))
    throw InputError("the window, table frequency, band and cycle count must be positive");
  if (!(settings.vco_en + settings.window <= settings.release && settings.release < settings.vco_en + settings.after))
    throw InputError("the release must fall a window after vco_en and before the run's end");
  const auto& time = waveform.time();
  if (time.back() < settings.vco_en + settings.after)
    throw InputError("the run stops " + printed("%.6g", time.back()) + " s, before the exit's end");
  ExitFigures figures{};
  figures.restart_frequency =
      window_frequency(waveform, waveform.signal(tank), settings.release - settings.window, settings.release);
  figures.restart_offset = figures.restart_frequency - settings.table_hz;

  const double to = settings.vco_en + settings.after;
  const auto pairs = pair_edges(
      smooth_crossings(time, waveform.signal(reference), settings.level, Edge::rising, settings.release, to),
      smooth_crossings(time, waveform.signal(feedback), settings.level, Edge::rising, settings.release, to));
  const auto summary = summarize_phase(pairs, settings.last, settings.band);
  figures.cycles = summary.cycles;
  figures.first_error = summary.first_error;
  figures.final_error = summary.final_error;
  figures.mean_error = summary.mean_error;
  if (summary.settled_at) figures.relock = *summary.settled_at - settings.vco_en;

  const auto control = waveform.signal(vctrl);
  const double last_from = pairs[pairs.size() - settings.last].reference;
  std::size_t held_at = 0;
  while (held_at + 1 < time.size() && time[held_at + 1] <= settings.release) ++held_at;
  figures.held_vctrl = control[held_at];
  double sum = 0.0, span = 0.0;
  for (std::size_t i = held_at; i + 1 < time.size() && time[i] < to; ++i) {
    figures.excursion = std::max(figures.excursion, std::fabs(control[i] - figures.held_vctrl));
    if (time[i] >= last_from) {
      const double width = std::min(time[i + 1], to) - time[i];
      sum += 0.5 * (control[i] + control[i + 1]) * width;
      span += width;
    }
  }
  figures.final_vctrl = sum / span;
  return figures;
}

// FREQUENCY AFTER VCO_EN
RestartFigures restart_figures(const Waveform& waveform, const std::string& tank, const std::string& vco_en,
                               const std::string& tail_bypass, const RestartSettings& settings) {
  if (!(settings.window > 0.0 && settings.reference >= 2 * settings.window))
    throw InputError("the window must be positive and the reference stretch at least two windows long");
  const auto& time = waveform.time();
  const auto swing = waveform.signal(tank);

  // CONTROL EDGES
  const auto enables = crossings(time, waveform.column(vco_en), settings.level, Edge::rising);
  if (enables.empty()) throw InputError("vco_en never rises");
  const double enable = enables.back();
  const auto bypasses = crossings(time, waveform.column(tail_bypass), settings.level, Edge::falling, enable);
  if (bypasses.empty()) throw InputError("tail_bypass does not fall after vco_en");
  const double bypass = bypasses.front();
  if (bypass - settings.reference < enable)
    throw InputError("tail_bypass falls less than the reference stretch after vco_en");
  if (time.back() < bypass + settings.window) throw InputError("the run stops within a window of tail_bypass falling");

  // SETTLED STRETCH
  RestartFigures figures;
  figures.enable = enable;
  figures.bypass = bypass - enable;
  const double from = bypass - settings.reference;
  const double middle = bypass - settings.reference / 2;
  figures.settled_frequency = window_frequency(waveform, swing, from, bypass);
  figures.settled_amplitude = amplitude(time, swing, from, bypass);
  figures.drift = window_frequency(waveform, swing, middle, bypass) - window_frequency(waveform, swing, from, middle);

  // WINDOWS
  for (int k = 0; enable + (k + 1) * settings.window <= time.back(); ++k) {
    const double start = enable + k * settings.window;
    const double end = start + settings.window;
    const auto halves = amplitude_halves(time, swing, start, end);
    if (figures.rows.empty() && std::min(halves.first, halves.second) < figures.settled_amplitude / 2) continue;
    const double frequency = window_frequency(waveform, swing, start, end);
    figures.rows.push_back({(k + 0.5) * settings.window, frequency, frequency - figures.settled_frequency,
                            amplitude(time, swing, start, end)});
  }
  if (figures.rows.empty()) throw InputError("the swing never reaches half its settled value");
  return figures;
}

// LEAKAGE
std::vector<LeakRow> read_leak_rows(const std::string& path, double vdd) {
  std::vector<LeakRow> rows;
  for_each_line(path, [&](const std::vector<std::string>& words, const std::string& where) {
    if (words[0] != "leak_source") return;
    if (words.size() != 3) throw InputError(where + ": expected 'leak_source VCTRL_V I_A'");
    rows.push_back({parse_number(words[1], where + " vctrl"), -parse_number(words[2], where + " current")});
  });
  if (rows.size() < 3) throw InputError(path + ": fewer than three leakage rows");

  const double step = rows[1].vctrl - rows[0].vctrl;
  const double tolerance = 1e-6;
  if (!(step > 0.0)) throw InputError(path + ": the leakage rows do not rise in vctrl");
  for (std::size_t i = 1; i < rows.size(); ++i) {
    const double gap = rows[i].vctrl - rows[i - 1].vctrl;
    const bool last = i + 1 == rows.size();
    if (last ? !(gap > tolerance && gap < step + tolerance) : std::fabs(gap - step) > tolerance)
      throw InputError(path + ": the leakage rows are not evenly stepped at " + printed("%.6g", rows[i].vctrl) + " V");
  }
  if (std::fabs(rows.front().vctrl) > tolerance || std::fabs(rows.back().vctrl - vdd) > tolerance)
    throw InputError(path + ": the leakage rows must run from 0 to vdd, found " + printed("%.6g", rows.front().vctrl) +
                     " to " + printed("%.6g", rows.back().vctrl) + " V");
  return rows;
}

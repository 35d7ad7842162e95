#include "loop_figures.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>

#include "input_error.hpp"
#include "parse.hpp"

double printed_time(double seconds) { return as_printed("%.6e", seconds); }

// RUN TIMES
double source_delay(double detector_time, double buffer_delay, double period) {
  if (!(period > 0.0)) throw InputError("the reference period must be positive");
  double delay = detector_time - buffer_delay;
  if (std::fabs(delay) > 1e6 * period) throw InputError("the source delay is more than 1e6 periods away");

  // Whole periods come off one at a time, since fmod would round the last digit differently.
  while (delay > period) delay -= period;
  while (delay <= 0.0) delay += period;
  return delay;
}

LoopStart loop_start(double feedback_edge, double buffered_edge, double slice_delay, double phase_error_ps,
                     double reference_hz) {
  if (!(reference_hz > 0.0)) throw InputError("the reference frequency must be positive");
  LoopStart start;
  start.buffer_delay = printed_time(buffered_edge - slice_delay);
  start.zero = printed_time(feedback_edge - phase_error_ps * 1e-12);
  start.period = printed_time(1 / reference_hz);
  start.reference_delay = printed_time(source_delay(start.zero, start.buffer_delay, start.period));
  start.detector_release = printed_time(start.zero - start.period - 1e-9);
  return start;
}

ReferenceWalk reference_walk(const LoopStart& start, double buffered_edge, double after) {
  ReferenceWalk walk;
  double shift = start.zero - buffered_edge;
  while (shift > start.period / 2) shift -= start.period;
  while (shift <= -start.period / 2) shift += start.period;
  walk.shift = printed_time(shift);
  walk.from = printed_time(buffered_edge + after);
  walk.to = printed_time(start.detector_release - 0.3e-9);
  // Half the period's length at least, so that every walked edge stays clear
  if (!(walk.to - walk.from > 2 * std::fabs(walk.shift)))
    throw InputError("the reference cannot walk by " + printed("%.3e", walk.shift) + " s between " +
                     printed("%.3e", walk.from) + " and " + printed("%.3e", walk.to) + " s");
  return walk;
}

HeldRun held_run(const LoopStart& start, double feedback_edge, double hold, double output_window) {
  HeldRun run;
  run.stop = printed_time(feedback_edge + hold);
  run.output_from = printed_time(run.stop - output_window);
  run.last_cycle_from = printed_time(run.stop - start.period);
  return run;
}

SteppedRun stepped_run(const LoopStart& start, double step_after, double step_window, double output_window,
                       double phase_window) {
  const double periods = step_after / start.period;
  if (!(periods >= 0.5 && periods < 1e6)) throw InputError("the step must come 1 to 1e6 reference periods after zero");
  SteppedRun run;
  run.step_cycles = static_cast<int>(periods + 0.5);
  run.model_step_at = printed_time(run.step_cycles * start.period);
  run.source_step_at = printed_time(start.zero - start.buffer_delay + run.model_step_at);
  run.step_time = printed_time(start.zero + run.model_step_at);
  run.stop = printed_time(run.step_time + step_window);
  run.model_stop = printed_time(run.model_step_at + step_window);
  run.output_from = printed_time(run.step_time - output_window);
  run.last_cycle_from = printed_time(run.step_time - start.period);
  if (phase_window < 0.0 || phase_window > run.model_step_at)
    throw InputError("the phase window must end by the reference step");
  run.phase_step_to = printed_time((phase_window > 0.0 ? phase_window : run.model_step_at) - 10e-9);
  run.reference_step_to = printed_time(run.model_step_at + step_window - 10e-9);
  return run;
}

CycleRun cycle_run(const LoopStart& start, int cycles) {
  if (cycles < 1) throw InputError("a cycle run needs at least one cycle");
  CycleRun run;
  run.stop = printed_time(start.zero + cycles * start.period + 1e-9);
  run.before_first = printed_time(start.zero - 0.5e-9);
  run.last_middle = printed_time(start.zero + (cycles - 0.5) * start.period);
  return run;
}

double projected_minutes(double seconds, double simulated, double stop) {
  if (!(simulated > 0.0)) throw InputError("the paced run must have simulated a positive time");
  return seconds * stop / simulated / 60;
}

// WAVEFORMS
double window_mean(const Series& series, double from, double to) {
  double sum = 0.0;
  int count = 0;
  for (std::size_t i = 0; i < series.time.size(); ++i) {
    if (series.time[i] < from || series.time[i] > to) continue;
    sum += series.value[i];
    ++count;
  }
  if (count == 0) throw InputError("no sample from " + std::to_string(from) + " to " + std::to_string(to) + " s");
  return sum / count;
}

double printed_rise(const Series& series, double from, double to) {
  return as_printed("%.6f", series.at(to)) - as_printed("%.6f", series.at(from));
}

// OSCILLATOR
double tuning_gain(double low_hz, double high_hz, double step_v) {
  if (step_v == 0.0) throw InputError("the vctrl step must not be zero");
  return (high_hz - low_hz) / step_v;
}

bool tunings_match(double model_ghz, double model_gain_mhz_v, double behavioural_ghz, double behavioural_gain_mhz_v) {
  const double frequency_mhz = (model_ghz - behavioural_ghz) * 1e3;
  const double gain_share = (model_gain_mhz_v - behavioural_gain_mhz_v) / model_gain_mhz_v;
  return frequency_mhz * frequency_mhz < 0.25 && gain_share * gain_share < 1e-4;
}

std::string oscillator_function(const std::string& curve_path) {
  std::string points;
  int count = 0;
  for_each_line(curve_path, [&](const std::vector<std::string>& words, const std::string& where) {
    if (words[0] != "curve") return;
    if (words.size() < 3) throw InputError(where + ": expected 'curve vctrl hz'");
    parse_number(words[1], where + " vctrl");
    parse_number(words[2], where + " hz");
    if (count > 0) points += count % 4 == 0 ? ",\n+ " : ", ";
    points += words[1] + ", " + words[2];
    ++count;
  });
  if (count < 2) throw InputError(curve_path + ": fewer than two curve points");
  return ".func oscillator_hz(v) { pwl(v, " + points + ") }";
}

std::string nearest_amplitude(const std::string& table_path, int band, double vctrl) {
  std::string amplitude;
  double nearest = 0.0;
  for_each_line(table_path, [&](const std::vector<std::string>& words, const std::string& where) {
    if (words.size() < 4) throw InputError(where + ": expected 'band vctrl freq_hz amp_v'");
    if (parse_count(words[0], where + " band") != band) return;
    const double distance = std::fabs(parse_number(words[1], where + " vctrl") - vctrl);
    parse_number(words[3], where + " amp_v");
    if (amplitude.empty() || distance < nearest) {
      nearest = distance;
      amplitude = words[3];
    }
  });
  if (amplitude.empty()) throw InputError(table_path + ": no row of band " + std::to_string(band));
  return amplitude;
}

// REFERENCE STEP
bool count_ok(double periods, double ratio_min, double ratio_max, double cycles, double ratio) {
  return periods >= cycles - 1 && ratio_min == ratio && ratio_max == ratio;
}

// PHASE ERROR SERIES
std::vector<double> read_error_series(const std::string& path) {
  // One line a cycle, so a blank line is an error here too. Only a line that
  // starts with # (the header that pllmeasure phase writes) is skipped.
  std::ifstream file(path);
  if (!file) throw InputError(path + ": cannot open");
  std::vector<double> errors;
  std::string line;
  for (int number = 1; std::getline(file, line); ++number) {
    const auto first = line.find_first_not_of(" \t");
    if (first != std::string::npos && line[first] == '#') continue;
    const std::string where = path + ":" + std::to_string(number);
    const auto words = fields_of(line);
    if (words.size() != 2) throw InputError(where + ": expected 'reference_ns error_ps'");
    parse_number(words[0], where + " reference_ns");
    errors.push_back(parse_number(words[1], where + " error_ps"));
  }
  return errors;
}

SeriesDifference series_difference(const std::vector<double>& first, const std::vector<double>& second) {
  SeriesDifference result{0, 0.0, 0.0};
  double sum = 0.0;
  for (std::size_t k = 0; k < first.size() && k < second.size(); ++k) {
    const double difference = first[k] - second[k];
    sum += difference * difference;
    result.max = std::max(result.max, std::fabs(difference));
    ++result.cycles;
  }
  if (result.cycles == 0) throw InputError("no cycle to compare");
  result.rms = std::sqrt(sum / result.cycles);
  return result;
}

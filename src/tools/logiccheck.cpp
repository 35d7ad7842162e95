#include <algorithm>
#include <cmath>
#include <cstdio>
#include <exception>
#include <fstream>
#include <map>
#include <set>
#include <sstream>
#include <string>
#include <vector>

#include "analysis.hpp"
#include "closed_loop.hpp"
#include "input_error.hpp"
#include "params.hpp"
#include "parse.hpp"

namespace {

const char* const usage =
    "usage: logiccheck CASES [PARAMS] [--trace CASE]\n"
    "PARAMS defaults to the file named by the case file's 'params FILE' line.\n";

constexpr double settle_band = 10e-12;
constexpr double count_step_hz = 25e6;  // one count of a 256-cycle window at the output

// CASE FILE
struct Check {
  std::string name;
  std::vector<double> values;
  std::string text;
};

struct Case {
  std::string name;
  double reference_hz = std::nan("");
  double scale = 1.0;
  double leak_a = std::nan("");
  ReleaseEnd release = ReleaseEnd::max;
  double stop = 40e-6;
  int target_band = -1;  // target_at: the output at a band and vctrl of the table
  double target_vctrl = 0.0;
  std::vector<std::pair<double, double>> steps;     // time, new reference
  std::vector<std::pair<double, double>> standbys;  // entry, length
  std::vector<std::vector<double>> writes;          // time, address, data
  std::vector<Check> checks;
};

// Check names with the number of values each takes (-1: 3 or 4)
const std::map<std::string, int> check_arity = {
    {"lock", 0},        {"no_cal_fail", 0}, {"nearest", 0},     {"inside", 0},         {"stays_failed", 0},
    {"no_loss", 0},     {"cold_lock", 1},   {"flag_delay", 1},  {"cal_fail_by", 1},    {"relock", 1},
    {"relock_flag", 1}, {"band", 1},        {"band_below", 1},  {"band_above", 1},     {"release_charge", 1},
    {"lock_at", 1},     {"band_at", 2},     {"trim_at", 2},     {"read", -1},          {"tail_bypass", 0},
    {"no_search_after", 1}, {"no_preset_after", 1},
};

std::vector<double> split_numbers(const std::string& text, const std::string& what) {
  std::vector<double> values;
  std::istringstream parts(text);
  for (std::string part; std::getline(parts, part, ':');) values.push_back(parse_number(part, what));
  return values;
}

Case parse_case(const std::vector<std::string>& words, const std::string& where, const ModelParams& params) {
  Case test;
  test.name = words[0];
  bool checks = false;
  double target = std::nan("");
  for (std::size_t i = 1; i < words.size(); ++i) {
    const std::string& word = words[i];
    if (word == "|") {
      if (checks) throw InputError(where + ": '|' given twice");
      checks = true;
      continue;
    }
    const std::size_t equals = word.find('=');
    const std::string key = word.substr(0, equals);
    const std::string value = equals == std::string::npos ? "" : word.substr(equals + 1);
    const std::string what = where + " " + key;

    if (checks) {
      const auto arity = check_arity.find(key);
      if (arity == check_arity.end()) throw InputError(where + ": unknown check '" + key + "'");
      Check check{key, value.empty() ? std::vector<double>{} : split_numbers(value, what), word};
      const int count = static_cast<int>(check.values.size());
      if ((arity->second >= 0 && count != arity->second) || (arity->second < 0 && count != 3 && count != 4))
        throw InputError(where + ": check '" + word + "' has the wrong number of values");
      test.checks.push_back(check);
      continue;
    }

    if (key == "release") {
      if (value != "min" && value != "max") throw InputError(where + ": release takes min or max");
      test.release = value == "min" ? ReleaseEnd::min : ReleaseEnd::max;
      continue;
    }
    const std::vector<double> values = split_numbers(value, what);
    auto expect = [&](std::size_t count) {
      if (values.size() != count) throw InputError(where + ": '" + word + "' needs " + std::to_string(count) + " values");
    };
    if (key == "ref") {
      expect(1);
      test.reference_hz = values[0];
    } else if (key == "target") {
      expect(1);
      target = values[0];
    } else if (key == "target_at") {
      expect(2);
      if (values[0] < 0 || values[0] > 15 || values[0] != std::floor(values[0]))
        throw InputError(where + ": target_at needs a band 0..15");
      test.target_band = static_cast<int>(values[0]);
      test.target_vctrl = values[1];
    } else if (key == "scale") {
      expect(1);
      test.scale = values[0];
    } else if (key == "leak") {
      expect(1);
      test.leak_a = values[0];
    } else if (key == "stop") {
      expect(1);
      test.stop = values[0];
    } else if (key == "step") {
      expect(2);
      test.steps.push_back({values[0], values[1]});
    } else if (key == "standby") {
      expect(2);
      test.standbys.push_back({values[0], values[1]});
    } else if (key == "write") {
      expect(3);
      if (values[1] < 0 || values[1] > 7 || values[1] != std::floor(values[1]) || values[2] < 0 || values[2] > 255 ||
          values[2] != std::floor(values[2]))
        throw InputError(where + ": '" + word + "' needs an address 0..7 and a byte");
      test.writes.push_back(values);
    } else {
      throw InputError(where + ": unknown setting '" + key + "'");
    }
  }
  if (!checks || test.checks.empty()) throw InputError(where + ": no checks after '|'");
  if (!(test.scale > 0.0)) throw InputError(where + ": scale must be positive");
  if (!(test.stop > 0.0 && test.stop <= 1e-3)) throw InputError(where + ": stop must lie in (0, 1 ms]");
  for (const auto& check : test.checks) {
    const bool timed = check.name == "read" || check.name == "lock_at" || check.name == "band_at" ||
                       check.name == "trim_at" || check.name == "no_search_after" || check.name == "no_preset_after";
    if (timed && !(check.values[0] >= 0.0 && check.values[0] <= test.stop))
      throw InputError(where + ": '" + check.text + "' lies outside the run");
  }

  // The target names the output frequency, the reference follows from it
  if (test.target_band >= 0) {
    if (!std::isnan(target)) throw InputError(where + ": give target or target_at, not both");
    target = test.scale * params.frequency(test.target_band, test.target_vctrl);
  }
  if (!std::isnan(target)) {
    if (!std::isnan(test.reference_hz)) throw InputError(where + ": give either ref or a target, not both");
    test.reference_hz = target / 32.0;
  }
  if (!(test.reference_hz > 0.0)) throw InputError(where + ": needs ref, target or target_at");
  return test;
}

struct CaseLine {
  std::vector<std::string> words;
  std::string where;
};

struct CaseFile {
  std::string params;  // from a 'params FILE' line, relative to the case file
  std::vector<CaseLine> lines;
};

CaseFile read_case_file(const std::string& path) {
  std::ifstream file(path);
  if (!file) throw InputError(path + ": cannot open");
  CaseFile cases;
  std::string line;
  for (int number = 1; std::getline(file, line); ++number) {
    const auto words = fields_of(line);
    if (words.empty()) continue;
    const std::string where = path + ":" + std::to_string(number);
    if (words[0] == "params") {
      if (words.size() != 2 || !cases.params.empty()) throw InputError(where + ": expected one 'params FILE' line");
      const std::size_t slash = path.rfind('/');
      cases.params = (words[1][0] == '/' || slash == std::string::npos) ? words[1] : path.substr(0, slash + 1) + words[1];
      continue;
    }
    cases.lines.push_back({words, where});
  }
  if (cases.lines.empty()) throw InputError(path + ": no cases");
  return cases;
}

std::vector<Case> parse_cases(const CaseFile& file, const ModelParams& params) {
  std::vector<Case> cases;
  std::set<std::string> names;
  for (const auto& line : file.lines) {
    if (!names.insert(line.words[0]).second)
      throw InputError(line.where + ": case '" + line.words[0] + "' given twice");
    cases.push_back(parse_case(line.words, line.where, params));
  }
  return cases;
}

// RUN
struct Probe {
  double time;  // from enable
  int address;  // register to read, or -1
  int value = 0;
  bool lock = false;
  int band = 0;
  int trim = 0;
};

struct Outcome {
  std::vector<LogicTrace> trace;
  std::vector<PhaseSample> phase;
  std::vector<PumpPulse> pulses;
  std::vector<Probe> probes;
  double enable = 0.0;
  double end = 0.0;
  Controls final_controls;
  bool lock = false;
  bool cal_fail = false;
  int status = 0;
  double vctrl = 0.0;
};

Outcome run_case(const Case& test, const ModelParams& params) {
  ClosedLoop system(params, test.reference_hz, test.release);
  const double enable = system.enable_time();
  for (const auto& step : test.steps) system.loop().step_frequency(enable + step.first, step.second);
  for (const auto& standby : test.standbys) {
    system.write(enable + standby.first, 0, 0x03);
    system.write(enable + standby.first + standby.second, 0, 0x01);
  }
  for (const auto& write : test.writes)
    system.write(enable + write[0], static_cast<int>(write[1]), static_cast<int>(write[2]));

  Outcome outcome;
  for (const auto& check : test.checks) {
    if (check.name == "read") outcome.probes.push_back({check.values[0], static_cast<int>(check.values[1])});
    if (check.name == "lock_at" || check.name == "band_at" || check.name == "trim_at")
      outcome.probes.push_back({check.values[0], -1});
  }
  std::stable_sort(outcome.probes.begin(), outcome.probes.end(),
                   [](const Probe& a, const Probe& b) { return a.time < b.time; });
  for (auto& probe : outcome.probes) {
    system.run(enable + probe.time);
    if (probe.address >= 0) probe.value = system.read(probe.address);
    probe.lock = system.lock();
    probe.band = system.loop().controls().band;
    probe.trim = system.loop().controls().icp_trim;
  }
  system.run(enable + test.stop);

  outcome.trace = system.trace();
  outcome.phase = system.loop().phase_errors();
  outcome.pulses = system.loop().pump_pulses();
  outcome.enable = enable;
  outcome.end = enable + test.stop;
  outcome.final_controls = system.loop().controls();
  outcome.lock = system.lock();
  outcome.cal_fail = system.cal_fail();
  outcome.status = system.read(3);
  outcome.vctrl = system.loop().vctrl();
  return outcome;
}

// Every change of the logic's outputs, times from enable
void print_trace(const Outcome& outcome) {
  std::fprintf(stderr, "# time_us state band trim vco_en tail_bypass div_release preset pfd_rst pump_en lock cal_fail\n");
  for (const auto& t : outcome.trace)
    std::fprintf(stderr, "# %9.4f %2d %2d %d %d %d %d %d %d %d %d %d\n", (t.time - outcome.enable) * 1e6, t.state,
                 t.controls.band, t.controls.icp_trim, t.controls.vco_en, t.controls.tail_bypass,
                 t.controls.div_release, t.controls.preset, t.controls.pfd_rst, t.controls.pump_en, t.lock, t.cal_fail);
}

// CHECKS
class Judge {
 public:
  Judge(const Case& test, const Outcome& outcome, const ModelParams& params)
      : test_(test), outcome_(outcome), params_(params) {
    disturbance_ = outcome.end;
    for (const auto& step : test.steps) disturbance_ = std::min(disturbance_, outcome.enable + step.first);
    for (const auto& standby : test.standbys) disturbance_ = std::min(disturbance_, outcome.enable + standby.first);
  }

  int run() {
    for (const auto& check : test_.checks) judge(check);
    return failures_;
  }

 private:
  void fail(const Check& check, const std::string& detail) {
    ++failures_;
    std::printf("%s: %s failed: %s\n", test_.name.c_str(), check.text.c_str(), detail.c_str());
  }

  static std::string number(double value, const char* unit, double scale) {
    char text[64];
    std::snprintf(text, sizeof text, "%.4g %s", value * scale, unit);
    return text;
  }

  double target() const { return 32.0 * reference_at(outcome_.end); }

  double reference_at(double time) const {
    double hz = test_.reference_hz;
    for (const auto& step : test_.steps)
      if (outcome_.enable + step.first <= time) hz = step.second;
    return hz;
  }

  double frequency(int band, double vctrl) const { return params_.frequency(band, vctrl); }

  // Last rise of a trace flag before 'before'
  template <typename Flag>
  double last_rise(Flag flag, double before) const {
    double rise = std::nan("");
    const auto& trace = outcome_.trace;
    for (std::size_t i = 1; i < trace.size() && trace[i].time < before; ++i)
      if (flag(trace[i]) && !flag(trace[i - 1])) rise = trace[i].time;
    return rise;
  }

  template <typename Flag>
  double first_rise(Flag flag, double after) const {
    const auto& trace = outcome_.trace;
    for (std::size_t i = 1; i < trace.size(); ++i)
      if (trace[i].time >= after && flag(trace[i]) && !flag(trace[i - 1])) return trace[i].time;
    return std::nan("");
  }

  const Probe* probe(double time, int address) const {
    for (const auto& probe : outcome_.probes)
      if (probe.time == time && probe.address == address) return &probe;
    return nullptr;
  }

  // Settling of the phase error from 'from' up to 'to', against its mean at the end of that span
  bool settled(const Check& check, double from, double to, PhaseSummary& summary) {
    try {
      summary = summarize_phase(outcome_.phase, 20, settle_band, from, to);
    } catch (const InputError& error) {
      fail(check, error.what());
      return false;
    }
    if (summary.entered < 0.0) {
      fail(check, "phase error not within 10 ps of its final mean at " + number(to - outcome_.enable, "us", 1e6));
      return false;
    }
    return true;
  }

  void judge(const Check& check) {
    const Controls& last = outcome_.final_controls;
    const auto pump = [](const LogicTrace& t) { return t.controls.pump_en; };
    const auto locked = [](const LogicTrace& t) { return t.lock; };
    const auto failed = [](const LogicTrace& t) { return t.cal_fail; };
    const double enable = outcome_.enable;
    const std::string& name = check.name;

    if (name == "lock") {
      if (!outcome_.lock) fail(check, "lock flag low at the end");
      if (outcome_.cal_fail) fail(check, "cal_fail high at the end");
      PhaseSummary summary;
      const double pump_on = last_rise(pump, outcome_.end);
      if (!last.pump_en || std::isnan(pump_on))
        fail(check, "pump not enabled at the end");
      else
        settled(check, pump_on, outcome_.end, summary);
    } else if (name == "no_cal_fail") {
      const double rise = first_rise(failed, enable);
      if (!std::isnan(rise)) fail(check, "cal_fail rose at " + number(rise - enable, "us", 1e6));
    } else if (name == "nearest") {
      const double goal = target();
      const double vmid = params_.scalar("vmid");
      double best = 1e300;
      for (int band = 0; band < ModelParams::band_count; ++band)
        best = std::min(best, std::fabs(frequency(band, vmid) - goal));
      const double chosen = std::fabs(frequency(last.band, vmid) - goal);
      if (chosen > best + count_step_hz)
        fail(check, "band " + std::to_string(last.band) + " lies " + number(chosen, "MHz", 1e-6) +
                        " from the target at vmid, the nearest " + number(best, "MHz", 1e-6));
    } else if (name == "inside") {
      const double goal = target();
      const double vmid = params_.scalar("vmid");
      const int band = last.band;
      double step = 0.0;
      int neighbours = 0;
      for (int other : {band - 1, band + 1})
        if (other >= 0 && other < ModelParams::band_count) {
          step += std::fabs(frequency(other, vmid) - frequency(band, vmid));
          ++neighbours;
        }
      step /= neighbours;
      const double low = frequency(band, params_.scalar("vctrl_low"));
      const double high = frequency(band, params_.scalar("vctrl_high"));
      const double margin = std::min(goal - low, high - goal);
      if (margin < 0.5 * step)
        fail(check, "band " + std::to_string(band) + " leaves " + number(margin, "MHz", 1e-6) +
                        " of range beside the lock point, half a step is " + number(0.5 * step, "MHz", 1e-6));
    } else if (name == "cold_lock" || name == "flag_delay") {
      const double pump_on = last_rise(pump, disturbance_);
      PhaseSummary summary;
      if (std::isnan(pump_on)) {
        fail(check, "pump never enabled");
      } else if (settled(check, pump_on, disturbance_, summary)) {
        const double cold = summary.entered - enable;
        if (name == "cold_lock" && cold > check.values[0]) fail(check, "cold lock took " + number(cold, "us", 1e6));
        if (name == "flag_delay") {
          const double flag = last_rise(locked, disturbance_);
          if (std::isnan(flag))
            fail(check, "lock flag never rose, phase settled at " + number(cold, "us", 1e6));
          else if (std::fabs(flag - summary.entered) > check.values[0])
            fail(check, "lock flag at " + number(flag - enable, "us", 1e6) + ", phase settled at " +
                            number(cold, "us", 1e6));
        }
      }
    } else if (name == "cal_fail_by") {
      const double rise = first_rise(failed, enable);
      if (std::isnan(rise))
        fail(check, "cal_fail never rose");
      else if (rise - enable > check.values[0])
        fail(check, "cal_fail rose at " + number(rise - enable, "us", 1e6));
    } else if (name == "stays_failed") {
      const double rise = first_rise(failed, enable);
      if (std::isnan(rise)) {
        fail(check, "cal_fail never rose");
        return;
      }
      const LogicTrace* at_fail = nullptr;
      for (const auto& t : outcome_.trace) {
        if (t.time < rise) continue;
        if (!at_fail) at_fail = &t;
        if (!t.cal_fail) return fail(check, "cal_fail fell at " + number(t.time - enable, "us", 1e6));
        if (t.controls.pump_en) return fail(check, "pump enabled at " + number(t.time - enable, "us", 1e6));
        if (t.controls.band != at_fail->controls.band)
          return fail(check, "band changed to " + std::to_string(t.controls.band) + " at " +
                                 number(t.time - enable, "us", 1e6));
        if (t.state != at_fail->state)
          return fail(check, "state moved to " + std::to_string(t.state) + " at " + number(t.time - enable, "us", 1e6));
      }
    } else if (name == "release_charge") {
      // First detector cycle after every pump release
      const auto& trace = outcome_.trace;
      for (std::size_t i = 1; i < trace.size(); ++i) {
        if (!trace[i].controls.pump_en || trace[i - 1].controls.pump_en) continue;
        for (const auto& pulse : outcome_.pulses) {
          if (pulse.time <= trace[i].time) continue;
          if (std::fabs(pulse.charge) > check.values[0])
            fail(check, number(pulse.charge, "pC", 1e12) + " in the first cycle after the release at " +
                            number(trace[i].time - enable, "us", 1e6));
          break;
        }
      }
    } else if (name == "tail_bypass") {
      // OFF, STARTUP, STANDBY and RESTART
      for (const auto& t : outcome_.trace) {
        const bool bypass = t.state == 0 || t.state == 1 || t.state == 8 || t.state == 9;
        if (t.controls.tail_bypass != bypass)
          return fail(check, "tail_bypass " + std::to_string(t.controls.tail_bypass) + " in state " +
                                 std::to_string(t.state) + " at " + number(t.time - enable, "us", 1e6));
      }
    } else if (name == "no_search_after" || name == "no_preset_after") {
      // Each trace entry holds until the next, so the one in force at T counts too.
      const bool search = name == "no_search_after";
      const double from = enable + check.values[0];
      const auto& trace = outcome_.trace;
      for (std::size_t i = 0; i < trace.size(); ++i) {
        if (i + 1 < trace.size() && trace[i + 1].time <= from) continue;
        const LogicTrace& t = trace[i];
        if (search ? t.state == 2 : (t.state == 7 || t.controls.preset))
          return fail(check, std::string(search ? "search" : "preset") + " at " +
                                 number(std::max(t.time, from) - enable, "us", 1e6));
      }
    } else if (name == "no_loss") {
      if (outcome_.status & 0x02) fail(check, "sticky loss of lock set at the end");
    } else if (name == "relock" || name == "relock_flag") {
      if (test_.standbys.empty()) return fail(check, "case has no standby");
      const double exit = enable + test_.standbys.front().first + test_.standbys.front().second;
      double to = outcome_.end;
      for (const auto& step : test_.steps)
        if (enable + step.first > exit) to = std::min(to, enable + step.first);
      PhaseSummary summary;
      if (!settled(check, exit, to, summary)) return;
      if (name == "relock")
        std::fprintf(stderr, "# %s: relock %.3f us after the standby exit\n", test_.name.c_str(),
                     (summary.entered - exit) * 1e6);
      if (name == "relock" && summary.entered - exit > check.values[0])
        fail(check, "relock took " + number(summary.entered - exit, "us", 1e6));
      if (name == "relock_flag") {
        const double flag = first_rise(locked, exit);
        if (std::isnan(flag) || flag >= to)
          fail(check, "lock flag never rose after the standby");
        else if (std::fabs(flag - summary.entered) > check.values[0])
          fail(check, "lock flag " + number(flag - exit, "us", 1e6) + " after the exit, phase settled at " +
                          number(summary.entered - exit, "us", 1e6));
      }
    } else if (name == "band") {
      if (last.band != check.values[0]) fail(check, "band " + std::to_string(last.band) + " at the end");
    } else if (name == "band_below") {
      if (!(last.band < check.values[0])) fail(check, "band " + std::to_string(last.band) + " at the end");
    } else if (name == "band_above") {
      if (!(last.band > check.values[0])) fail(check, "band " + std::to_string(last.band) + " at the end");
    } else if (name == "lock_at") {
      if (!probe(check.values[0], -1)->lock) fail(check, "lock flag low");
    } else if (name == "band_at") {
      const int band = probe(check.values[0], -1)->band;
      if (band != check.values[1]) fail(check, "band " + std::to_string(band));
    } else if (name == "trim_at") {
      const int trim = probe(check.values[0], -1)->trim;
      if (trim != check.values[1]) fail(check, "icp_trim " + std::to_string(trim));
    } else if (name == "read") {
      const int mask = check.values.size() == 4 ? static_cast<int>(check.values[3]) : 0xff;
      const int value = probe(check.values[0], static_cast<int>(check.values[1]))->value;
      if ((value & mask) != (static_cast<int>(check.values[2]) & mask)) {
        char detail[64];
        std::snprintf(detail, sizeof detail, "read 0x%02x", value);
        fail(check, detail);
      }
    }
  }

  const Case& test_;
  const Outcome& outcome_;
  const ModelParams& params_;
  double disturbance_;  // first reference step or standby
  int failures_ = 0;
};

}  // namespace

int main(int argc, char** argv) {
  std::vector<std::string> positional;
  std::string traced;
  for (int i = 1; i < argc; ++i) {
    if (std::string(argv[i]) == "--trace" && i + 1 < argc)
      traced = argv[++i];
    else
      positional.push_back(argv[i]);
  }
  if (positional.empty() || positional.size() > 2) {
    std::fputs(usage, stderr);
    return 2;
  }
  try {
    const CaseFile file = read_case_file(positional[0]);
    std::string params_path = positional.size() == 2 ? positional[1] : file.params;
    if (params_path.empty()) throw InputError(positional[0] + ": no parameter file given and no 'params FILE' line");
    const ModelParams params = ModelParams::read(params_path);
    const std::vector<Case> cases = parse_cases(file, params);

    int failures = 0;
    for (const Case& test : cases) {
      ModelParams adjusted = params;
      adjusted.scale_frequency(test.scale);
      if (!std::isnan(test.leak_a)) adjusted.set_leakage(test.leak_a);
      const Outcome outcome = run_case(test, adjusted);
      failures += Judge(test, outcome, adjusted).run();
      std::fprintf(stderr, "# %s: band %d, lock %d, cal_fail %d, vctrl %.3f V\n", test.name.c_str(),
                   outcome.final_controls.band, outcome.lock, outcome.cal_fail, outcome.vctrl);
      if (test.name == traced) print_trace(outcome);
    }
    std::printf("cases = %d\n", static_cast<int>(cases.size()));
    std::printf("failures = %d\n", failures);
    return failures == 0 ? 0 : 1;
  } catch (const InputError& error) {
    std::fprintf(stderr, "logiccheck: %s\n", error.what());
    return 2;
  } catch (const std::exception& error) {
    std::fprintf(stderr, "logiccheck: %s\n", error.what());
    return 2;
  }
}

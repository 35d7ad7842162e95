#include <cmath>
#include <cstdio>
#include <sstream>

#include "check.hpp"
#include "tool_run.hpp"
#include "jitter.hpp"
#include "params.hpp"

namespace {

using Run = ToolRun;

Run plljitter(const std::string& arguments) { return run_tool("plljitter", arguments); }

}  // namespace

int main() {
  // WORST LOCK POINT
  // The printed total is the larger of the two lock points, and it is the root sum
  // square of the printed sources.
  const auto run = plljitter(case_path("jitter_params.txt"));
  CHECK(run.status == 0);
  const double total = figure(run, "jitter_ps");
  CHECK(total > 0.0);
  CHECK_NEAR(total, std::max(figure(run, "jitter_high_gain_ps"), figure(run, "jitter_low_gain_ps")), 1e-6);
  double sum = 0.0;
  for (const char* name : {"oscillator", "pump", "filter_resistor", "divider", "pfd", "refbuf", "bias", "outbuf"}) {
    const double fs = figure(run, std::string("jitter_") + name + "_fs");
    CHECK(fs > 0.0);
    sum += fs * fs;
  }
  CHECK_NEAR(std::sqrt(sum) * 1e-3, total, 1e-5 * total);

  // SAME POINT THROUGH THE LIBRARY
  // Pump current is the mean of up and down at the printed vctrl.
  const auto params = ModelParams::read(case_path("jitter_params.txt"));
  const int band = static_cast<int>(figure(run, "jitter_band"));
  const double vctrl = figure(run, "jitter_vctrl");
  const PumpCurrents pump = params.pump(vctrl);
  const LoopValues loop{0.5 * (pump.up + pump.down), 8.8e3, 24e-12, 1.5e-12, params.gain(band, vctrl), 32.0};
  NoiseLevels noise{params.frequency(band, vctrl), 27.0, -112.0, 100e3, 4e-23, 700e3, 2e-35, 1e-35, 1e-35, 6e-17, 1e-37};
  CHECK_NEAR(total_jitter_s(jitter_by_source(loop, noise)) * 1e12, total, 1e-5 * total);
  CHECK_NEAR(figure(run, "jitter_kvco_mhz_v"), params.gain(band, vctrl) * 1e-6, 1e-3);

  // A NARROWER BAND INTEGRATES LESS
  const auto narrow = plljitter(case_path("jitter_params.txt") + " --from 1e6 --to 10e6");
  CHECK(narrow.status == 0);
  CHECK(figure(narrow, "jitter_ps") < total);

  // THE TYPICAL CORNER AS MEASURED
  const auto measured = plljitter(case_path("model_tt_measured.txt"));
  CHECK(measured.status == 0);
  CHECK(figure(measured, "jitter_ps") > 0.0);

  // BAD INPUT
  CHECK(plljitter(case_path("missing.txt")).status == 2);
  CHECK(plljitter(case_path("jitter_garbled.txt")).status == 2);
  CHECK(plljitter(case_path("jitter_missing_noise.txt")).status == 2);
  CHECK(plljitter("").status == 2);
  CHECK(plljitter(case_path("jitter_params.txt") + " --from 1e8 --to 1e4").status == 2);
  CHECK(plljitter(case_path("jitter_params.txt") + " --from").status == 2);

  return check::finish();
}

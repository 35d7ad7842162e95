#include <unistd.h>

#include <cmath>
#include <cstdio>
#include <functional>
#include <sstream>

#include "agreement.hpp"
#include "check.hpp"
#include "tool_run.hpp"

namespace {

const double baseline = 0.6;
const double window = 600e-9;

// Transistor vctrl after a phase step: a pulse from its initial value that
// dies away well inside the window.
double pulse(double t) { return 0.05 * (std::exp(-t / 60e-9) - std::exp(-t / 15e-9)); }

// After a reference step: a rise to a final value 0.1 V higher, time constant 20 ns.
double rise(double t) { return 0.1 * (1.0 - std::exp(-t / 20e-9)); }

Series sampled(const std::function<double(double)>& f, double start, double stop, double step) {
  Series series;
  const int count = static_cast<int>(std::ceil((stop - start) / step - 1e-6));
  for (int i = 0; i <= count; ++i) {
    const double t = i == count ? stop : start + i * step;
    series.time.push_back(t);
    series.value.push_back(f(t));
  }
  return series;
}

Agreement phase_step(const std::function<double(double)>& model, double model_start = 0.0) {
  const auto transistor = sampled([](double t) { return baseline + pulse(t); }, 0.0, window, 3.1e-12);
  return compare_series(sampled(model, model_start, window, 0.1e-9), transistor, 0.0, window, Baseline::initial,
                        5e-9, 1e-12, 1e-9);
}

Agreement reference_step(const std::function<double(double)>& model) {
  const auto transistor = sampled([](double t) { return baseline + rise(t); }, 0.0, window, 3.1e-12);
  return compare_series(sampled(model, 0.0, window, 0.1e-9), transistor, 0.0, window, Baseline::final, 5e-9, 1e-12,
                        1e-9);
}

// TOOL
using Run = ToolRun;

Run pllmeasure(const std::string& arguments) { return run_tool("pllmeasure", arguments); }

void write(const std::string& path, const std::string& header, const Series& series) {
  std::FILE* file = std::fopen(path.c_str(), "w");
  std::fprintf(file, "%s\n", header.c_str());
  for (std::size_t i = 0; i < series.time.size(); ++i)
    std::fprintf(file, "%.12e %.9e\n", series.time[i], series.value[i]);
  std::fclose(file);
}

}  // namespace

int main() {
  // PHASE STEP
  const auto flat = phase_step([](double) { return baseline; });
  CHECK_NEAR(flat.percent, 100.0, 0.01);
  CHECK_NEAR(flat.baseline, baseline, 1e-12);
  CHECK_NEAR(phase_step([](double t) { return baseline + 0.5 * pulse(t); }).percent, 50.0, 0.01);
  CHECK_NEAR(phase_step([](double t) { return baseline - pulse(t); }).percent, 200.0, 0.01);
  CHECK_NEAR(phase_step([](double t) { return baseline + pulse(t); }).percent, 0.0, 0.01);

  // REFERENCE STEP
  // Held at the final value it scores 100%. Held at the initial value the ratio
  // is sqrt((T - 1.5 tau) / (tau / 2)) = sqrt(57) for T = 600 ns, tau = 20 ns.
  CHECK_NEAR(reference_step([](double) { return baseline + 0.1; }).percent, 100.0, 0.01);
  CHECK_NEAR(reference_step([](double) { return baseline; }).percent, 100.0 * std::sqrt(57.0), 0.1);
  CHECK_NEAR(reference_step([](double t) { return baseline + 0.1 - 0.5 * (0.1 - rise(t)); }).percent, 50.0, 0.01);
  CHECK_NEAR(reference_step([](double) { return baseline; }).baseline, baseline + 0.1, 1e-9);

  // MISSING OR MISALIGNED
  CHECK_THROWS(phase_step([](double) { return baseline; }, 10e-9));
  const auto transistor = sampled([](double t) { return baseline + pulse(t); }, 0.0, window, 3.1e-12);
  auto short_model = sampled([](double) { return baseline; }, 0.0, window / 2, 0.1e-9);
  CHECK_THROWS(compare_series(short_model, transistor, 0.0, window, Baseline::initial, 5e-9, 1e-12, 1e-9));
  auto gapped = sampled([](double) { return baseline; }, 0.0, window, 0.1e-9);
  gapped.time.erase(gapped.time.begin() + 100, gapped.time.begin() + 200);
  gapped.value.erase(gapped.value.begin() + 100, gapped.value.begin() + 200);
  CHECK_THROWS(compare_series(gapped, transistor, 0.0, window, Baseline::initial, 5e-9, 1e-12, 1e-9));
  const auto still = sampled([](double) { return baseline; }, 0.0, window, 3.1e-12);
  CHECK_THROWS(compare_series(still, still, 0.0, window, Baseline::initial, 5e-9, 1e-12, 1e-9));
  CHECK_THROWS(compare_series(still, transistor, window, 0.0, Baseline::initial, 5e-9, 1e-12, 1e-9));

  // COMMAND
  // The transistor file keeps the simulator's time, with t = 0 at 40 ns.
  char folder[] = "/tmp/test_agreement_XXXXXX";
  CHECK(mkdtemp(folder) != nullptr);
  const std::string model_path = std::string(folder) + "/model.txt";
  const std::string transistor_path = std::string(folder) + "/transistor.dat";
  write(model_path, "time_s vctrl_v", sampled([](double t) { return baseline + 0.5 * pulse(t); }, 0.0, window, 0.1e-9));
  write(transistor_path, "time v(vctrl)",
        sampled([](double t) { return baseline + pulse(std::max(0.0, t - 40e-9)); }, 0.0, window + 40e-9, 3.1e-12));

  const std::string files = " " + model_path + " " + transistor_path;
  const auto half = pllmeasure("agreement" + files + " --from 0 --to 6e-7 --baseline initial --transistor-zero 40e-9");
  CHECK(half.status == 0);
  CHECK_NEAR(figure(half, "agreement_pct"), 50.0, 0.05);
  CHECK_NEAR(figure(half, "baseline_v"), baseline, 1e-5);

  const auto unshifted = pllmeasure("agreement" + files + " --from 0 --to 6e-7 --baseline initial");
  CHECK(unshifted.status == 0);
  CHECK(figure(unshifted, "agreement_pct") > 60.0);

  const char* const failing[] = {
      " --from 0 --to 6e-7 --baseline initial --transistor-zero 80e-9",
      " --from 0 --to 7e-7 --baseline initial",
      " --from 0 --to 6e-7 --baseline first",
      " --from 0 --to 6e-7",
      " --from 0 --to 6e-7 --baseline final --model-signal 'v(vctrl)'",
  };
  for (const char* options : failing) {
    const auto run = pllmeasure("agreement" + files + options);
    check::expect(run.status == 2 && run.output.empty(), __FILE__, __LINE__,
                  std::string("agreement") + options + " exits 2 (status " + std::to_string(run.status) + ")");
  }
  CHECK(pllmeasure("agreement " + model_path + " " + std::string(folder) + "/missing.dat --from 0 --to 6e-7 "
                   "--baseline initial").status == 2);

  std::remove(model_path.c_str());
  std::remove(transistor_path.c_str());
  rmdir(folder);
  return check::finish();
}

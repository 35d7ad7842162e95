#include <cmath>

#include "check.hpp"
#include "cold_lock.hpp"
#include "tool_run.hpp"

int main() {
  const ModelParams params = ModelParams::read(case_path("model_tt.txt"));

  // 200 MHz: band 7 locks nearest vmid (0.55 V against 0.37 V in band 6 and 0.74 V in band 8)
  const ColdLock middle = run_cold_lock(params, 200e6, 30e-6, ReleaseEnd::max);
  CHECK_NEAR(middle.release_error, 0.5e-9, 1e-21);
  CHECK(middle.band == 7);
  CHECK(!middle.cal_fail);
  CHECK(middle.cold_lock < 20e-6);
  CHECK(middle.startup > 0.9e-6 && middle.startup < 1.1e-6);
  CHECK(middle.search > 5e-6 && middle.search < 11e-6);
  CHECK(middle.settle > 0.0 && middle.settle < 3e-6);
  CHECK_NEAR(middle.startup + middle.search + middle.settle, middle.cold_lock, 1e-12);
  CHECK(middle.lock_flag > middle.cold_lock - 3e-6 && middle.lock_flag < middle.cold_lock + 3e-6);

  // Both ends of the reference range, through the tool
  for (const char* reference : {"195e6", "205e6"}) {
    const ToolRun run = run_tool("pllmodel", "coldlock " + case_path("model_tt.txt") + " --ref-hz " + reference);
    CHECK(run.status == 0);
    CHECK(figure(run, "cold_lock_us") < 20.0);
    CHECK(figure(run, "lock_flag_us") < figure(run, "cold_lock_us") + 3.0);
    CHECK(std::fabs(std::fabs(figure(run, "release_error_ps")) - 500.0) < 1e-6);
  }
  CHECK(figure(run_tool("pllmodel", "coldlock " + case_path("model_tt.txt") + " --ref-hz 195e6"), "band") >
        figure(run_tool("pllmodel", "coldlock " + case_path("model_tt.txt") + " --ref-hz 205e6"), "band"));
  CHECK(run_tool("pllmodel", "coldlock " + case_path("model_tt.txt")).status != 0);
  CHECK(run_tool("pllmodel", "coldlock " + case_path("model_garbled.txt") + " --ref-hz 200e6").status != 0);
  return check::finish();
}

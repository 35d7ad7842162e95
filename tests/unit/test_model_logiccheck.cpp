#include "check.hpp"
#include "tool_run.hpp"

int main() {
  const std::string params = case_path("model_tt.txt");

  // A failing check is listed and counted, a passing one is not
  const ToolRun known = run_tool("logiccheck", case_path("model_logic_known.txt") + " " + params);
  CHECK(known.status == 1);
  CHECK_NEAR(figure(known, "cases"), 3.0, 0.0);
  CHECK_NEAR(figure(known, "failures"), 4.0, 0.0);
  CHECK(known.output.find("known_fail: band=3 failed") != std::string::npos);
  CHECK(known.output.find("known_fail: read=0.5e-6:2:0x04 failed: read 0x03") != std::string::npos);
  CHECK(known.output.find("known_pass") == std::string::npos);
  CHECK(known.output.find("known_standby: no_search_after=0.5e-6 failed: search at 1.03 us") != std::string::npos);
  CHECK(known.output.find("known_standby: no_preset_after=0.5e-6 failed: preset at 0.5 us") != std::string::npos);
  CHECK(known.output.find("known_standby: tail_bypass") == std::string::npos);

  // Inputs that can't be read stop the bench without figures
  for (const char* cases :
       {"model_logic_unknown_check.txt", "model_logic_garbled.txt", "model_logic_bad_release.txt", "no_such_cases.txt"}) {
    const ToolRun run = run_tool("logiccheck", case_path(cases) + " " + params);
    CHECK(run.status == 2);
    CHECK(run.output.find("failures") == std::string::npos);
  }
  CHECK(run_tool("logiccheck", case_path("model_logic_known.txt") + " " + case_path("model_garbled.txt")).status == 2);
  CHECK(run_tool("logiccheck", case_path("model_logic_known.txt")).status == 2);
  return check::finish();
}

#include <string>
#include <vector>

#include "bank.hpp"
#include "check.hpp"
#include "tool_run.hpp"

namespace {

ToolRun pllmeasure(const std::string& arguments) { return run_tool("pllmeasure", arguments); }

std::string quoted(const std::string& name) { return "'" + case_path(name) + "'"; }

std::vector<BankCode> linear_bank() {
  std::vector<BankCode> codes;
  for (int code = 0; code < bank_codes; ++code) codes.push_back({code, (100 + 10 * code) * 1e-15, 1e-4});
  return codes;
}

}  // namespace

int main() {
  // ONE WIDE STEP
  // Steps of 10 fF with 14 fF from code 7 to 8: the mean step is 154/15 fF,
  // and the wide one is 56/154 of it away.
  const auto linear = bank_linearity(read_bank_table(case_path("bank_linear.txt")), 6.4e9);
  CHECK_NEAR(linear.dnl, 56.0 / 154.0, 1e-9);
  CHECK(linear.worst_step == 7);
  CHECK_NEAR(linear.lsb, 154e-15 / 15, 1e-21);
  CHECK_NEAR(linear.step_min, 10e-15, 1e-21);
  CHECK_NEAR(linear.step_max, 14e-15, 1e-21);
  CHECK_NEAR(linear.c_off, 100e-15, 1e-21);
  CHECK_NEAR(linear.c_on, 254e-15, 1e-21);
  CHECK_NEAR(linear.q_off, 40.2123859659, 1e-6);   // 2 pi 6.4 GHz 100 fF / 0.1 mS
  CHECK_NEAR(linear.q_on, 51.0697301767, 1e-6);    // 254 fF / 0.2 mS

  const auto tool = pllmeasure("bank " + quoted("bank_linear.txt"));
  CHECK(tool.status == 0);
  CHECK_NEAR(figure(tool, "dnl_lsb"), 56.0 / 154.0, 1e-8);
  CHECK_NEAR(figure(tool, "dnl_step"), 7, 0);
  CHECK_NEAR(figure(tool, "lsb_ff"), 154.0 / 15, 1e-6);
  CHECK_NEAR(figure(tool, "step_min_ff"), 10.0, 1e-6);
  CHECK_NEAR(figure(tool, "step_max_ff"), 14.0, 1e-6);
  CHECK_NEAR(figure(tool, "c_off_ff"), 100.0, 1e-6);
  CHECK_NEAR(figure(tool, "c_on_ff"), 254.0, 1e-6);
  CHECK_NEAR(figure(tool, "q_code0"), 40.2123859659, 1e-6);
  CHECK_NEAR(figure(tool, "q_code15"), 51.0697301767, 1e-6);
  CHECK_NEAR(figure(pllmeasure("bank " + quoted("bank_linear.txt") + " --freq 3.2e9"), "q_code0"), 20.106193, 1e-5);

  // WORST STEP FIRST, THEN LAST
  // Each table runs from code 15 down. A narrow step of 5 fF and a wide one of
  // 13 fF, the rest 10 fF: the mean is 148/15 fF and the narrow step is the
  // worst, 73/148 from it, ahead of the wide one at 47/148.
  const auto start = bank_linearity(read_bank_table(case_path("bank_start_worst.txt")), 6.4e9);
  CHECK_NEAR(start.dnl, 73.0 / 148.0, 1e-9);
  CHECK(start.worst_step == 0);
  CHECK_NEAR(start.step_min, 5e-15, 1e-21);
  CHECK_NEAR(start.step_max, 13e-15, 1e-21);
  const auto end = bank_linearity(read_bank_table(case_path("bank_end_worst.txt")), 6.4e9);
  CHECK_NEAR(end.dnl, 73.0 / 148.0, 1e-9);
  CHECK(end.worst_step == 14);

  // BITS CROSSED
  // With bits 1 and 2 swapped, code 4 lies 30 fF below code 3 against a mean
  // step of 10 fF, 4 LSB away. Code 12 lies as far below code 11, and the
  // first of the two is reported.
  const auto crossed = bank_linearity(read_bank_table(case_path("bank_crossed.txt")), 6.4e9);
  CHECK_NEAR(crossed.dnl, 4.0, 1e-9);
  CHECK(crossed.worst_step == 3);
  CHECK_NEAR(crossed.step_min, -30e-15, 1e-21);
  CHECK_NEAR(crossed.step_max, 30e-15, 1e-21);

  // EXACTLY LINEAR
  const auto exact = bank_linearity(linear_bank(), 6.4e9);
  CHECK_NEAR(exact.dnl, 0.0, 1e-9);
  CHECK_NEAR(exact.lsb, 10e-15, 1e-21);

  // BAD TABLES
  auto short_bank = linear_bank();
  short_bank.pop_back();
  CHECK_THROWS(bank_linearity(short_bank, 6.4e9));
  auto wide_code = linear_bank();
  wide_code.back().code = 16;
  CHECK_THROWS(bank_linearity(wide_code, 6.4e9));
  auto lossless = linear_bank();
  lossless[3].conductance = 0.0;
  CHECK_THROWS(bank_linearity(lossless, 6.4e9));
  auto falling = linear_bank();
  for (auto& entry : falling) entry.capacitance = (300 - 10 * entry.code) * 1e-15;
  CHECK_THROWS(bank_linearity(falling, 6.4e9));
  CHECK_THROWS(bank_linearity(linear_bank(), 0.0));
  CHECK_THROWS(read_bank_table(case_path("bank_garbled.txt")));
  CHECK_THROWS(read_bank_table(case_path("bank_nan.txt")));

  const char* const failing[] = {
      "bank",
      "bank 'missing.txt'",
      "bank {linear} --freq -1",
      "bank {linear} --span 1",
      "bank {missing}",
      "bank {duplicate}",
      "bank {garbled}",
      "bank {nan}",
      "bank {negative}",
  };
  const std::pair<std::string, std::string> files[] = {
      {"{linear}", quoted("bank_linear.txt")},       {"{missing}", quoted("bank_missing.txt")},
      {"{duplicate}", quoted("bank_duplicate.txt")}, {"{garbled}", quoted("bank_garbled.txt")},
      {"{nan}", quoted("bank_nan.txt")},             {"{negative}", quoted("bank_negative.txt")},
  };
  for (std::string arguments : failing) {
    for (const auto& [key, path] : files) {
      const auto at = arguments.find(key);
      if (at != std::string::npos) arguments.replace(at, key.size(), path);
    }
    const auto run = pllmeasure(arguments);
    check::expect(run.status == 2 && run.output.empty(), __FILE__, __LINE__,
                  "pllmeasure " + arguments + " exits 2 with nothing on stdout (status " +
                      std::to_string(run.status) + ")");
  }

  return check::finish();
}

#include <cmath>
#include <string>
#include <vector>

#include "check.hpp"
#include "seed_spread.hpp"
#include "tool_run.hpp"

namespace {

ToolRun pllmeasure(const std::string& arguments) { return run_tool("pllmeasure", arguments); }

std::string sample(int number, const std::string& name) {
  return std::to_string(number) + " '" + case_path(name) + "'";
}

std::string three_samples() {
  return sample(1, "seeds_sample_1.log") + " " + sample(2, "seeds_sample_2.log") + " " +
         sample(3, "seeds_sample_3.log");
}

void expect_failure(const std::string& arguments, int line) {
  const auto run = pllmeasure("seed-spread " + arguments);
  check::expect(run.status == 2 && run.output.empty(), __FILE__, line,
                "pllmeasure seed-spread " + arguments + " exits 2 with nothing on stdout (status " +
                    std::to_string(run.status) + ")");
}

}  // namespace

int main() {
  // MEAN AND SIGMA
  // Mean 5, population sigma 2, sample sigma sqrt(32 / 7)
  const auto known = spread_of({2, 4, 4, 4, 5, 5, 7, 9});
  CHECK(known.count == 8);
  CHECK_NEAR(known.mean, 5.0, 1e-12);
  CHECK_NEAR(known.sigma, 2.1380899353, 1e-9);
  CHECK_NEAR(known.tail, 5.0 + 3 * 2.1380899353, 1e-9);
  CHECK_NEAR(known.worst, 9.0, 0);

  // A negative mean puts the far tail below zero.
  const auto negative = spread_of({-2, -4, -4, -4, -5, -5, -7, -9});
  CHECK_NEAR(negative.mean, -5.0, 1e-12);
  CHECK_NEAR(negative.sigma, 2.1380899353, 1e-9);
  CHECK_NEAR(negative.tail, 5.0 + 3 * 2.1380899353, 1e-9);
  CHECK_NEAR(negative.worst, -9.0, 0);

  // WORST BY MAGNITUDE
  CHECK_NEAR(spread_of({1, 3}).worst, 3.0, 0);
  CHECK_NEAR(spread_of({3, 1}).worst, 3.0, 0);
  CHECK_NEAR(spread_of({-5, 2}).worst, -5.0, 0);
  CHECK_NEAR(spread_of({2, -5}).worst, -5.0, 0);
  CHECK_NEAR(spread_of({4, -3}).worst, 4.0, 0);
  CHECK_NEAR(spread_of({-3, 4}).worst, 4.0, 0);

  CHECK_THROWS(spread_of({}));
  CHECK_THROWS(spread_of({1.0}));

  // CORRELATION
  // x 1..5 against 2 4 5 4 5: 6 / sqrt(10 * 6)
  CHECK_NEAR(correlation({1, 2, 3, 4, 5}, {2, 4, 5, 4, 5}), std::sqrt(0.6), 1e-12);
  CHECK_NEAR(correlation({1, 2, 3, 4, 5}, {-2, -4, -5, -4, -5}), -std::sqrt(0.6), 1e-12);
  CHECK_NEAR(correlation({1, 2, 3}, {7, 9, 11}), 1.0, 1e-12);
  CHECK_THROWS(correlation({1, 2, 3}, {1, 2}));
  CHECK_THROWS(correlation({1, 2}, {1, 2}));
  CHECK_THROWS(correlation({1, 2, 3}, {4, 4, 4}));

  // SAMPLE LOGS
  // The worst lies at each control voltage in turn, with either sign.
  const auto first = read_pump_sample(1, case_path("seeds_sample_1.log"));
  CHECK(first.worst_level == "0p3");
  CHECK_NEAR(first.worst_ps, 12.0, 0);
  CHECK_NEAR(first.errors_ps[0], -12.0, 0);
  CHECK_NEAR(first.mismatch_pct, 1.0, 0);
  CHECK(first.both_on_text == "350.0");
  CHECK(read_pump_sample(2, case_path("seeds_sample_2.log")).worst_level == "mid");
  CHECK(read_pump_sample(3, case_path("seeds_sample_3.log")).worst_level == "high");

  CHECK_THROWS(read_pump_sample(1, case_path("seeds_missing.log")));
  CHECK_THROWS(read_pump_sample(1, case_path("seeds_garbled.log")));
  CHECK_THROWS(read_pump_sample(1, case_path("seeds_cut.log")));
  CHECK_THROWS(read_pump_sample(1, case_path("seeds_twice.log")));
  CHECK_THROWS(read_pump_sample(1, case_path("seeds_empty.log")));
  CHECK_THROWS(read_pump_sample(1, case_path("seeds_inconsistent.log")));
  CHECK_THROWS(read_pump_sample(1, case_path("missing.log")));

  // TOOL
  // Magnitudes 12, 20 and 16: mean 16, sample sigma 4 (population 3.27)
  const auto run = pllmeasure("seed-spread " + three_samples());
  const std::string expected =
      "# sample static_error_ps worst_at static_error_ps_0p3 static_error_ps_mid static_error_ps_high"
      " pump_mismatch_pct_mid both_on_ps_mid\n"
      "1 12.00 0p3 -12.00 4.00 2.00 1.000 350.0\n"
      "2 20.00 mid 3.00 -20.00 6.00 -2.000 352.5\n"
      "3 16.00 high 5.00 1.00 -16.00 0.500 347.5\n"
      "samples = 3\n"
      "static_error_ps_mean = 16.00\n"
      "static_error_ps_sigma = 4.00\n"
      "static_error_ps_worst = 20.00\n"
      "static_error_ps_mean_3sigma = 28.00\n"
      "static_error_ps_0p3_mean = -1.33\n"
      "static_error_ps_0p3_sigma = 9.29\n"
      "static_error_ps_0p3_worst = -12.00\n"
      "static_error_ps_0p3_mean_3sigma = 29.21\n"
      "static_error_ps_mid_mean = -5.00\n"
      "static_error_ps_mid_sigma = 13.08\n"
      "static_error_ps_mid_worst = -20.00\n"
      "static_error_ps_mid_mean_3sigma = 44.23\n"
      "static_error_ps_high_mean = -2.67\n"
      "static_error_ps_high_sigma = 11.72\n"
      "static_error_ps_high_worst = -16.00\n"
      "static_error_ps_high_mean_3sigma = 37.82\n"
      "mid_mismatch_correlation = 0.999\n";
  check::expect(run.status == 0 && run.output == expected, __FILE__, __LINE__,
                "seed-spread of three samples gave (status " + std::to_string(run.status) + ")\n" + run.output);

  // The same samples in another order give the same figures.
  const auto reversed = pllmeasure("seed-spread " + sample(3, "seeds_sample_3.log") + " " +
                                   sample(2, "seeds_sample_2.log") + " " + sample(1, "seeds_sample_1.log"));
  CHECK_NEAR(figure(reversed, "static_error_ps_worst"), 20.0, 0);
  CHECK_NEAR(figure(reversed, "static_error_ps_sigma"), 4.0, 0);
  CHECK_NEAR(figure(reversed, "static_error_ps_mid_worst"), -20.0, 0);

  expect_failure(three_samples() + " " + sample(4, "seeds_missing.log"), __LINE__);
  expect_failure(three_samples() + " " + sample(4, "seeds_garbled.log"), __LINE__);
  expect_failure(three_samples() + " " + sample(4, "seeds_cut.log"), __LINE__);
  expect_failure(three_samples() + " " + sample(4, "missing.log"), __LINE__);
  expect_failure(three_samples() + " " + sample(3, "seeds_sample_3.log"), __LINE__);
  expect_failure(three_samples() + " x '" + case_path("seeds_sample_3.log") + "'", __LINE__);
  expect_failure(three_samples() + " 4", __LINE__);
  expect_failure(sample(1, "seeds_sample_1.log"), __LINE__);

  return check::finish();
}

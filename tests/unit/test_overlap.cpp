#include "bands.hpp"
#include "check.hpp"

int main() {
  // WORST PAIR FIRST IN THE TABLE, LOWEST IN FREQUENCY
  // Centres 6.6 to 6.9 GHz in 100 MHz steps. Bands 3 and 2 overlap by
  // 6.65 - 6.61 GHz = 40 MHz, 40% of a step (the others 90% and 80%).
  const auto low = band_overlap(read_band_table(case_path("bands_low_worst.txt")));
  CHECK_NEAR(low.percent, 40.0, 1e-6);
  CHECK(low.lower_code == 3);
  CHECK(low.upper_code == 2);
  CHECK_NEAR(low.f_low, 6.55e9, 1.0);
  CHECK_NEAR(low.f_high, 6.98e9, 1.0);

  // WORST PAIR LAST IN THE TABLE, HIGHEST IN FREQUENCY
  // Bands 1 and 0 overlap by 6.89 - 6.85 GHz, 40% (the others 80% and 90%).
  const auto high = band_overlap(read_band_table(case_path("bands_high_worst.txt")));
  CHECK_NEAR(high.percent, 40.0, 1e-6);
  CHECK(high.lower_code == 1);
  CHECK(high.upper_code == 0);
  CHECK_NEAR(high.f_low, 6.52e9, 1.0);
  CHECK_NEAR(high.f_high, 6.95e9, 1.0);

  // A GAP BETWEEN ADJACENT CODES
  // Band 2 ends 100 MHz below band 1, whose centre is 200 MHz higher: -50%.
  const auto gap = band_overlap({{1, 6.2e9, 6.3e9}, {0, 6.25e9, 6.5e9}, {2, 6.0e9, 6.1e9}});
  CHECK_NEAR(gap.percent, -50.0, 1e-6);
  CHECK(gap.lower_code == 2);
  CHECK(gap.upper_code == 1);

  // CODES OUT OF ORDER
  // Codes 1 and 2 swapped, as with two bank bits crossed: every band is still
  // there, but code 2 lies above code 1. Centres 6.55 and 6.65 GHz, band 2 ends
  // at 6.75 and band 1 starts at 6.45 GHz: 100 x 300 / -100 = -300%.
  const auto crossed = band_overlap({{0, 6.6e9, 6.9e9}, {1, 6.45e9, 6.65e9}, {2, 6.55e9, 6.75e9}, {3, 6.3e9, 6.6e9}});
  CHECK_NEAR(crossed.percent, -300.0, 1e-6);
  CHECK(crossed.lower_code == 2);
  CHECK(crossed.upper_code == 1);

  // BAD TABLES
  CHECK_THROWS(read_band_table(case_path("missing.txt")));
  CHECK_THROWS(read_band_table(case_path("bands_garbled.txt")));
  CHECK_THROWS(band_overlap(read_band_table(case_path("bands_duplicate.txt"))));
  CHECK_THROWS(band_overlap({{0, 6.8e9, 6.9e9}}));
  CHECK_THROWS(band_overlap({{0, 6.8e9, 6.9e9}, {16, 6.7e9, 6.85e9}}));
  CHECK_THROWS(band_overlap({{0, 6.8e9, 6.9e9}, {2, 6.7e9, 6.85e9}}));
  CHECK_THROWS(band_overlap({{0, 6.8e9, 6.9e9}, {1, 6.75e9, 6.95e9}}));

  return check::finish();
}

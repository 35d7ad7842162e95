#include "bands.hpp"

#include <algorithm>
#include <fstream>
#include <set>

#include "input_error.hpp"
#include "parse.hpp"

std::vector<BandRange> read_band_table(const std::string& path) {
  std::ifstream file(path);
  if (!file) throw InputError(path + ": cannot open");

  std::vector<BandRange> bands;
  std::string line;
  for (int number = 1; std::getline(file, line); ++number) {
    const auto words = fields_of(line);
    if (words.empty()) continue;

    const std::string where = path + ":" + std::to_string(number);
    if (words.size() != 3) throw InputError(where + ": expected 'band f_a_hz f_b_hz'");
    const int code = parse_count(words[0], where + " band");
    const double a = parse_number(words[1], where + " f_a_hz");
    const double b = parse_number(words[2], where + " f_b_hz");
    bands.push_back({code, std::min(a, b), std::max(a, b)});
  }
  return bands;
}

BandOverlap band_overlap(std::vector<BandRange> bands) {
  // CHECKS
  if (bands.size() < 2) throw InputError("need at least 2 bands, found " + std::to_string(bands.size()));
  std::set<int> codes;
  for (const auto& band : bands) {
    if (band.code < 0 || band.code > 15) throw InputError("band " + std::to_string(band.code) + " is outside 0..15");
    if (!codes.insert(band.code).second) throw InputError("band " + std::to_string(band.code) + " appears twice");
    if (!(band.low > 0.0)) throw InputError("band " + std::to_string(band.code) + " has a frequency of zero or less");
  }

  // COVERAGE
  BandOverlap result{bands.front().low, bands.front().high, 0.0, -1, -1};
  for (const auto& band : bands) {
    result.f_low = std::min(result.f_low, band.low);
    result.f_high = std::max(result.f_high, band.high);
  }

  // WORST ADJACENT PAIR
  // Adjacent means adjacent codes, because the band search steps through codes:
  // code k + 1 must lie below code k. A pair in the wrong order gives a negative
  // step and so a negative overlap.
  std::sort(bands.begin(), bands.end(), [](const BandRange& a, const BandRange& b) { return a.code < b.code; });
  for (std::size_t i = 1; i < bands.size(); ++i) {
    const auto& upper = bands[i - 1];
    const auto& lower = bands[i];
    if (lower.code != upper.code + 1)
      throw InputError("band " + std::to_string(upper.code + 1) + " is missing from the table");
    const double step = upper.centre() - lower.centre();
    if (step == 0.0)
      throw InputError("bands " + std::to_string(upper.code) + " and " + std::to_string(lower.code) +
                       " have the same centre");
    const double percent = 100.0 * (lower.high - upper.low) / step;
    if (result.lower_code < 0 || percent < result.percent) {
      result.percent = percent;
      result.lower_code = lower.code;
      result.upper_code = upper.code;
    }
  }
  return result;
}

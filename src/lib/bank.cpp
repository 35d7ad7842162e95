#include "bank.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>

#include "input_error.hpp"
#include "parse.hpp"

namespace {

constexpr double two_pi = 6.283185307179586;

}  // namespace

std::vector<BankCode> read_bank_table(const std::string& path) {
  std::ifstream file(path);
  if (!file) throw InputError(path + ": cannot open");

  std::vector<BankCode> codes;
  std::string line;
  for (int number = 1; std::getline(file, line); ++number) {
    const auto words = fields_of(line);
    if (words.empty()) continue;

    const std::string where = path + ":" + std::to_string(number);
    if (words.size() != 3) throw InputError(where + ": expected 'code C_F G_S'");
    codes.push_back({parse_count(words[0], where + " code"), parse_number(words[1], where + " C_F"),
                     parse_number(words[2], where + " G_S")});
  }
  return codes;
}

BankLinearity bank_linearity(std::vector<BankCode> codes, double frequency) {
  // CHECKS
  if (!(frequency > 0.0) || !std::isfinite(frequency)) throw InputError("the frequency must be positive");
  std::vector<bool> seen(bank_codes, false);
  for (const auto& entry : codes) {
    const std::string name = "code " + std::to_string(entry.code);
    if (entry.code < 0 || entry.code >= bank_codes) throw InputError(name + " is outside 0..15");
    if (seen[entry.code]) throw InputError(name + " appears twice");
    seen[entry.code] = true;
    if (!std::isfinite(entry.capacitance) || !std::isfinite(entry.conductance))
      throw InputError(name + " has a value that is not finite");
    if (!(entry.capacitance > 0.0)) throw InputError(name + " has a capacitance of zero or less");
    if (!(entry.conductance > 0.0)) throw InputError(name + " has a conductance of zero or less");
  }
  for (int code = 0; code < bank_codes; ++code)
    if (!seen[code]) throw InputError("code " + std::to_string(code) + " is missing");
  std::sort(codes.begin(), codes.end(), [](const BankCode& a, const BankCode& b) { return a.code < b.code; });

  // MEAN STEP
  const auto& off = codes.front();
  const auto& on = codes.back();
  BankLinearity result{};
  result.lsb = (on.capacitance - off.capacitance) / (bank_codes - 1);
  if (!(result.lsb > 0.0)) throw InputError("code 15 has no more capacitance than code 0, so there is no step to compare with");
  result.c_off = off.capacitance;
  result.c_on = on.capacitance;
  result.q_off = two_pi * frequency * off.capacitance / off.conductance;
  result.q_on = two_pi * frequency * on.capacitance / on.conductance;

  // WORST STEP
  // A step that goes down (bits crossed) counts by its distance from the mean
  // step as well, so it shows as a deviation above 1 LSB.
  result.worst_step = -1;
  for (int k = 0; k + 1 < bank_codes; ++k) {
    const double step = codes[k + 1].capacitance - codes[k].capacitance;
    const double deviation = std::fabs(step - result.lsb) / result.lsb;
    if (k == 0 || step < result.step_min) result.step_min = step;
    if (k == 0 || step > result.step_max) result.step_max = step;
    if (result.worst_step < 0 || deviation > result.dnl) {
      result.dnl = deviation;
      result.worst_step = k;
    }
  }
  return result;
}

#pragma once

#include <string>
#include <vector>

struct BankCode {
  int code;
  double capacitance;  // F, differential
  double conductance;  // S, differential
};

struct BankLinearity {
  double dnl;          // largest deviation of a step from the mean step, in mean steps
  int worst_step;      // k of the step from code k to k + 1
  double lsb;          // mean step, F
  double step_min;     // F
  double step_max;     // F
  double c_off;        // code 0, F
  double c_on;         // code 15, F
  double q_off;        // code 0
  double q_on;         // code 15
};

const int bank_codes = 16;

// One line per code: "code C_F G_S", '#' starts a comment, any order.
std::vector<BankCode> read_bank_table(const std::string& path);

// Needs every code 0..15 exactly once. Q is 2 pi f C / G at the frequency of the run.
BankLinearity bank_linearity(std::vector<BankCode> codes, double frequency);

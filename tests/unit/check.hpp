#pragma once

#include <cmath>
#include <cstdio>
#include <string>

#include "input_error.hpp"

namespace check {

inline int failures = 0;
inline int passes = 0;

inline void expect(bool passed, const char* file, int line, const std::string& text) {
  if (passed) {
    ++passes;
    return;
  }
  ++failures;
  std::fprintf(stderr, "%s:%d: failed: %s\n", file, line, text.c_str());
}

inline void near(double actual, double expected, double tolerance, const char* file, int line, const char* text) {
  char values[96];
  std::snprintf(values, sizeof values, " = %.12g, expected %.12g", actual, expected);
  expect(std::fabs(actual - expected) <= tolerance, file, line, text + std::string(values));
}

inline int finish() {
  std::printf("%d checks passed, %d failed\n", passes, failures);
  return failures == 0 ? 0 : 1;
}

}  // namespace check

#define CHECK(condition) check::expect((condition), __FILE__, __LINE__, #condition)
#define CHECK_NEAR(actual, expected, tolerance) \
  check::near((actual), (expected), (tolerance), __FILE__, __LINE__, #actual)
#define CHECK_THROWS(statement)                                        \
  do {                                                                 \
    bool thrown = false;                                               \
    try {                                                              \
      statement;                                                       \
    } catch (const InputError&) {                                      \
      thrown = true;                                                   \
    }                                                                  \
    check::expect(thrown, __FILE__, __LINE__, "throws: " #statement);  \
  } while (0)

inline std::string case_path(const std::string& name) { return std::string(CASES_DIR) + "/" + name; }

#pragma once

#include <stdexcept>
#include <string>

// Raised for anything wrong with what a measurement was given: files, names,
// numbers, or too few edges to measure.
struct InputError : std::runtime_error {
  explicit InputError(const std::string& message) : std::runtime_error(message) {}
};

#include "frequency.hpp"

#include <string>

#include "input_error.hpp"

double mean_frequency(const std::vector<double>& edges) {
  if (edges.size() < 3)
    throw InputError("need at least 3 crossings, found " + std::to_string(edges.size()));
  const double span = edges.back() - edges.front();
  if (!(span > 0.0)) throw InputError("crossings span no time");
  return static_cast<double>(edges.size() - 1) / span;
}

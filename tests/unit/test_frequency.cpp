#include <cmath>

#include "check.hpp"
#include "crossing.hpp"
#include "frequency.hpp"

int main() {
  // SAMPLED SINE
  const double pi = std::acos(-1.0);
  const double frequency = 1.6e9;
  const double step = 0.987 / (50 * frequency);
  std::vector<double> time;
  std::vector<double> value;
  for (int i = 0; i < 2000; ++i) {
    time.push_back(i * step);
    value.push_back(0.3 + std::sin(2 * pi * frequency * time.back() + 0.4));
  }

  const auto edges = crossings(time, value, 0.3, Edge::rising);
  CHECK(edges.size() == 39);
  CHECK_NEAR(mean_frequency(edges), frequency, 1e-5 * frequency);
  CHECK_NEAR(edges.front(), (2 * pi - 0.4) / (2 * pi * frequency), 0.1e-12);

  const auto window = crossings(time, value, 0.3, Edge::rising, 5e-9, 10e-9);
  CHECK(window.size() == 8);
  CHECK_NEAR(mean_frequency(window), frequency, 1e-5 * frequency);

  // TOO FEW EDGES
  CHECK_THROWS(mean_frequency({1e-9, 2e-9}));
  CHECK_THROWS(mean_frequency(crossings(time, value, 1.5, Edge::rising)));

  return check::finish();
}

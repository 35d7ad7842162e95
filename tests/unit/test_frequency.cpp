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

  // AMPLITUDE
  // The sine swings 1 V about 0.3 V; a copy whose swing grows by half over its
  // run has not settled, and its later half swings the more.
  CHECK_NEAR(amplitude(time, value, 5e-9, 10e-9), 1.0, 2e-3);
  CHECK(amplitude_halves(time, value, 5e-9, 10e-9).change_pct() < 0.2);
  std::vector<double> growing;
  for (std::size_t i = 0; i < time.size(); ++i) growing.push_back(0.3 + (value[i] - 0.3) * (1.0 + 0.5 * i / time.size()));
  const double run = time.size() * step;
  const auto halves = amplitude_halves(time, growing, 2e-9, 12e-9);
  CHECK(halves.second > halves.first);
  CHECK_NEAR(halves.change_pct(), 100.0 * (1.0 - (1.0 + 0.5 * 7e-9 / run) / (1.0 + 0.5 * 12e-9 / run)), 2.5);
  std::vector<double> shrinking(growing.rbegin(), growing.rend());
  const auto falling = amplitude_halves(time, shrinking, 0.0, 10e-9);
  CHECK(falling.first > falling.second);
  CHECK_THROWS(amplitude(time, value, 30e-9, 40e-9));
  CHECK_THROWS(amplitude_halves(time, value, 10e-9, 5e-9));
  CHECK_THROWS(amplitude_halves(time, std::vector<double>(time.size(), 0.3), 5e-9, 10e-9).change_pct());

  // BOTH EDGES
  // A 0.5 ns window of a 5.67 GHz sine holds two rising crossings when one
  // falls just before it, and both edges still give its frequency, not twice it.
  const double slow = 5.67e9;
  std::vector<double> slow_value;
  for (double t : time) slow_value.push_back(std::sin(2 * pi * slow * (t - 2.49e-9)));
  const auto slow_rising = crossings(time, slow_value, 0.0, Edge::rising, 2.5e-9, 3.0e-9);
  const auto slow_falling = crossings(time, slow_value, 0.0, Edge::falling, 2.5e-9, 3.0e-9);
  CHECK(slow_rising.size() == 2);
  CHECK_THROWS(mean_frequency(slow_rising));
  CHECK_NEAR(mean_frequency_both(slow_rising, slow_falling), slow, 1e-4 * slow);
  CHECK_NEAR(mean_frequency_both(slow_falling, slow_rising), slow, 1e-4 * slow);
  CHECK_THROWS(mean_frequency_both({1e-9}, {}));
  CHECK_THROWS(mean_frequency_both({1e-9, 2e-9}, {1e-9}));

  // TOO FEW EDGES
  CHECK_THROWS(mean_frequency({1e-9, 2e-9}));
  CHECK_THROWS(mean_frequency(crossings(time, value, 1.5, Edge::rising)));

  return check::finish();
}

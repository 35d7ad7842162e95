#include <cmath>

#include "check.hpp"
#include "crossing.hpp"

int main() {
  // TRIANGLE
  const std::vector<double> time = {0, 1, 2, 3, 4};
  const std::vector<double> value = {0, 2, 0, 2, 0};

  const auto rising = crossings(time, value, 0.5, Edge::rising);
  CHECK(rising.size() == 2);
  CHECK_NEAR(rising[0], 0.25, 1e-12);
  CHECK_NEAR(rising[1], 2.25, 1e-12);

  const auto falling = crossings(time, value, 0.5, Edge::falling);
  CHECK(falling.size() == 2);
  CHECK_NEAR(falling[0], 1.75, 1e-12);
  CHECK_NEAR(falling[1], 3.75, 1e-12);

  // WINDOW
  const auto windowed = crossings(time, value, 0.5, Edge::rising, 1.0, 4.0);
  CHECK(windowed.size() == 1);
  CHECK_NEAR(windowed.at(0), 2.25, 1e-12);

  // SAMPLE ON THE LEVEL
  const auto touching = crossings(time, value, 2.0, Edge::rising);
  CHECK(touching.size() == 2);
  CHECK_NEAR(touching[0], 1.0, 1e-12);
  CHECK(crossings(time, value, 2.0, Edge::falling).empty());

  CHECK(crossings(time, value, 5.0, Edge::rising).empty());

  // SMOOTH EDGE
  // A tanh edge of 60 ps (10 to 90 %) centred on 1 ns, sampled every 20 ps
  // from 7 ps on: at a quarter of the swing linear interpolation is 0.9 ps
  // early, the cubic 0.18 ps. The falling copy is timed the same way.
  std::vector<double> edge_time, rising_edge, falling_edge;
  for (int i = 0; i < 100; ++i) {
    edge_time.push_back(7e-12 + 20e-12 * i);
    const double x = (edge_time.back() - 1e-9) / (60e-12 / 2.197);
    rising_edge.push_back(0.6 + 0.6 * std::tanh(x));
    falling_edge.push_back(0.6 - 0.6 * std::tanh(x));
  }
  const auto linear = crossings(edge_time, rising_edge, 0.3, Edge::rising);
  const auto cubic = smooth_crossings(edge_time, rising_edge, 0.3, Edge::rising);
  const double truth = 1e-9 + std::atanh(-0.5) * 60e-12 / 2.197;
  CHECK(linear.size() == 1 && cubic.size() == 1);
  CHECK(std::fabs(cubic.at(0) - truth) < 0.25e-12);
  CHECK(std::fabs(cubic.at(0) - truth) < 0.5 * std::fabs(linear.at(0) - truth));
  const auto down = smooth_crossings(edge_time, falling_edge, 0.9, Edge::falling);
  CHECK(down.size() == 1);
  CHECK(std::fabs(down.at(0) - truth) < 0.25e-12);
  CHECK(smooth_crossings(edge_time, rising_edge, 0.3, Edge::falling).empty());

  // The triangle's corners are not monotone across four samples, so the
  // smooth form keeps the linear times there.
  const auto corners = smooth_crossings(time, value, 0.5, Edge::rising);
  CHECK(corners.size() == 2);
  CHECK_NEAR(corners[0], 0.25, 1e-12);

  return check::finish();
}

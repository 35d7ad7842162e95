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

  return check::finish();
}

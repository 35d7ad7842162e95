#include <algorithm>

#include "check.hpp"
#include "crossing.hpp"
#include "phase.hpp"

namespace {

const double period = 5e-9;
const double start = 10e-9;

// Trapezoid clock from 0 to 1.2 V with 50 ps ramps centred on each rising
// edge and half a period later, sampled every 5 ps.
std::vector<double> clock(const std::vector<double>& time, const std::vector<double>& rising) {
  const auto ramp = [](double x) { return 1.2 * std::clamp(x / 50e-12 + 0.5, 0.0, 1.0); };
  std::vector<double> value;
  for (double t : time) {
    double v = 0.0;
    for (double edge : rising) v += ramp(t - edge) - ramp(t - edge - period / 2);
    value.push_back(v);
  }
  return value;
}

PhaseSummary measure(const std::vector<double>& errors_ps, int last, bool swapped = false) {
  std::vector<double> reference;
  std::vector<double> feedback;
  for (std::size_t k = 0; k < errors_ps.size(); ++k) {
    reference.push_back(start + k * period);
    feedback.push_back(reference.back() + errors_ps[k] * 1e-12);
  }
  if (swapped) std::swap(reference, feedback);

  std::vector<double> time;
  for (int i = 0; i < 12000; ++i) time.push_back(i * 5e-12);
  const auto reference_edges = crossings(time, clock(time, reference), 0.6, Edge::rising);
  const auto feedback_edges = crossings(time, clock(time, feedback), 0.6, Edge::rising);
  return summarize_phase(pair_edges(reference_edges, feedback_edges), last, 10e-12);
}

}  // namespace

int main() {
  // DECAYING OFFSET, LARGEST DEVIATION EARLY IN THE WINDOW
  // Window {7, 2, 3, 0}: mean 3 ps, deviations 4, 1, 0, 3. The 12 ps cycle
  // (index 4) is the first that stays within 10 ps of the mean.
  const auto early = measure({200, 100, 50, 25, 12, 7, 2, 3, 0}, 4);
  CHECK(early.cycles == 9);
  CHECK_NEAR(early.first_error * 1e12, 200.0, 0.01);
  CHECK_NEAR(early.final_error * 1e12, 0.0, 0.01);
  CHECK_NEAR(early.mean_error * 1e12, 3.0, 0.01);
  CHECK_NEAR(early.settled * 1e12, 4.0, 0.01);
  CHECK(early.settled_at.has_value());
  CHECK_NEAR(early.settled_at.value_or(0.0), start + 4 * period, 1e-15);

  // LARGEST DEVIATION LATE IN THE WINDOW
  const auto late = measure({200, 100, 50, 25, 12, 0, 3, 2, 7}, 4);
  CHECK_NEAR(late.settled * 1e12, 4.0, 0.01);
  CHECK_NEAR(late.final_error * 1e12, 7.0, 0.01);

  // FEEDBACK EARLY
  const auto early_feedback = measure({200, 100, 50, 25, 12, 7, 2, 3, 0}, 4, true);
  CHECK_NEAR(early_feedback.first_error * 1e12, -200.0, 0.01);
  CHECK_NEAR(early_feedback.mean_error * 1e12, -3.0, 0.01);
  CHECK_NEAR(early_feedback.settled * 1e12, 4.0, 0.01);

  // NOT SETTLED
  const auto unsettled = measure({0, 0, 0, 0, 30}, 4);
  CHECK_NEAR(unsettled.settled * 1e12, 22.5, 0.01);
  CHECK(!unsettled.settled_at.has_value());

  // PAIRING
  // Feedback edge 3 is missing, and a second edge 300 ps after reference 5
  // loses that reference to the closer one 100 ps after it.
  const std::vector<double> reference = {0, 5, 10, 15, 20, 25, 30};
  const std::vector<double> feedback = {-1, 5.2, 10.2, 20.2, 25.1, 25.3, 29.5};
  const auto pairs = pair_edges(reference, feedback);
  CHECK(pairs.size() == 6);
  CHECK_NEAR(pairs[0].error(), -1.0, 1e-12);
  CHECK_NEAR(pairs[3].reference, 20.0, 1e-12);
  CHECK_NEAR(pairs[4].error(), 0.1, 1e-12);
  CHECK_NEAR(pairs[5].error(), -0.5, 1e-12);

  // TOO FEW PAIRS
  CHECK_THROWS(measure({5, 4, 3, 2}, 4));
  CHECK_THROWS(summarize_phase(pair_edges({1, 2, 3}, {}), 1, 10e-12));

  return check::finish();
}

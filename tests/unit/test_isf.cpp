#include "isf.hpp"

#include <cmath>
#include <fstream>

#include "check.hpp"

namespace {

constexpr double pi = 3.141592653589793;
constexpr double boltzmann = 1.380649e-23;
constexpr double kelvin = 300.15;

// 6.4 GHz parallel RLC: 0.4 pF, 300 ohm, 0.6 V differential peak
constexpr double f0 = 6.4e9;
constexpr double capacitance = 0.4e-12;
constexpr double resistance = 300.0;
constexpr double amplitude = 0.6;
constexpr double qmax = capacitance * amplitude;

double ideal_diff(double x) { return -std::sin(x) / qmax; }
double ideal_cm(double x) { return 0.1 * std::cos(2.0 * x) / qmax; }

// KICK RUN
// A sine of slowly rising frequency whose phase jumps by g(x) q at each kick,
// sampled 200 times a cycle. The kicks sit on samples.
struct KickRun {
  std::vector<double> time, signal;
  std::vector<Kick> kicks;
};

KickRun kick_run(double drift_per_second) {
  KickRun run;
  const double period = 1.0 / f0;
  double t = 6.0 * period;
  for (int k = 0; k < 16; ++k, t += (4.0 + 1.0 / 16.0) * period)
    run.kicks.push_back({"diff", t + 0.013 * period, (k % 2 ? -0.02 : 0.02) * qmax});
  for (int k = 0; k < 8; ++k, t += (4.0 + 1.0 / 8.0) * period)
    run.kicks.push_back({"cm", t + 0.051 * period, 0.02 * qmax});
  const double stop = t + 5.0 * period, step = period / 200.0;
  for (auto& kick : run.kicks) kick.time = std::round(kick.time / step) * step;

  double phase = 0.0;
  std::size_t next = 0;
  for (double now = 0.0; now < stop; now += step) {
    while (next < run.kicks.size() && run.kicks[next].time <= now + 0.5 * step) {
      const double x = std::fmod(phase, 2.0 * pi);
      const double g = run.kicks[next].port == "diff" ? ideal_diff(x) : ideal_cm(x);
      phase += g * run.kicks[next].charge;
      ++next;
    }
    run.time.push_back(now);
    run.signal.push_back(amplitude * std::sin(phase));
    phase += 2.0 * pi * f0 * (1.0 + drift_per_second * now) * step;
  }
  return run;
}

// White noise of the tank resistor at every bias point; it enters the
// differential port only.
std::vector<NoiseRow> resistor_rows(const NoiseSetup& setup) {
  std::vector<NoiseRow> rows;
  const double density = 4.0 * boltzmann * kelvin / resistance;
  for (double frequency : {setup.white, setup.offset, setup.low})
    for (int j = 0; j < setup.points; ++j) {
      rows.push_back({j, "diff", frequency, "tank", "r1", density});
      rows.push_back({j, "cm", frequency, "tank", "r1", 0.0});
      rows.push_back({j, "p", frequency, "tank", "r1", density});
    }
  return rows;
}

Isf series(double mean, double sine1) {
  Isf isf;
  isf.cosine = {mean, 0.0};
  isf.sine = {0.0, sine1};
  return isf;
}

NoiseSetup standard_setup() {
  NoiseSetup setup;
  setup.white = f0;
  return setup;
}

}  // namespace

int main() {
  // KICKS TO ISF
  const auto run = kick_run(2e5);
  const auto shifts = kick_shifts(run.time, run.signal, run.kicks);
  CHECK(shifts.size() == 24);
  const auto diff = fit_isf(shifts, "diff");
  const auto cm = fit_isf(shifts, "cm");
  for (double x : {0.3, pi / 2, 2.0, 4.0, 3 * pi / 2})
    CHECK_NEAR(diff.at(x) * qmax, -std::sin(x), 0.01);
  CHECK_NEAR(diff.rms() * qmax, std::sqrt(0.5), 0.01);
  CHECK_NEAR(diff.mean() * qmax, 0.0, 0.01);
  CHECK_NEAR(cm.at(0.0) * qmax, 0.1, 0.005);
  CHECK_NEAR(cm.at(pi / 2) * qmax, -0.1, 0.005);

  // The listed charge sign is followed: every charge flipped gives +sin.
  auto flipped = run.kicks;
  for (auto& kick : flipped) kick.charge = -kick.charge;
  const auto wrong = fit_isf(kick_shifts(run.time, run.signal, flipped), "diff");
  CHECK_NEAR(wrong.at(pi / 2) * qmax, 1.0, 0.01);

  // ANALYTIC TANK, WHITE
  // Gamma = -sin x, Gamma_rms^2 = 1/2, i^2/df = 4kT/R:
  // L = kT / (R C^2 V^2 dw^2) = 4.1441e-21 / (300 x 1.6e-25 x 0.36 x 3.9478e13)
  //   = 6.0748e-12, -112.1647 dBc/Hz at 1 MHz.
  const auto setup = standard_setup();
  const auto rows = resistor_rows(setup);
  const auto white = phase_noise(series(0.0, -1.0 / qmax), series(0.0, 0.0), {}, rows, setup);
  CHECK_NEAR(dbc(white.total()), -112.1647, 0.2);
  CHECK_NEAR(dbc(white.total()), -112.1647, 0.01);
  CHECK_NEAR(white.flicker, 0.0, 1e-20);
  CHECK(white.sources.size() == 1 && white.sources[0].source == "tank");

  // The same through the kicks of the synthetic run
  const auto kicked = phase_noise(diff, cm, {}, rows, setup);
  CHECK_NEAR(dbc(kicked.total()), -112.1647, 0.2);

  // 10 MHz is 20 dB lower
  auto far = setup;
  far.offset = 10e6;
  far.low = 1e6;
  CHECK_NEAR(dbc(phase_noise(series(0.0, -1.0 / qmax), series(0.0, 0.0), {}, resistor_rows(far), far).total()),
             -132.1647, 0.01);

  // FLICKER
  // Gamma = 0.2 - sin x and i^2/df = W + K/f with K = 1e7 W:
  // white (0.04 + 0.5) W, flicker at 1 MHz 0.04 K / 1e6 = 0.4 W, so the
  // 1/f^3 part is 0.4 / 0.54 of the white part and the corner is 741 kHz.
  {
    const double w = 4.0 * boltzmann * kelvin / resistance, k = 1e7 * w;
    std::vector<NoiseRow> flicker_rows;
    for (double frequency : {setup.white, setup.offset, setup.low})
      for (int j = 0; j < setup.points; ++j) {
        const double density = frequency == setup.white ? w : w + k / frequency;
        flicker_rows.push_back({j, "diff", frequency, "pair", "m1", density});
        flicker_rows.push_back({j, "cm", frequency, "pair", "m1", 0.0});
        flicker_rows.push_back({j, "p", frequency, "pair", "m1", density});
      }
    const auto noise = phase_noise(series(0.2 / qmax, -1.0 / qmax), series(0.0, 0.0), {}, flicker_rows, setup);
    const double white_level = 0.54 * w / (qmax * qmax) / (2.0 * std::pow(2.0 * pi * 1e6, 2));
    CHECK_NEAR(dbc(noise.white), dbc(white_level), 0.01);
    CHECK_NEAR(noise.flicker / noise.white, 0.4 / 0.54, 1e-3);
    CHECK_NEAR(noise.corner(1e6), 1e6 * 0.4 / 0.54, 100.0);
    CHECK_NEAR(dbc(noise.total()), dbc(white_level * (1.0 + 0.4 / 0.54)), 0.2);

    // Without the low-frequency rows the excess is taken as flicker, which it is here.
    std::vector<NoiseRow> two_frequencies;
    for (const auto& row : flicker_rows)
      if (row.frequency != setup.low) two_frequencies.push_back(row);
    const auto short_table = phase_noise(series(0.2 / qmax, -1.0 / qmax), series(0.0, 0.0), {}, two_frequencies, setup);
    CHECK_NEAR(short_table.flicker / noise.flicker, 1.0, 1e-9);
    CHECK_NEAR(short_table.white / noise.white, 1.0, 1e-9);

    // A source that is all common mode reaches the phase through the cm ISF only.
    for (auto& row : flicker_rows) {
      const double density = row.frequency == setup.white ? w : w + k / row.frequency;
      row.density = row.port == "diff" ? 0.0 : density;
    }
    const auto common = phase_noise(series(0.0, -1.0 / qmax), series(0.2 / qmax, 0.0), {}, flicker_rows, setup);
    CHECK_NEAR(common.white / white_level, 0.04 / 0.54, 1e-3);
    CHECK_NEAR(common.flicker / white_level, 0.4 / 0.54, 1e-3);
  }

  // SOURCES IN BOTH ORDERS
  // Two resistors of 300 and 600 ohm: the first is 3 dB louder, whichever is listed first.
  for (int order = 0; order < 2; ++order) {
    std::vector<NoiseRow> pair;
    for (const auto& row : rows) {
      NoiseRow quiet = row;
      quiet.source = "quiet";
      quiet.device = "r2";
      quiet.density = row.density / 2.0;
      NoiseRow loud = row;
      loud.source = "loud";
      if (order) pair.push_back(quiet), pair.push_back(loud);
      else pair.push_back(loud), pair.push_back(quiet);
    }
    const auto noise = phase_noise(series(0.0, -1.0 / qmax), series(0.0, 0.0), {}, pair, setup);
    CHECK(noise.sources.size() == 2 && noise.sources[0].source == "loud");
    CHECK_NEAR(dbc(noise.sources[0].total()) - dbc(noise.sources[1].total()), 3.0103, 0.001);
    CHECK_NEAR(dbc(noise.total()), -112.1647 + 1.7609, 0.01);
  }

  // SLOW PORTS
  // f = f0 + 300 MHz/V x v1 - 50 MHz/V x v2, each port kicked once and decaying
  // over 20 ns, with a drift of 1 MHz/ns besides.
  {
    Waveform sweep;
    sweep.names = {"time", "vdiff", "v1", "v2", "v3"};
    sweep.columns.resize(5);
    const double step = 1.0 / f0 / 50.0;
    double phase = 0.0;
    for (double t = 0.0; t < 8e-9; t += step) {
      const double v1 = 0.5 + (t > 2e-9 ? 0.03 * std::exp(-(t - 2e-9) / 20e-9) : 0.0);
      const double v2 = 0.6 + (t > 4e-9 ? -0.05 * std::exp(-(t - 4e-9) / 20e-9) : 0.0);
      sweep.columns[0].push_back(t);
      sweep.columns[1].push_back(std::sin(phase));
      sweep.columns[2].push_back(v1 + 0.01 * std::sin(2.0 * pi * f0 * t));
      sweep.columns[3].push_back(v2);
      sweep.columns[4].push_back(0.3);
      phase += 2.0 * pi * (f0 + 300e6 * (v1 - 0.5) - 50e6 * (v2 - 0.6) + 1e15 * t) * step;
    }
    const auto slopes = pushing(sweep, "vdiff", {"v1", "v2"}, 0.5e-9);
    CHECK_NEAR(slopes.at("v1") * 1e-6, 300.0, 3.0);
    CHECK_NEAR(slopes.at("v2") * 1e-6, -50.0, 1.0);

    // 300 MHz/V with 10 nV/rtHz: L = (300e6 x 1e-8)^2 / (2 x 1e12) = 4.5e-12, -113.468 dBc/Hz
    auto port_rows = rows;
    for (double frequency : {setup.offset, setup.low})
      port_rows.push_back({0, "v1", frequency, "taps", "r9", 1e-16});
    const auto noise = phase_noise(series(0.0, -1.0 / qmax), series(0.0, 0.0), {{"v1", 300e6}}, port_rows, setup);
    CHECK(noise.sources.size() == 2 && noise.sources[1].source == "taps");
    CHECK_NEAR(dbc(noise.sources[1].total()), -113.4679, 0.01);
    CHECK_THROWS(phase_noise(series(0.0, -1.0 / qmax), series(0.0, 0.0), {}, port_rows, setup));
    CHECK_THROWS(pushing(sweep, "vdiff", {"v1", "v3"}, 0.5e-9));

    // SHARED TANK ROWS
    // The resistor from one table and the tap from another add as powers:
    // 6.0748e-12 + 4.5e-12 is -109.757 dBc/Hz. At 600 MHz/V the tap is 6 dB
    // louder and leads instead.
    std::vector<NoiseRow> tap_rows(port_rows.end() - 2, port_rows.end());
    std::vector<NoiseRow> other_band = rows;
    for (auto& row : other_band) row.density *= 4.0;
    other_band.insert(other_band.end(), tap_rows.begin(), tap_rows.end());
    const auto shared = shared_tank_rows(rows, tap_rows);
    CHECK(shared.size() == rows.size() + 2);
    CHECK(shared_tank_rows(rows, port_rows).size() == shared.size());
    const auto summed = phase_noise(series(0.0, -1.0 / qmax), series(0.0, 0.0), {{"v1", 300e6}}, shared, setup);
    CHECK(summed.sources.size() == 2 && summed.sources[0].source == "tank");
    CHECK_NEAR(dbc(summed.total()), -109.757, 0.01);
    const auto other_tank = phase_noise(series(0.0, -1.0 / qmax), series(0.0, 0.0), {{"v1", 300e6}},
                                        shared_tank_rows(rows, other_band), setup);
    CHECK_NEAR(dbc(other_tank.total()), -109.757, 0.01);
    const auto louder = phase_noise(series(0.0, -1.0 / qmax), series(0.0, 0.0), {{"v1", 600e6}}, shared, setup);
    CHECK(louder.sources.size() == 2 && louder.sources[0].source == "taps");
    CHECK_NEAR(dbc(louder.sources[0].total()), -113.4679 + 6.0206, 0.01);
    CHECK_NEAR(dbc(louder.total()), 10.0 * std::log10(6.0748e-12 + 4 * 4.5e-12), 0.01);
    CHECK_THROWS(shared_tank_rows(tap_rows, rows));
    CHECK_THROWS(shared_tank_rows(rows, {}));
    CHECK_THROWS(shared_tank_rows({}, tap_rows));
  }

  // MISSING OR GARBLED INPUTS
  auto missing = rows;
  missing.erase(missing.begin() + 7);
  CHECK_THROWS(phase_noise(series(0.0, -1.0 / qmax), series(0.0, 0.0), {}, missing, setup));
  auto stray = rows;
  stray.push_back({0, "diff", 2e6, "tank", "r1", 1e-20});
  CHECK_THROWS(phase_noise(series(0.0, -1.0 / qmax), series(0.0, 0.0), {}, stray, setup));
  auto twice = rows;
  twice.push_back(rows.front());
  CHECK_THROWS(phase_noise(series(0.0, -1.0 / qmax), series(0.0, 0.0), {}, twice, setup));
  CHECK_THROWS(phase_noise(series(0.0, -1.0 / qmax), series(0.0, 0.0), {}, {}, setup));
  CHECK_THROWS(dbc(0.0));

  // Kicks bunched in half of the cycle, or too close together
  std::vector<KickShift> bunched;
  for (int k = 0; k < 12; ++k) bunched.push_back({"diff", 0.25 * k, 0.01, 1e-15});
  CHECK_THROWS(fit_isf(bunched, "diff"));
  CHECK_THROWS(fit_isf(shifts, "tail"));
  auto crowded = run.kicks;
  crowded[5].time = crowded[4].time + 0.6 / f0;
  CHECK_THROWS(kick_shifts(run.time, run.signal, crowded));

  // Files
  const std::string kicks_path = case_path("isf_kicks_garbled.txt");
  CHECK_THROWS(read_kicks(kicks_path));
  CHECK_THROWS(read_kicks(case_path("isf_kicks_unordered.txt")));
  CHECK_THROWS(read_kicks(case_path("no_such_file.txt")));
  CHECK(read_kicks(case_path("isf_kicks.txt")).size() == 3);
  CHECK_THROWS(read_noise_table(case_path("isf_noise_garbled.txt")));
  CHECK_THROWS(read_noise_table(case_path("isf_noise_negative.txt")));
  CHECK(read_noise_table(case_path("isf_noise.txt")).size() == 2);

  return check::finish();
}

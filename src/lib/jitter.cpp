#include "jitter.hpp"

#include <cmath>

#include "input_error.hpp"

namespace {

constexpr double pi = 3.14159265358979323846;
constexpr double boltzmann = 1.380649e-23;
constexpr double kelvin_offset = 273.15;

void check_band(double f_low, double f_high) {
  if (!(f_low > 0.0) || !(f_high > f_low) || !std::isfinite(f_high))
    throw InputError("integration band must satisfy 0 < f_low < f_high");
}

}  // namespace

double integrate_spectrum(const Spectrum& psd, double f_low, double f_high, int points_per_decade) {
  check_band(f_low, f_high);
  if (points_per_decade < 1) throw InputError("need at least one point a decade");
  const int steps = std::max(1, static_cast<int>(std::ceil(std::log10(f_high / f_low) * points_per_decade)));
  const double ratio = std::pow(f_high / f_low, 1.0 / steps);
  double total = 0.0;
  double f = f_low;
  double last = psd(f);
  for (int i = 0; i < steps; ++i) {
    const double next_f = (i == steps - 1) ? f_high : f * ratio;
    const double next = psd(next_f);
    if (!std::isfinite(next) || next < 0.0) throw InputError("spectrum is negative or not finite");
    total += 0.5 * (last + next) * (next_f - f);
    f = next_f;
    last = next;
  }
  return total;
}

double phase_noise_jitter_s(const Spectrum& ssb_dbc_hz, double output_hz, double f_low, double f_high) {
  const double phase = integrate_spectrum([&](double f) { return 2.0 * std::pow(10.0, ssb_dbc_hz(f) / 10.0); },
                                          f_low, f_high);
  return std::sqrt(phase) / (2.0 * pi * output_hz);
}

double reference_side_jitter_s(const TransferFunction& open_loop, double edge_s2hz, double f_low, double f_high) {
  return std::sqrt(integrate_spectrum(
      [&](double f) {
        const std::complex<double> gain = open_loop(f);
        return std::norm(gain / (1.0 + gain)) * edge_s2hz;
      },
      f_low, f_high));
}

std::vector<SourceJitter> jitter_by_source(const LoopValues& loop, const NoiseLevels& noise, double f_low,
                                           double f_high) {
  if (!(noise.output_hz > 0.0)) throw InputError("output frequency must be positive");
  const auto open_loop = [&](double f) { return open_loop_gain(loop, f); };
  const double radians_to_seconds = 1.0 / (2.0 * pi * noise.output_hz);

  // vctrl to output phase in closed loop, rad/V
  const auto control_to_phase = [&](double f) {
    const std::complex<double> j(0.0, 1.0);
    return loop.kvco_hz_per_v / (j * f) / (1.0 + open_loop(f));
  };
  const auto phase_source = [&](const Spectrum& phase_psd) {
    return std::sqrt(integrate_spectrum(phase_psd, f_low, f_high)) * radians_to_seconds;
  };

  std::vector<SourceJitter> sources;

  // OSCILLATOR
  sources.push_back({"oscillator", phase_source([&](double f) {
                       const double white = 2.0 * std::pow(10.0, noise.osc_white_dbc / 10.0) * (1e6 / f) * (1e6 / f);
                       return white * (1.0 + noise.osc_flicker_hz / f) / std::norm(1.0 + open_loop(f));
                     })});

  // PUMP AND FILTER
  sources.push_back({"pump", phase_source([&](double f) {
                       const double current = noise.pump_a2hz * (1.0 + noise.pump_flicker_hz / f);
                       return std::norm(filter_impedance(loop, f) * control_to_phase(f)) * current;
                     })});
  const double resistor_v2hz = 4.0 * boltzmann * (noise.temperature_c + kelvin_offset) * loop.r1_ohm;
  sources.push_back({"filter_resistor", phase_source([&](double f) {
                       const std::complex<double> s(0.0, 2.0 * pi * f);
                       const std::complex<double> c2 = 1.0 / (s * loop.c2_f);
                       const std::complex<double> divider = c2 / (loop.r1_ohm + 1.0 / (s * loop.c1_f) + c2);
                       return std::norm(divider * control_to_phase(f)) * resistor_v2hz;
                     })});

  // REFERENCE SIDE
  sources.push_back({"divider", reference_side_jitter_s(open_loop, noise.divider_s2hz, f_low, f_high)});
  sources.push_back({"pfd", reference_side_jitter_s(open_loop, noise.pfd_s2hz, f_low, f_high)});
  sources.push_back({"refbuf", reference_side_jitter_s(open_loop, noise.refbuf_s2hz, f_low, f_high)});

  // BIAS AND OUTPUT BUFFER
  sources.push_back(
      {"bias", phase_source([&](double f) { return std::norm(control_to_phase(f)) * noise.bias_v2hz; })});
  sources.push_back({"outbuf", std::sqrt(noise.outbuf_s2hz * (f_high - f_low))});
  return sources;
}

double total_jitter_s(const std::vector<SourceJitter>& sources) {
  double sum = 0.0;
  for (const auto& source : sources) sum += source.rms_s * source.rms_s;
  return std::sqrt(sum);
}

WorstJitter worst_jitter(const std::vector<JitterCase>& cases, double f_low, double f_high) {
  if (cases.empty()) throw InputError("no lock point to estimate jitter at");
  WorstJitter worst{};
  for (std::size_t i = 0; i < cases.size(); ++i) {
    auto sources = jitter_by_source(cases[i].loop, cases[i].noise, f_low, f_high);
    const double total = total_jitter_s(sources);
    if (i == 0 || total > worst.total_s) worst = {i, sources, total};
  }
  return worst;
}

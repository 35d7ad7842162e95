#include <cmath>
#include <cstdio>
#include <exception>
#include <string>
#include <vector>

#include "input_error.hpp"
#include "jitter.hpp"
#include "params.hpp"
#include "parse.hpp"

namespace {

const char* const usage = "usage: plljitter PARAMS [--from HZ] [--to HZ]\n";

constexpr double window_low_hz = 6.24e9;
constexpr double window_high_hz = 6.56e9;
constexpr double divide_ratio = 32.0;

struct LockPoint {
  int band = -1;
  double vctrl = 0.0;
  double kvco = 0.0;
  double frequency = 0.0;
};

void print(const char* name, double value) { std::printf("%s = %.6g\n", name, value); }

LoopValues loop_at(const ModelParams& params, const LockPoint& point) {
  const PumpCurrents pump = params.pump(point.vctrl);
  return {0.5 * (pump.up + pump.down), params.scalar("r1_ohm"), params.scalar("c1_f"), params.scalar("c2_f"),
          point.kvco, divide_ratio};
}

NoiseLevels noise_at(const ModelParams& params, double output_hz) {
  NoiseLevels noise;
  noise.output_hz = output_hz;
  noise.temperature_c = params.scalar("temp_c");
  noise.osc_white_dbc = params.scalar("noise_osc_white_dbc");
  noise.osc_flicker_hz = params.scalar("noise_osc_flicker_hz");
  noise.pump_a2hz = params.scalar("noise_pump_a2hz");
  noise.pump_flicker_hz = params.scalar("noise_pump_flicker_hz");
  noise.divider_s2hz = params.scalar("noise_div_s2hz");
  noise.pfd_s2hz = params.scalar("noise_pfd_s2hz");
  noise.refbuf_s2hz = params.scalar("noise_refbuf_s2hz");
  noise.bias_v2hz = params.scalar("noise_bias_v2hz");
  noise.outbuf_s2hz = params.scalar("noise_outbuf_s2hz");
  const double levels[] = {noise.osc_flicker_hz, noise.pump_a2hz,   noise.pump_flicker_hz, noise.divider_s2hz,
                           noise.pfd_s2hz,       noise.refbuf_s2hz, noise.bias_v2hz,       noise.outbuf_s2hz};
  for (double level : levels)
    if (level < 0.0) throw InputError("a noise level in " + params.name() + " is negative");
  return noise;
}

int run(int argc, char** argv) {
  // COMMAND LINE
  std::string path;
  double f_low = 10e3;
  double f_high = 100e6;
  for (int i = 1; i < argc; ++i) {
    const std::string word = argv[i];
    if (word == "--from" || word == "--to") {
      if (i + 1 >= argc) throw InputError(word + " needs a value");
      (word == "--from" ? f_low : f_high) = parse_number(argv[++i], word);
    } else if (word.rfind("--", 0) == 0 || !path.empty()) {
      throw InputError("unexpected argument " + word);
    } else {
      path = word;
    }
  }
  if (path.empty()) throw InputError("no parameter file given");
  const auto params = ModelParams::read(path, ModelParams::Bands::short_ends);
  params.check_reach(window_low_hz, window_high_hz);

  // LOCK POINTS
  // The highest and the lowest local gain over every band and every vctrl
  // where the band lies inside the output range.
  const double low = params.scalar("vctrl_low");
  const double high = params.scalar("vctrl_high");
  if (!(high > low)) throw InputError("vctrl_high must lie above vctrl_low");
  const int steps = static_cast<int>(std::lround((high - low) / 1e-3));
  LockPoint steepest, flattest;
  for (int band = 0; band < ModelParams::band_count; ++band) {
    for (int i = 0; i <= steps; ++i) {
      const double vctrl = low + (high - low) * i / steps;
      const double f = params.frequency(band, vctrl);
      if (f < window_low_hz || f > window_high_hz) continue;
      const LockPoint point{band, vctrl, params.gain(band, vctrl), f};
      if (steepest.band < 0 || point.kvco > steepest.kvco) steepest = point;
      if (flattest.band < 0 || point.kvco < flattest.kvco) flattest = point;
    }
  }
  if (steepest.band < 0) throw InputError("no band reaches the output range inside the control range");
  if (!(flattest.kvco > 0.0)) throw InputError("the oscillator gain is not positive at every lock point");

  // ESTIMATE
  const LockPoint points[] = {steepest, flattest};
  std::vector<JitterCase> cases;
  for (const auto& point : points) cases.push_back({loop_at(params, point), noise_at(params, point.frequency)});
  const auto worst = worst_jitter(cases, f_low, f_high);
  const LockPoint& at = points[worst.index];

  std::printf("# jitter estimate from simulated device noise, %g Hz to %g Hz\n", f_low, f_high);
  print("jitter_ps", worst.total_s * 1e12);
  print("jitter_band", at.band);
  print("jitter_vctrl", at.vctrl);
  print("jitter_kvco_mhz_v", at.kvco * 1e-6);
  print("jitter_high_gain_ps", total_jitter_s(jitter_by_source(cases[0].loop, cases[0].noise, f_low, f_high)) * 1e12);
  print("jitter_low_gain_ps", total_jitter_s(jitter_by_source(cases[1].loop, cases[1].noise, f_low, f_high)) * 1e12);
  for (const auto& source : worst.sources) {
    const std::string name = "jitter_" + source.name + "_fs";
    print(name.c_str(), source.rms_s * 1e15);
  }
  return 0;
}

}  // namespace

int main(int argc, char** argv) {
  try {
    return run(argc, argv);
  } catch (const InputError& error) {
    std::fprintf(stderr, "plljitter: %s\n%s", error.what(), usage);
    return 2;
  } catch (const std::exception& error) {
    std::fprintf(stderr, "plljitter: %s\n", error.what());
    return 3;
  }
}

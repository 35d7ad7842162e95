#pragma once

#include <map>
#include <string>
#include <vector>

#include "wrdata.hpp"

// Phase angles are radians from the rising zero crossing of the differential
// tank voltage. A kick's phase shift is positive when the crossings come earlier.

struct Kick {
  std::string port;   // "diff" (+q into tankp, -q out of tankn) or "cm" (+q into each)
  double time;        // s, centre of the pulse
  double charge;      // C
};

struct KickShift {
  std::string port;
  double phase;       // rad, 0 to 2 pi
  double shift;       // rad
  double charge;      // C

  double sensitivity() const { return shift / charge; }   // rad/C
};

// Impulse sensitivity in rad/C as a Fourier series, g(x) = a0 + sum a_h cos hx + b_h sin hx.
// Times q_max it is the usual normalised ISF.
struct Isf {
  std::vector<double> cosine;   // cosine[0] is the mean
  std::vector<double> sine;     // sine[0] unused

  double at(double phase) const;
  double mean() const { return cosine.empty() ? 0.0 : cosine[0]; }
  double rms() const;
};

std::vector<Kick> read_kicks(const std::string& path);

std::vector<KickShift> kick_shifts(const std::vector<double>& time, const std::vector<double>& signal,
                                   const std::vector<Kick>& kicks);

// Least-squares fit of the kicks of one port, with at most the given number of harmonics.
Isf fit_isf(const std::vector<KickShift>& shifts, const std::string& port, int harmonics = 5);

// Frequency sensitivity of slow ports in Hz/V. Each cycle's frequency is fitted
// against the cycle-averaged port voltages plus a linear drift in time.
std::map<std::string, double> pushing(const Waveform& waveform, const std::string& signal,
                                      const std::vector<std::string>& ports, double from);

// One line of the noise table: a source's density at one port, bias point and frequency.
// Tank ports carry A^2/Hz at the frozen bias point: "diff" is (ip - in)/2, "cm" is
// (ip + in)/2 and "p" is ip, the noise current that the forced tank nodes absorb.
// Any other port is a slow port and carries V^2/Hz at its node.
struct NoiseRow {
  int point;
  std::string port;
  double frequency;   // Hz
  std::string source;
  std::string device;
  double density;
};

std::vector<NoiseRow> read_noise_table(const std::string& path);

bool is_tank_port(const std::string& port);

// The tank-port rows of one table with the slow-port rows of another, for a
// band whose tank sources are taken from another band's run.
std::vector<NoiseRow> shared_tank_rows(const std::vector<NoiseRow>& tank, const std::vector<NoiseRow>& own);

struct NoiseSetup {
  int points = 16;        // bias points, at phase 2 pi j / points
  double offset = 1e6;    // Hz
  double low = 1e5;       // Hz, second low frequency, for the flicker slope
  double white = 0.0;     // Hz, where the tank ports' wideband density is read
};

// Single-sideband phase noise at the offset, as a ratio per Hz (not in dB).
struct SourceNoise {
  std::string source;
  double white;     // the part falling as 1/f^2
  double flicker;   // the part falling as 1/f^3

  double total() const { return white + flicker; }
};

struct PhaseNoise {
  std::vector<SourceNoise> sources;   // largest first
  double white;
  double flicker;

  double total() const { return white + flicker; }
  double corner(double offset) const { return white > 0.0 ? offset * flicker / white : 0.0; }
};

// Hajimiri and Lee, A General Theory of Phase Noise in Electrical Oscillators:
// the 1/f^2 region through the rms of Gamma_eff = Gamma alpha over the cycle,
// and the 1/f^3 region through its mean.
PhaseNoise phase_noise(const Isf& differential, const Isf& common, const std::map<std::string, double>& slopes,
                       const std::vector<NoiseRow>& rows, const NoiseSetup& setup);

double dbc(double linear);

#pragma once

#include <string>
#include <vector>

struct BandRange {
  int code;
  double low;   // Hz, lower end over the control range
  double high;  // Hz

  double centre() const { return 0.5 * (low + high); }
};

struct BandOverlap {
  double f_low;       // lowest frequency any band reaches, Hz
  double f_high;      // highest, Hz
  double percent;     // smallest overlap of adjacent codes, % of their centre spacing
  int lower_code;     // the pair with that overlap; the higher code should be the lower band
  int upper_code;
};

// One line per band: "code f_a f_b", ends in either order, '#' starts a comment.
// The codes must run without a gap; a higher code is expected to lie lower.
std::vector<BandRange> read_band_table(const std::string& path);

BandOverlap band_overlap(std::vector<BandRange> bands);

#pragma once

#include <limits>
#include <vector>

enum class Edge { rising, falling };

// Times where value passes level in the given direction, linearly
// interpolated between samples, kept when inside [from, to].
std::vector<double> crossings(const std::vector<double>& time, const std::vector<double>& value,
                              double level, Edge edge,
                              double from = -std::numeric_limits<double>::infinity(),
                              double to = std::numeric_limits<double>::infinity());

// The same, interpolated by the cubic through the two samples on each side of
// the crossing where those four samples run the edge's way, and linearly
// elsewhere. A steep edge sampled a few times across its swing is then timed
// to well under a sample's spacing.
std::vector<double> smooth_crossings(const std::vector<double>& time, const std::vector<double>& value,
                                     double level, Edge edge,
                                     double from = -std::numeric_limits<double>::infinity(),
                                     double to = std::numeric_limits<double>::infinity());

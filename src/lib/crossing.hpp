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

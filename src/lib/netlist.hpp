#pragma once

#include <istream>
#include <map>
#include <string>
#include <utility>
#include <vector>

struct Capacitor {
  std::string first;
  std::string second;
  double farads;
};

// One subcircuit as an extractor writes it: devices as lines, wiring
// capacitors apart.
struct Subcircuit {
  std::vector<std::string> comments;
  std::string name;
  std::vector<std::string> ports;
  std::vector<std::string> devices;
  std::vector<std::string> float_resistors;
  std::vector<Capacitor> capacitors;
};

struct Reduction {
  int floating_nets = 0;
  int capacitors_before = 0;
  int capacitors_after = 0;
  int transistors_before = 0;
  int transistors_after = 0;
  int devices_before = 0;
  int devices_after = 0;
  double farads_before = 0.0;
  double farads_after = 0.0;
};

Subcircuit read_subcircuit(std::istream& in);
std::string write_subcircuit(const Subcircuit& circuit);

// Nets that touch only capacitors (and a resistor to ground that keeps them
// from floating) are removed by the star-mesh transform, which keeps every
// capacitance between the remaining nets exact. Parallel capacitors come out
// as one.
int eliminate_floating_nets(Subcircuit& circuit);
// Identical lines of a kit transistor, rppd or cap_cmim (same nets, model and
// sizes) become one with m, which ngspice scales exactly.
void merge_parallel_devices(Subcircuit& circuit);

Reduction reduce(Subcircuit& circuit);

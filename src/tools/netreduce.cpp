#include <cstdio>
#include <exception>
#include <fstream>

#include "input_error.hpp"
#include "netlist.hpp"

int main(int argc, char** argv) {
  if (argc != 3) {
    std::fprintf(stderr, "usage: netreduce EXTRACTED.spice OUT.spice\n");
    return 2;
  }
  try {
    std::ifstream in(argv[1]);
    if (!in) throw InputError(std::string("cannot read ") + argv[1]);
    Subcircuit circuit = read_subcircuit(in);
    const Reduction result = reduce(circuit);

    std::ofstream out(argv[2]);
    if (!out) throw InputError(std::string("cannot write ") + argv[2]);
    out << "* Written by netreduce from " << argv[1] << "\n" << write_subcircuit(circuit);
    if (!out.flush()) throw InputError(std::string("cannot write ") + argv[2]);

    std::printf("floating_nets = %d\n", result.floating_nets);
    std::printf("capacitors = %d of %d\n", result.capacitors_after, result.capacitors_before);
    std::printf("wiring_ff = %.6g of %.6g\n", result.farads_after * 1e15, result.farads_before * 1e15);
    std::printf("transistor_lines = %d of %d\n", result.transistors_after, result.transistors_before);
    std::printf("device_lines = %d of %d\n", result.devices_after, result.devices_before);
    return 0;
  } catch (const InputError& error) {
    std::fprintf(stderr, "netreduce: %s\n", error.what());
    return 2;
  } catch (const std::exception& error) {
    std::fprintf(stderr, "netreduce: %s\n", error.what());
    return 1;
  }
}

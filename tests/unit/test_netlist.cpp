#include <fstream>
#include <sstream>
#include <string>

#include "check.hpp"
#include "input_error.hpp"
#include "netlist.hpp"
#include "tool_run.hpp"

namespace {

Subcircuit load(const std::string& name) {
  std::ifstream in(case_path(name));
  return read_subcircuit(in);
}

double between(const Subcircuit& circuit, const std::string& a, const std::string& b) {
  double farads = 0.0;
  for (const auto& capacitor : circuit.capacitors)
    if ((capacitor.first == a && capacitor.second == b) || (capacitor.first == b && capacitor.second == a))
      farads += capacitor.farads;
  return farads;
}

bool throws(const std::string& name) {
  try {
    load(name);
  } catch (const InputError&) {
    return true;
  }
  return false;
}

}  // namespace

int main() {
  // STAR
  // f carries 2, 2 and 4 fF to a, b and c: the mesh adds 2*2/8 fF from a to b
  // and 2*4/8 fF from a and from b to c.
  auto star = load("netlist_star.spice");
  const auto result = reduce(star);
  CHECK(result.floating_nets == 1);
  CHECK_NEAR(between(star, "a", "b"), 2.0e-15, 1e-21);
  CHECK_NEAR(between(star, "a", "c"), 1.0e-15, 1e-21);
  CHECK_NEAR(between(star, "b", "c"), 1.0e-15, 1e-21);
  CHECK(star.capacitors.size() == 3);
  CHECK(star.float_resistors.empty());
  CHECK_NEAR(result.farads_before, 9.5e-15, 1e-21);
  CHECK_NEAR(result.farads_after, 4.0e-15, 1e-21);

  // CHAIN
  // Three 1 fF capacitors in series from a to b; the port p keeps its own.
  auto chain = load("netlist_chain.spice");
  CHECK(reduce(chain).floating_nets == 2);
  CHECK_NEAR(between(chain, "a", "b"), 1e-15 / 3, 1e-21);
  CHECK_NEAR(between(chain, "p", "vss"), 3e-15, 1e-21);
  CHECK_NEAR(between(chain, "a", "a"), 0.0, 0.0);
  CHECK(chain.capacitors.size() == 2);

  // TRANSISTORS
  auto merge = load("netlist_merge.spice");
  const auto merged = reduce(merge);
  CHECK(merged.transistors_before == 6);
  CHECK(merged.transistors_after == 3);
  const std::string text = write_subcircuit(merge);
  CHECK(text.find("w=10u l=0.13u m=3") != std::string::npos);
  CHECK(text.find("w=5u l=0.13u m=1") != std::string::npos);
  CHECK(text.find("sg13_lv_pmos w=1u l=0.13u m=4") != std::string::npos);
  CHECK(merged.devices_before == 12);
  CHECK(merged.devices_after == 7);
  CHECK(text.find("a b vss rppd l=24u w=0.5u b=3 m=2") != std::string::npos);
  CHECK(text.find("a b vss rppd l=12u w=0.5u b=3 m=1") != std::string::npos);
  CHECK(text.find("a vss cap_cmim l=3.5u w=3.5u m=2") != std::string::npos);
  CHECK(text.find("X9 b q sg13g2_inv_1") != std::string::npos);

  // GARBLED INPUT
  CHECK(throws("netlist_garbled.spice"));
  CHECK(throws("netlist_bad_value.spice"));
  CHECK(throws("netlist_no_ends.spice"));

  // TOOL
  const std::string out = std::string(TOOLS_DIR) + "/../netreduce_test.spice";
  const auto run = run_tool("netreduce", "'" + case_path("netlist_star.spice") + "' '" + out + "'");
  CHECK(run.status == 0);
  CHECK_NEAR(figure(run, "floating_nets"), 1, 0);
  std::ifstream written(out);
  auto again = read_subcircuit(written);
  CHECK_NEAR(between(again, "a", "b"), 2.0e-15, 1e-21);
  CHECK(run_tool("netreduce", "'" + case_path("netlist_garbled.spice") + "' '" + out + "'").status == 2);
  CHECK(run_tool("netreduce", "'" + case_path("netlist_missing.spice") + "' '" + out + "'").status == 2);
  CHECK(run_tool("netreduce", "").status == 2);

  return check::finish();
}

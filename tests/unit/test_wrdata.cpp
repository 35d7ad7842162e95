#include "check.hpp"
#include "wrdata.hpp"

int main() {
  // NGSPICE OUTPUT
  const auto clocks = read_wrdata(case_path("clocks.txt"));
  CHECK(clocks.names.size() == 5);
  CHECK(clocks.names[1] == "v(p)");
  CHECK(clocks.names[4] == "v(fb)");
  CHECK(clocks.time().size() == 740);
  CHECK_NEAR(clocks.time().back(), 12e-9, 1e-15);

  const auto& p = clocks.column("v(p)");
  const auto& n = clocks.column("v(n)");
  const auto difference = clocks.signal("v(p)-v(n)");
  CHECK_NEAR(difference[100], p[100] - n[100], 1e-12);
  CHECK(difference[100] != 0.0);
  CHECK_NEAR(clocks.signal("v(n)-v(p)")[100], -difference[100], 1e-12);

  // DASH INSIDE A NAME
  const auto dashed = read_wrdata(case_path("dash_name.txt"));
  CHECK_NEAR(dashed.signal("v(net-1)")[1], 3.0, 1e-12);
  CHECK_NEAR(dashed.signal("v(net-1)-v(b)")[1], 2.25, 1e-12);

  // BAD NAMES
  CHECK_THROWS(clocks.signal("v(x)"));
  CHECK_THROWS(clocks.signal("v(p)-v(x)"));
  CHECK_THROWS(clocks.signal("v(p)-v(n)-v(ref)"));
  CHECK_THROWS(clocks.signal("p"));

  // BAD FILES
  CHECK_THROWS(read_wrdata(case_path("missing.txt")));
  CHECK_THROWS(read_wrdata(case_path("garbled_row.txt")));
  CHECK_THROWS(read_wrdata(case_path("nan_value.txt")));
  CHECK_THROWS(read_wrdata(case_path("time_backwards.txt")));
  CHECK_THROWS(read_wrdata(case_path("no_header.txt")));
  CHECK_THROWS(read_wrdata(case_path("short_row.txt")));

  return check::finish();
}

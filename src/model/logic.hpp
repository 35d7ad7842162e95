#pragma once

#include <cstdint>
#include <memory>

#include "loop.hpp"

// The Verilated rtl/gamlock_logic.sv
class Logic {
 public:
  Logic();
  ~Logic();
  Logic(const Logic&) = delete;
  Logic& operator=(const Logic&) = delete;

  void set_reset(bool asserted);
  void set_clock(bool level);
  void set_div64(bool level);
  void set_write(bool enable, int address, int data);
  int read(int address);  // the read port is combinational

  void update_controls(Controls& controls) const;
  bool lock() const;
  bool cal_fail() const;

 private:
  struct Model;
  std::unique_ptr<Model> model_;
};

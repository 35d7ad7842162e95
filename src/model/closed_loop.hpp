#pragma once

#include <deque>
#include <vector>

#include "logic.hpp"
#include "loop.hpp"
#include "params.hpp"

struct LogicTrace {
  double time;
  Controls controls;
  bool lock;
  bool cal_fail;
  int state;  // STATUS bits 7:4
};

// The loop model with the Verilated logic on its clk_logic and div64
class ClosedLoop {
 public:
  static constexpr double reset_s = 20e-9;  // rst_n held low from the first reference edge

  // Every divider release of the run takes the release error at 'release'
  ClosedLoop(const ModelParams& params, double reference_hz, ReleaseEnd release);

  // Performed at the first clk_logic rising edge at or after 'at'
  void write(double at, int address, int data);
  int read(int address) { return logic_.read(address); }

  void run(double until);

  Loop& loop() { return loop_; }
  const Loop& loop() const { return loop_; }
  double enable_time() const { return reset_s; }
  const std::vector<LogicTrace>& trace() const { return trace_; }
  bool lock() const { return logic_.lock(); }
  bool cal_fail() const { return logic_.cal_fail(); }
  int state() { return (logic_.read(3) >> 4) & 15; }

 private:
  struct RegisterWrite {
    double at;
    int address;
    int data;
  };

  void clock_edge();
  void sync();

  Loop loop_;
  Logic logic_;
  bool reset_ = true;
  std::deque<RegisterWrite> writes_;
  std::vector<LogicTrace> trace_;
};

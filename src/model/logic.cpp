#include "logic.hpp"

#include "Vgamlock_logic.h"
#include "verilated.h"

struct Logic::Model {
  VerilatedContext context;
  Vgamlock_logic top{&context};
};

Logic::Logic() : model_(std::make_unique<Model>()) {
  // Verilator starts every flop at zero, the synchronised reset too, so that
  // reset would never fall. Two clock edges raise it first, and rst_n then
  // falls, so that the asynchronous reset reaches every flop before the first
  // trace entry.
  auto& top = model_->top;
  top.rst_n = 1;
  for (int edge = 0; edge < 4; ++edge) {
    top.clk_logic = edge % 2;
    top.eval();
  }
  top.rst_n = 0;
  top.clk_logic = 0;
  top.div64 = 0;
  top.reg_we = 0;
  top.reg_addr = 0;
  top.reg_wdata = 0;
  top.eval();
}

Logic::~Logic() { model_->top.final(); }

void Logic::set_reset(bool asserted) {
  model_->top.rst_n = asserted ? 0 : 1;
  model_->top.eval();
}

void Logic::set_clock(bool level) {
  model_->top.clk_logic = level;
  model_->top.eval();
}

void Logic::set_div64(bool level) {
  model_->top.div64 = level;
  model_->top.eval();
}

void Logic::set_write(bool enable, int address, int data) {
  model_->top.reg_we = enable;
  model_->top.reg_addr = address & 7;
  model_->top.reg_wdata = data & 0xff;
  model_->top.eval();
}

int Logic::read(int address) {
  model_->top.reg_addr = address & 7;
  model_->top.eval();
  return model_->top.reg_rdata;
}

void Logic::update_controls(Controls& controls) const {
  const auto& top = model_->top;
  controls.band = top.band;
  controls.icp_trim = top.icp_trim;
  controls.pump_en = top.pump_en;
  controls.pfd_rst = top.pfd_rst;
  controls.preset = top.preset;
  controls.vco_en = top.vco_en;
  controls.tail_bypass = top.tail_bypass;
  controls.div_release = top.div_release;
}

bool Logic::lock() const { return model_->top.lock; }

bool Logic::cal_fail() const { return model_->top.cal_fail; }

#include "logic.hpp"

#include "Vgamlock_logic.h"
#include "verilated.h"

struct Logic::Model {
  VerilatedContext context;
  Vgamlock_logic top{&context};
};

Logic::Logic() : model_(std::make_unique<Model>()) {
  auto& top = model_->top;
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
  controls.div_release = top.div_release;
}

bool Logic::lock() const { return model_->top.lock; }

bool Logic::cal_fail() const { return model_->top.cal_fail; }

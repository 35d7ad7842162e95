#pragma once

#include "params.hpp"

// Times from enable (reset release), s; NaN where the event never came
struct ColdLock {
  double cold_lock = 0.0;  // phase error enters and stays within 10 ps of its final mean
  double lock_flag = 0.0;  // the lock output rises for the last time
  double startup = 0.0;    // first div_release
  double search = 0.0;     // from there to the last pump_en
  double settle = 0.0;     // from the last pump_en to cold_lock
  int band = -1;
  bool cal_fail = false;
  double final_error = 0.0;  // mean over the last 20 reference cycles, s
  double release_error = 0.0;  // s
};

ColdLock run_cold_lock(const ModelParams& params, double reference_hz, double stop_s, ReleaseEnd end);

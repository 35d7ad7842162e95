// Control logic of the gamlock PLL on clk_logic.
module gamlock_logic (
  input  logic       clk_logic,
  input  logic       rst_n,
  input  logic       div64,
  input  logic [2:0] reg_addr,
  input  logic [7:0] reg_wdata,
  input  logic       reg_we,
  output logic [7:0] reg_rdata,
  output logic [3:0] band,
  output logic [2:0] icp_trim,
  output logic       pump_en,
  output logic       pfd_rst,
  output logic       preset,
  output logic       vco_en,
  output logic       tail_bypass,
  output logic       div_release,
  output logic       lock,
  output logic       cal_fail
);

  logic              reset_n;
  logic [8:0]        gray;
  logic [8:0]        count;

  logic              window_start;
  logic [1:0]        window_length;
  logic              window_done;
  logic              reached;
  logic signed [7:0] window_error;
  logic signed [7:0] last_error;

  logic              search_run;
  logic              search_done;
  logic              search_start;
  logic [1:0]        search_length;
  logic              detect;
  logic              lock_start;
  logic              loss;
  logic              timeout;
  logic              held;

  logic              enable;
  logic              standby;
  logic              manual;
  logic              restart;
  logic [3:0]        manual_band;
  logic [3:0]        state_code;

  reset_sync u_reset (
    .clk         (clk_logic),
    .rst_n_async (rst_n),
    .rst_n       (reset_n)
  );

  // FREQUENCY COUNT
  gray_counter u_gray (
    .div64 (div64),
    .rst_n (reset_n),
    .gray  (gray)
  );

  count_sync u_sync (
    .clk   (clk_logic),
    .rst_n (reset_n),
    .gray  (gray),
    .count (count)
  );

  // The search and the lock detector never count at the same time.
  assign window_start  = search_start || lock_start;
  assign window_length = search_start ? search_length : 2'd0;

  count_window u_window (
    .clk        (clk_logic),
    .rst_n      (reset_n),
    .count      (count),
    .start      (window_start),
    .length     (window_length),
    .done       (window_done),
    .reached    (reached),
    .error      (window_error),
    .last_error (last_error)
  );

  // CALIBRATION AND LOCK
  band_search u_search (
    .clk           (clk_logic),
    .rst_n         (reset_n),
    .run           (search_run),
    .manual        (manual),
    .manual_band   (manual_band),
    .window_done   (window_done),
    .reached       (reached),
    .window_error  (window_error),
    .last_error    (last_error),
    .window_start  (search_start),
    .window_length (search_length),
    .band          (band),
    .done          (search_done)
  );

  lock_detector u_lock (
    .clk          (clk_logic),
    .rst_n        (reset_n),
    .detect       (detect),
    .window_done  (window_done),
    .window_error (window_error),
    .window_start (lock_start),
    .lock         (lock),
    .loss         (loss),
    .timeout      (timeout),
    .held         (held)
  );

  sequencer u_sequencer (
    .clk         (clk_logic),
    .rst_n       (reset_n),
    .enable      (enable),
    .standby     (standby),
    .manual      (manual),
    .restart     (restart),
    .band        (band),
    .search_done (search_done),
    .lock        (lock),
    .loss        (loss),
    .timeout     (timeout),
    .held        (held),
    .state_code  (state_code),
    .search_run  (search_run),
    .detect      (detect),
    .vco_en      (vco_en),
    .tail_bypass (tail_bypass),
    .preset      (preset),
    .pump_en     (pump_en),
    .pfd_rst     (pfd_rst),
    .div_release (div_release),
    .cal_fail    (cal_fail)
  );

  // REGISTERS
  register_block u_registers (
    .clk         (clk_logic),
    .rst_n       (reset_n),
    .reg_addr    (reg_addr),
    .reg_wdata   (reg_wdata),
    .reg_we      (reg_we),
    .reg_rdata   (reg_rdata),
    .band        (band),
    .lock        (lock),
    .loss        (loss),
    .cal_fail    (cal_fail),
    .state_code  (state_code),
    .count_error (last_error),
    .enable      (enable),
    .standby     (standby),
    .manual      (manual),
    .restart     (restart),
    .manual_band (manual_band),
    .icp_trim    (icp_trim)
  );

endmodule

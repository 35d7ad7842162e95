`timescale 1ps / 1fs

module logic_tb;

  // STATE CODES
  localparam int OFF = 0, STARTUP = 1, SEARCH = 2, HOLD = 3, ARM = 4, ACQUIRE = 5,
                 LOCKED = 6, PRESET = 7, STANDBY = 8, RESTART = 9, FAIL = 10;

  // DUT
  logic       clk_logic = 1'b0;
  logic       rst_n = 1'b0;
  logic       div64 = 1'b0;
  logic [2:0] reg_addr = 3'd0;
  logic [7:0] reg_wdata = 8'd0;
  logic       reg_we = 1'b0;
  logic [7:0] reg_rdata;
  logic [3:0] band;
  logic [2:0] icp_trim;
  logic       pump_en, pfd_rst, preset, vco_en, tail_bypass, div_release, lock, cal_fail;

  gamlock_logic dut (.*);

  // REFERENCE
  real ref_hz = 200e6;

  always #(1e12 / ref_hz) clk_logic = ~clk_logic;   // the reference halved

  // OSCILLATOR AND LOOP
  // The bank follows 1/sqrt(C), so steps shrink towards band 15. The pump is
  // modelled as a frequency-locked loop with a 200 ns time constant.
  real top_hz = 6.90e9;        // band 0 at vmid
  real bottom_hz = 5.95e9;     // band 15 at vmid
  real kvco = 335e6;
  real vctrl = 0.6;
  real out_hz = 6.4e9;
  logic pump_stuck = 1'b0;     // pump drives vctrl to its low end

  localparam real VMID = 0.6, VLOW = 0.3, VHIGH = 0.9;

  function automatic real band_hz(input int code);
    real alpha;
    alpha = ((top_hz / bottom_hz) ** 2 - 1.0) / 15.0;
    return top_hz / $sqrt(1.0 + alpha * code);
  endfunction

  initial forever begin
    #1000;
    if (preset)
      vctrl = vctrl + (VMID - vctrl) * 0.1;
    else if (pump_en && pump_stuck)
      vctrl = vctrl - 0.01;
    else if (pump_en)
      vctrl = vctrl + (32.0 * ref_hz - out_hz) / kvco * 1e-9 / 200e-9;
    if (vctrl < VLOW) vctrl = VLOW;
    if (vctrl > VHIGH) vctrl = VHIGH;
    out_hz = band_hz(band) + kvco * (vctrl - VMID);
  end

  // DIVIDER
  wire running = vco_en && div_release;

  initial forever begin
    if (!running) begin
      div64 = 1'b0;
      @(posedge running);
      #600;   // release latency
    end else begin
      #(32e12 / out_hz);
      div64 = running ? ~div64 : 1'b0;
    end
  end

  // MONITORS
  int failures = 0;
  int searches = 0;
  int retries = 0;
  int state_now, state_before;
  int standby_cycles = 0;
  int search_cycles = 0;
  int last_search = 0;
  logic pump_before = 1'b0, pfd_rst_before = 1'b1, release_before = 1'b0;

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      failures++;
      $display("FAIL %0.1f us: %s", $realtime / 1e6, what);
    end
  endtask

  always @(posedge clk_logic) begin
    state_before = state_now;
    state_now = dut.state_code;
    if (state_now == SEARCH && state_before != SEARCH) searches++;
    if (state_now == HOLD && state_before == PRESET) retries++;
    standby_cycles = state_now == STANDBY ? standby_cycles + 1 : 0;
    if (state_now == SEARCH) search_cycles++;
    else if (state_before == SEARCH) begin
      last_search = search_cycles;
      search_cycles = 0;
    end
    if (rst_n) begin
      check(tail_bypass == (state_now == OFF || state_now == STARTUP || state_now == STANDBY
                            || state_now == RESTART),
            $sformatf("tail_bypass %0b in state %0d", tail_bypass, state_now));
      check(pfd_rst == !pump_en, "detector reset and pump enable apart");
      if (pump_en && !pump_before)
        check(pfd_rst_before && !pfd_rst && !release_before && div_release,
              "detector, dividers and pump not released on one edge");
      check(!(pump_en && (pfd_rst || !div_release)), "pump enabled with the detector or dividers held");
      check(!(pump_en && preset), "pump enabled under preset");
      check(!(cal_fail && pump_en), "pump enabled with cal_fail");
      if (standby_cycles > 1)
        check(!vco_en && !pump_en && pfd_rst && !div_release && !lock,
              "standby outputs");
    end
    pump_before = pump_en;
    pfd_rst_before = pfd_rst;
    release_before = div_release;
  end

  // BUS
  task automatic write_reg(input logic [2:0] address, input logic [7:0] data);
    @(negedge clk_logic);
    reg_addr = address;
    reg_wdata = data;
    reg_we = 1'b1;
    @(negedge clk_logic);
    reg_we = 1'b0;
  endtask

  task automatic read_reg(input logic [2:0] address, output logic [7:0] data);
    @(negedge clk_logic);
    reg_addr = address;
    #1;
    data = reg_rdata;
  endtask

  // SEQUENCE HELPERS
  task automatic cycles(input int count);
    repeat (count) @(posedge clk_logic);
  endtask

  task automatic start(input real reference, input real band0, input real band15);
    rst_n = 1'b0;
    ref_hz = reference;
    top_hz = band0;
    bottom_hz = band15;
    vctrl = VMID;
    pump_stuck = 1'b0;
    cycles(4);
    searches = 0;
    retries = 0;
    @(negedge clk_logic);
    rst_n = 1'b1;
  endtask

  // Waits for lock or cal_fail, bounded by a count of cycles.
  task automatic settle(input int limit, output int spent);
    spent = 0;
    while (!lock && !cal_fail && spent < limit) begin
      @(posedge clk_logic);
      spent++;
    end
  endtask

  function automatic int nearest_band(input real target);
    int best;
    best = 0;
    for (int code = 1; code < 16; code++)
      if ($abs(band_hz(code) - target) < $abs(band_hz(best) - target)) best = code;
    return best;
  endfunction

  // Half a step plus one 256-cycle count, the bound the search guarantees.
  function automatic bit band_close(input int code, input real target);
    real step;
    step = code == 0 ? band_hz(0) - band_hz(1) : band_hz(code - 1) - band_hz(code);
    return $abs(band_hz(code) - target) <= step / 2.0 + target / 256.0;
  endfunction

  // TESTS
  logic [7:0] data;
  int spent;
  int held_band;
  real target;
  real pump_on;

  initial begin
    // registers after reset
    start(200e6, 6.90e9, 5.95e9);
    cycles(3);
    read_reg(3'd0, data);  check(data == 8'h01, "CTRL reset value");
    read_reg(3'd1, data);  check(data == 8'h08, "BAND reset value");
    read_reg(3'd2, data);  check(data == 8'h03, "PUMP reset value");
    check(icp_trim == 3'd3, "icp_trim reset value");
    write_reg(3'd2, 8'h06);
    read_reg(3'd2, data);  check(data == 8'h06 && icp_trim == 3'd6, "PUMP write");
    read_reg(3'd5, data);  check(data == 8'h00, "unused address reads zero");

    // cold start at 200 MHz
    start(200e6, 6.90e9, 5.95e9);
    cycles(3);
    #1;
    check(vco_en && preset && !pump_en && pfd_rst && !div_release, "start-up outputs");
    spent = 0;
    while (!div_release && spent < 200) begin @(posedge clk_logic); spent++; end
    check(spent >= 97 && spent <= 101, $sformatf("div_release after %0d cycles", spent));
    settle(2500, spent);
    target = 32.0 * ref_hz;
    $display("cold start 200 MHz: band %0d (nearest %0d), lock flag after %0d cycles",
             band, nearest_band(target), spent + 103);
    check(lock && !cal_fail, "cold lock at 200 MHz");
    check(spent + 103 <= 1600, "lock flag within 16 us");
    check(band_close(band, target), "band within half a step and one count");
    check(searches == 1, "one search");
    check(last_search == 2 + 3 * (8 + 128) + 2 * (8 + 256), $sformatf("search of %0d cycles", last_search));
    read_reg(3'd3, data);  check(data == {4'(LOCKED), 4'b0001}, "STATUS in lock");
    read_reg(3'd4, data);
    check($signed(data) >= -8'sd1 && $signed(data) <= 8'sd1, "COUNT in lock");

    // restart search from lock
    write_reg(3'd0, 8'h09);
    read_reg(3'd0, data);  check(data == 8'h01, "restart clears itself");
    cycles(4);
    settle(2500, spent);
    check(lock && searches == 2, "lock after restart search");

    // sweep across the range and across one band step
    for (int point = 0; point < 24; point++) begin
      if (point < 11) start(195e6 + point * 1e6, 6.90e9, 5.95e9);
      else start(198e6 + (point - 11) * 5e6 / 32.0 / 3.0, 6.90e9, 5.95e9);
      settle(2500, spent);
      target = 32.0 * ref_hz;
      check(lock && !cal_fail && band_close(band, target),
            $sformatf("sweep at %0.3f MHz: band %0d nearest %0d lock %0b",
                      ref_hz / 1e6, band, nearest_band(target), lock));
      if (band != nearest_band(target))
        $display("sweep at %0.3f MHz: band %0d, nearest %0d", ref_hz / 1e6, band,
                 nearest_band(target));
    end

    // end bands inside their outer half-range lock
    start(200e6, 6.40e9 - 60e6, 6.40e9 - 60e6 - 0.95e9);
    settle(2500, spent);
    check(lock && !cal_fail && band == 4'd0, "lock in band 0 at its outer half-range");
    start(200e6, 6.40e9 + 60e6 + 0.95e9, 6.40e9 + 60e6);
    settle(2500, spent);
    check(lock && !cal_fail && band == 4'd15, "lock in band 15 at its outer half-range");

    // targets beyond the end bands fail at once after one search
    start(200e6, 6.40e9 - 150e6, 6.40e9 - 150e6 - 0.95e9);
    settle(4000, spent);
    check(cal_fail && !pump_en && band == 4'd0 && searches == 1,
          $sformatf("cal_fail beyond band 0 (band %0d, searches %0d)", band, searches));
    check(spent <= 1550, $sformatf("cal_fail beyond band 0 after %0d cycles", spent));
    cycles(20);
    check(cal_fail && !pump_en && !lock, "cal_fail holds with the pump off");
    start(195e6, 6.24e9 + 250e6 + 0.95e9, 6.24e9 + 250e6);
    spent = 0;
    while (!pump_en && spent < 2000) begin @(posedge clk_logic); spent++; end
    pump_on = $realtime;
    settle(4000, spent);
    check(cal_fail && !pump_en && band == 4'd15 && searches == 1,
          $sformatf("cal_fail beyond band 15 (band %0d, searches %0d, state %0d)", band, searches, dut.state_code));
    check($realtime - pump_on <= 4e6,
          $sformatf("cal_fail %0.2f us after the pump starts", ($realtime - pump_on) / 1e6));

    // A target just past the reach of band 15 can pass the four-window test by
    // one count, so it may lock briefly, but it still ends in cal_fail.
    start(195e6, 6.24e9 + 150e6 + 0.95e9, 6.24e9 + 150e6);
    spent = 0;
    while (!cal_fail && spent < 6000) begin @(posedge clk_logic); spent++; end
    check(cal_fail && !pump_en && band == 4'd15 && searches <= 2,
          $sformatf("cal_fail just past band 15 (searches %0d, %0d cycles)", searches, spent));

    // band 15 at 195 MHz, reference steps to 205 MHz
    start(195e6, 6.24e9 + 0.95e9, 6.24e9);
    settle(2500, spent);
    check(lock && band == 4'd15, "lock in band 15 at 195 MHz");
    ref_hz = 205e6;
    cycles(200);
    settle(4000, spent);
    read_reg(3'd3, data);
    check(lock && !cal_fail && band < 4'd15 && data[1],
          $sformatf("relock below band 15 at 205 MHz (band %0d)", band));

    // reference moved beyond a middle band's reach
    start(200e6, 6.90e9, 5.95e9);
    settle(2500, spent);
    held_band = band;
    ref_hz = 205e6;
    cycles(200);
    spent = 0;
    while (!(lock && searches == 2) && !cal_fail && spent < 8000) begin
      @(posedge clk_logic);
      spent++;
    end
    cycles(500);
    check(lock && !cal_fail && band < held_band && searches == 2 && retries == 1
          && band_close(band, 32.0 * ref_hz),
          $sformatf("retry and search after a move out of band %0d (band %0d, retries %0d)",
                    held_band, band, retries));

    // band 0 at 205 MHz, reference falls to 195 MHz
    start(205e6, 6.56e9, 6.56e9 - 0.95e9);
    settle(2500, spent);
    check(lock && band == 4'd0, "lock in band 0 at 205 MHz");
    ref_hz = 195e6;
    cycles(200);
    settle(4000, spent);
    check(lock && !cal_fail && band > 4'd0,
          $sformatf("relock above band 0 at 195 MHz (band %0d)", band));

    // standby and exit
    start(200e6, 6.90e9, 5.95e9);
    settle(2500, spent);
    held_band = band;
    write_reg(3'd0, 8'h03);
    cycles(2000);
    check(band == held_band && !lock, "standby holds the band");
    write_reg(3'd0, 8'h01);
    spent = 0;
    @(posedge clk_logic);
    #1;
    while (!pump_en && spent < 100) begin
      check(vco_en && !preset && !div_release && pfd_rst, "oscillator restart after standby");
      check(tail_bypass == (dut.state_code == RESTART), "tail bypass through the restart alone");
      @(posedge clk_logic);
      #1;
      spent++;
    end
    check(spent >= 31 && spent <= 33, $sformatf("released %0d cycles after exit", spent));
    check(pump_en && div_release && !pfd_rst && !preset && !tail_bypass,
          "detector, pump and dividers released together");
    settle(800, spent);
    read_reg(3'd3, data);
    check(lock && band == held_band && searches == 1 && !data[1], "relock after standby without a search");

    // band 15 across standby with the reference moved
    start(195e6, 6.24e9 + 0.95e9, 6.24e9);
    settle(2500, spent);
    write_reg(3'd0, 8'h03);
    ref_hz = 205e6;
    cycles(500);
    write_reg(3'd0, 8'h01);
    cycles(10);
    settle(4000, spent);
    check(lock && !cal_fail && band < 4'd15 && searches == 2,
          $sformatf("standby exit at a moved reference searches (band %0d)", band));

    // loss of lock retries the same band
    start(200e6, 6.90e9, 5.95e9);
    settle(2500, spent);
    held_band = band;
    pump_stuck = 1'b1;
    spent = 0;
    while (lock && spent < 2000) begin @(posedge clk_logic); spent++; end
    pump_stuck = 1'b0;
    check(!lock, "loss of lock with the pump stuck");
    settle(2500, spent);
    read_reg(3'd3, data);
    check(lock && band == held_band && retries == 1 && searches == 1 && data[1],
          $sformatf("retry relocks the band (retries %0d, searches %0d)", retries, searches));
    write_reg(3'd3, 8'h02);
    read_reg(3'd3, data);  check(!data[1], "loss of lock clears on write");

    // a loop that never locks gives up after a retry and a second search
    start(200e6, 6.90e9, 5.95e9);
    pump_stuck = 1'b1;
    settle(6000, spent);
    check(cal_fail && !lock && searches == 2 && retries == 1,
          $sformatf("bounded retries (searches %0d, retries %0d, %0d cycles)", searches, retries, spent));

    // manual band
    start(200e6, 6.90e9, 5.95e9);
    settle(2500, spent);
    write_reg(3'd1, 8'h05);
    write_reg(3'd0, 8'h0d);
    cycles(40);
    read_reg(3'd1, data);
    check(band == 4'd5 && data == 8'h05, "manual band in use");
    write_reg(3'd0, 8'h09);
    settle(2500, spent);
    check(lock && band_close(band, 32.0 * ref_hz), "search again after manual band");

    // disable
    write_reg(3'd0, 8'h00);
    cycles(3);
    check(!vco_en && !pump_en && pfd_rst && !div_release && !lock && !cal_fail && !preset,
          "disabled outputs");

    $display("failures = %0d", failures);
    $finish;
  end

endmodule

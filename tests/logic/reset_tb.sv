`timescale 1ns / 1ps

module reset_tb;

  logic       clk_logic = 1'b0;
  logic       rst_n = 1'b0;
  logic       div64 = 1'bx;
  logic [2:0] reg_addr = 3'bx;
  logic [7:0] reg_wdata = 8'bx;
  logic       reg_we = 1'bx;
  logic [7:0] reg_rdata;
  logic [3:0] band;
  logic [2:0] icp_trim;
  logic       pump_en, pfd_rst, preset, vco_en, tail_bypass, div_release, lock, cal_fail;

  gamlock_logic dut (.*);

  always #5 clk_logic = ~clk_logic;

  wire [22:0] outputs = {reg_rdata, band, icp_trim, pump_en, pfd_rst, preset, vco_en,
                         tail_bypass, div_release, lock, cal_fail};
  wire [22:0] held = {8'd0, {15{1'b1}}};   // reg_rdata follows the unknown address in reset

  logic [22:0] unknown = '0;
  logic        released = 1'b0;

  // SAMPLING
  always @(negedge clk_logic)
    if ($realtime > 2.0)
      for (int i = 0; i < 23; i++)
        if ((released || held[i]) && (outputs[i] === 1'bx || outputs[i] === 1'bz))
          unknown[i] = 1'b1;

  // UNKNOWN AND TOGGLING INPUTS IN RESET
  initial begin
    #23;
    repeat (20) begin
      @(posedge clk_logic);
      #2;
      div64 = $random;
      reg_we = $random;
      reg_addr = $random;
      reg_wdata = $random;
    end
    reg_we = 1'bx;
    reg_addr = 3'bx;
    reg_wdata = 8'bx;
    div64 = 1'bx;
    repeat (3) @(posedge clk_logic);

    // RELEASE
    #3;
    reg_we = 1'b0;
    reg_addr = 3'd0;
    reg_wdata = 8'd0;
    div64 = 1'b0;
    rst_n = 1'b1;
    released = 1'b1;

    // RUN AND READ EVERY REGISTER
    for (int cycle = 0; cycle < 1500; cycle++) begin
      @(posedge clk_logic);
      #1;
      reg_addr = 3'(cycle);
      if (cycle % 2 == 0 && cycle > 150) div64 = ~div64;
    end

    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule

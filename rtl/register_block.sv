// Byte-wide register port on clk_logic, read combinationally.
module register_block (
  input  logic              clk,
  input  logic              rst_n,
  input  logic [2:0]        reg_addr,
  /* verilator lint_off UNUSEDSIGNAL */
  input  logic [7:0]        reg_wdata,     // bits 7:4 unused
  /* verilator lint_on UNUSEDSIGNAL */
  input  logic              reg_we,
  output logic [7:0]        reg_rdata,
  input  logic [3:0]        band,
  input  logic              lock,
  input  logic              loss,
  input  logic              cal_fail,
  input  logic [3:0]        state_code,
  input  logic signed [7:0] count_error,
  output logic              enable,
  output logic              standby,
  output logic              manual,
  output logic              restart,
  output logic [3:0]        manual_band,
  output logic [2:0]        icp_trim
);

  localparam logic [2:0] CTRL   = 3'd0;
  localparam logic [2:0] BAND   = 3'd1;
  localparam logic [2:0] PUMP   = 3'd2;
  localparam logic [2:0] STATUS = 3'd3;
  localparam logic [2:0] COUNT  = 3'd4;

  logic lost;   // sticky loss of lock

  // WRITES
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      enable      <= 1'b1;
      standby     <= 1'b0;
      manual      <= 1'b0;
      restart     <= 1'b0;
      manual_band <= 4'd8;
      icp_trim    <= 3'd3;
      lost        <= 1'b0;
    end else begin
      restart <= reg_we && reg_addr == CTRL && reg_wdata[3];
      if (reg_we && reg_addr == CTRL) {manual, standby, enable} <= reg_wdata[2:0];
      if (reg_we && reg_addr == BAND) manual_band <= reg_wdata[3:0];
      if (reg_we && reg_addr == PUMP) icp_trim <= reg_wdata[2:0];

      // A loss in the same cycle as the clear wins, to avoid dropping an event.
      if (loss)                                             lost <= 1'b1;
      else if (reg_we && reg_addr == STATUS && reg_wdata[1]) lost <= 1'b0;
    end

  // READS
  always_comb
    case (reg_addr)
      CTRL:    reg_rdata = {4'd0, restart, manual, standby, enable};
      BAND:    reg_rdata = {4'd0, band};
      PUMP:    reg_rdata = {5'd0, icp_trim};
      STATUS:  reg_rdata = {state_code, 1'b0, cal_fail, lost, lock};
      COUNT:   reg_rdata = count_error;
      default: reg_rdata = 8'd0;
    endcase

endmodule

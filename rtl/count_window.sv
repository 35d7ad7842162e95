// Counts div64 edges over a window of clk_logic cycles against the window length.
module count_window (
  input  logic             clk,
  input  logic             rst_n,
  input  logic [8:0]       count,
  input  logic             start,
  input  logic [1:0]       length,       // 0: 64 cycles, 1: 128, 2: 256
  output logic             done,
  output logic             reached,      // count at or above the window length
  output logic signed [7:0] error,       // count minus length, saturated, valid with done
  output logic signed [7:0] last_error
);

  // Nine bits hold a 256-cycle count at up to twice the clk_logic rate. The
  // mark is the count expected at the end of the window, so the difference
  // read as a signed number is the count error.
  logic       running;
  logic [7:0] timer;
  logic [8:0] mark;
  logic [8:0] difference;
  logic       in_range;

  assign difference = count - mark;
  assign done       = running && timer == 8'd0;
  assign reached    = !difference[8];

  // SATURATION
  assign in_range = difference[8:7] == 2'b00 || difference[8:7] == 2'b11;
  assign error    = in_range ? difference[7:0] : difference[8] ? -8'sd128 : 8'sd127;

  // WINDOW
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      running    <= 1'b0;
      timer      <= '0;
      mark       <= '0;
      last_error <= '0;
    end else begin
      if (done) last_error <= error;

      if (start) begin
        running <= 1'b1;
        mark    <= count + (9'd64 << length);
        timer   <= 8'((9'd64 << length) - 9'd1);
      end else if (done) begin
        running <= 1'b0;
      end else if (running) begin
        timer <= timer - 8'd1;
      end
    end

endmodule

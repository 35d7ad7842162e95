// Judges lock from the count error accumulated over back-to-back 64-cycle windows.
module lock_detector (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              detect,
  input  logic              window_done,
  input  logic signed [7:0] window_error,
  output logic              window_start,
  output logic              lock,
  output logic              loss,          // accumulated error reached 4 in lock
  output logic              timeout,       // no lock within six windows
  output logic              held           // lock held for 64 windows
);

  logic [1:0]        warmup;
  logic              active;
  logic signed [2:0] total;
  logic [2:0]        qualified;
  logic [5:0]        windows;       // since detection or lock began, saturating
  logic signed [8:0] sum;
  logic              judge;
  logic              steady;
  logic              slipped;
  logic              qualifies;

  assign sum       = {window_error[7], window_error} + {{6{total[2]}}, total};
  assign judge     = active && window_done;
  assign steady    = sum >= -9'sd1 && sum <= 9'sd1;
  assign slipped   = sum >= 9'sd4 || sum <= -9'sd4;
  assign qualifies = steady && qualified == 3'd3;

  // The first window opens two cycles after the release, while the synchroniser
  // still shows the count as it stood at the release, so it misses no edge.
  assign active       = warmup == 2'd2;
  assign window_start = detect && (warmup == 2'd1 || (active && window_done));
  assign loss         = judge && lock && slipped;

  // The sixth window ends 386 cycles (3.96 us at the lowest reference) after
  // the pump starts, inside the 4 us allowed for an end band.
  assign timeout = judge && !lock && !qualifies && windows == 6'd5;
  assign held    = lock && &windows;

  // ACCUMULATION
  // Before lock the sum restarts whenever it leaves +-1, so a slip while the
  // loop pulls in delays lock instead of blocking it.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      warmup    <= '0;
      total     <= '0;
      qualified <= '0;
      windows   <= '0;
      lock      <= 1'b0;
    end else if (!detect) begin
      warmup    <= '0;
      total     <= '0;
      qualified <= '0;
      windows   <= '0;
      lock      <= 1'b0;
    end else begin
      if (!active) warmup <= warmup + 2'd1;
      if (judge) begin
        if (lock) begin
          total <= slipped ? 3'sd0 : sum[2:0];
          lock  <= !slipped;
        end else if (steady) begin
          total     <= sum[2:0];
          qualified <= qualified + 3'd1;
          lock      <= qualifies;
        end else begin
          total     <= '0;
          qualified <= '0;
        end
        if (qualifies && !lock) windows <= '0;
        else if (!(&windows))   windows <= windows + 6'd1;
      end
    end

endmodule

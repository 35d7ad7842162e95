// Free-running Gray-coded count of div64 edges.
module gray_counter (
  input  logic       div64,
  input  logic       rst_n,
  output logic [8:0] gray
);

  // The reset leaves this domain while div_release still holds the dividers,
  // so no div64 edge can fall near the release.
  logic [8:0] binary;
  logic [8:0] next;

  assign next = binary + 9'd1;

  always_ff @(posedge div64 or negedge rst_n)
    if (!rst_n) begin
      binary <= '0;
      gray   <= '0;
    end else begin
      binary <= next;
      gray   <= next ^ (next >> 1);
    end

endmodule

// Carries the Gray count of div64 into clk_logic and converts it to binary.
module count_sync (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [8:0] gray,
  output logic [8:0] count
);

  logic [8:0] meta;
  logic [8:0] stable;

  // TWO-FLOP SYNCHRONISER
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {stable, meta} <= '0;
    else        {stable, meta} <= {meta, gray};

  // GRAY TO BINARY
  always_comb
    for (int i = 0; i < 9; i++) count[i] = ^(stable >> i);

endmodule

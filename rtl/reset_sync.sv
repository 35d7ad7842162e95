// Asserts the logic reset at once and releases it on a clk_logic edge.
module reset_sync (
  input  logic clk,
  input  logic rst_n_async,
  output logic rst_n
);

  logic first;

  always_ff @(posedge clk or negedge rst_n_async)
    if (!rst_n_async) {rst_n, first} <= 2'b00;
    else              {rst_n, first} <= {first, 1'b1};

endmodule

// Binary band search from the MSB, closed by a count of the neighbouring band.
module band_search (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              run,
  input  logic              manual,
  input  logic [3:0]        manual_band,
  input  logic              window_done,
  input  logic              reached,
  input  logic signed [7:0] window_error,
  input  logic signed [7:0] last_error,
  output logic              window_start,
  output logic [1:0]        window_length,
  output logic [3:0]        band,
  output logic              done
);

  typedef enum logic [1:0] {IDLE, SETTLE, COUNT, FOUND} phase_t;

  phase_t            phase;
  logic [2:0]        settle;
  logic [1:0]        bit_index;
  logic              neighbour;        // counting the band across the last decision
  logic              neighbour_above;  // that band has the higher code
  logic [3:0]        trial;
  logic [3:0]        decided;
  logic signed [8:0] balance;
  logic              nearer;

  assign window_start  = phase == SETTLE && settle == 3'd0;
  assign window_length = (bit_index == 2'd0 || neighbour) ? 2'd2 : 2'd1;
  assign done          = phase == FOUND;

  // DECISION
  // A count at or above the window length means the band runs at or above
  // the target, so its bit is kept because a higher code lowers the frequency.
  assign trial    = 4'd1 << bit_index;
  assign decided  = reached ? band : band & ~trial;

  // NEAREST OF THE PAIR
  // The two counts of the pair fall on either side of the target, so the
  // neighbour is nearer when the sum of both errors has the sign of the last
  // binary step's error. A tie keeps the band of that step.
  // A 128-cycle count resolves 50 MHz at the output, more than a band step, so
  // steps 1 to 3 can misjudge a band next to the target and leave both bands of
  // the pair on one side. A neighbour counted on the same side as the last band
  // therefore moves the search one band further, and that band is counted too.
  assign balance = {window_error[7], window_error} + {last_error[7], last_error};
  assign nearer  = neighbour_above ? balance > 9'sd0 : balance < 9'sd0;

  // SEARCH STEPS
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      phase           <= IDLE;
      settle          <= '0;
      bit_index       <= '0;
      neighbour       <= 1'b0;
      neighbour_above <= 1'b0;
      band            <= 4'd8;
    end else if (!run) begin
      phase <= IDLE;
    end else begin
      case (phase)
        IDLE:
          if (manual) begin
            band  <= manual_band;
            phase <= FOUND;
          end else begin
            band      <= 4'd8;
            bit_index <= 2'd3;
            neighbour <= 1'b0;
            settle    <= 3'd7;
            phase     <= SETTLE;
          end

        SETTLE:
          if (settle == 3'd0) phase <= COUNT;
          else                settle <= settle - 3'd1;

        COUNT:
          if (window_done) begin
            settle <= 3'd7;
            phase  <= SETTLE;
            if (neighbour && reached == neighbour_above && band != (neighbour_above ? 4'd15 : 4'd0)) begin
              band <= neighbour_above ? band + 4'd1 : band - 4'd1;
            end else if (neighbour) begin
              if (!nearer) band <= neighbour_above ? band - 4'd1 : band + 4'd1;
              phase <= FOUND;
            end else if (bit_index != 2'd0) begin
              band      <= decided | (trial >> 1);
              bit_index <= bit_index - 2'd1;
            end else if (reached && band == 4'd15) begin
              phase <= FOUND;
            end else begin
              neighbour       <= 1'b1;
              neighbour_above <= reached;
              band            <= reached ? band + 4'd1 : band - 4'd1;
            end
          end

        default: ;
      endcase
    end

endmodule

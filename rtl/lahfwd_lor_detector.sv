// Loss-of-reference flag, clocked by the feedback divider output.
module lahfwd_lor_detector #(
  parameter int unsigned QuietClosed      = 2,
  parameter int unsigned QuietCalibrating = 8
) (
  input  logic       clk_i,          // fb
  input  logic       rst_ni,
  input  logic [2:0] reference_i,    // Gray count of reference edges, asynchronous
  input  logic       closed_i,       // loop closed, asynchronous level
  input  logic       acknowledge_i,  // flag seen in the reference domain, asynchronous
  output logic       lor_o
);

  logic [2:0] sample_q, reference_q, previous_q;
  logic [3:0] quiet_q, quiet_d;
  logic       lor_q, lor_d;
  logic       closed, acknowledge, change;
  logic [3:0] limit;

  // SYNCHRONISERS
  lahfwd_sync #(.Width(2)) u_sync (
    .clk_i,
    .rst_ni,
    .d_i ({closed_i, acknowledge_i}),
    .q_o ({closed, acknowledge})
  );

  // REFERENCE SAMPLE
  // The reference count is taken on the falling fb edge because in lock the
  // rising fb edge coincides with the rising reference edge.
  always_ff @(negedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      sample_q <= '0;
    end else begin
      sample_q <= reference_i;
    end
  end

  // QUIET PERIODS
  // During calibration fb can run at over twice the reference rate, which
  // leaves whole fb periods with no reference edge, so the limit is longer.
  assign change = reference_q != previous_q;
  assign limit  = closed ? 4'(QuietClosed) : 4'(QuietCalibrating);

  always_comb begin
    quiet_d = quiet_q;
    lor_d   = lor_q;
    if (change) begin
      quiet_d = '0;
      if (acknowledge) begin
        lor_d = 1'b0;
      end
    end else begin
      if (quiet_q != 4'hf) begin
        quiet_d = quiet_q + 1'b1;
      end
      if (quiet_q >= limit - 4'd1) begin
        lor_d = 1'b1;
      end
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      reference_q <= '0;
      previous_q  <= '0;
      quiet_q     <= '0;
      lor_q       <= 1'b0;
    end else begin
      reference_q <= sample_q;
      previous_q  <= reference_q;
      quiet_q     <= quiet_d;
      lor_q       <= lor_d;
    end
  end

  assign lor_o = lor_q;

endmodule

// Loss-of-reference flag, clocked by the feedback divider output.
module lahfwd_lor_detector (
  input  logic       clk_i,           // fb
  input  logic       rst_ni,
  input  logic [2:0] reference_i,     // Gray count of reference edges, asynchronous
  input  logic       retune_i,        // toggles with every change of band, preset or N, asynchronous
  input  logic       search_start_i,  // band search start code driven, asynchronous level
  input  logic       manual_i,        // manual codes, asynchronous level
  input  logic       closed_i,        // loop closed, asynchronous level
  input  logic       acknowledge_i,   // flag seen in the reference domain, asynchronous
  output logic       lor_o
);

  typedef enum logic [1:0] {
    RateUnknown          = 2'd0,
    RateBelowThreeHalves = 2'd1,      // fb below 1.5 times the reference rate
    RateBelowTwoThirds   = 2'd2       // fb below 2/3 of the reference rate
  } rate_e;

  logic [5:0] sample_q;
  logic [3:0] held_q;
  logic [2:0] reference_binary, held_binary, edges;
  logic       retuned, search_start, manual, closed, acknowledge;
  rate_e      rate_q, rate_d, start_rate_q, start_rate_d;
  logic [1:0] busy_q, busy_d, quiet_q, quiet_d;
  logic       double_q, double_d;
  logic       lor_q, lor_d;
  logic [3:0] early_sample_q, early_held_q;
  logic       early_lor_q;
  logic [1:0] limit;

  // SYNCHRONISERS
  lahfwd_sync #(.Width(2)) u_sync (
    .clk_i,
    .rst_ni,
    .d_i ({closed_i, acknowledge_i}),
    .q_o ({closed, acknowledge})
  );

  // REFERENCE SAMPLE
  // The inputs are taken on the falling fb edge because in lock the rising fb
  // edge coincides with the rising reference edge. The sample then has the low
  // phase of fb to settle before the rising edge compares it, which saves a
  // whole fb period against a second flop.
  always_ff @(negedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      sample_q <= '0;
    end else begin
      sample_q <= {manual_i, search_start_i, retune_i, reference_i};
    end
  end

  // Gray to binary
  always_comb begin
    for (int i = 0; i < 3; i++) begin
      reference_binary[i] = ^(sample_q[2:0] >> i);
      held_binary[i]      = ^(held_q[2:0] >> i);
    end
  end

  // Reference edges in the last fb period, modulo 8
  assign edges        = reference_binary - held_binary;
  assign retuned      = sample_q[3] != held_q[3];
  assign search_start = sample_q[4];
  assign manual       = sample_q[5];

  // QUIET LIMIT
  // A running reference leaves fewer than r consecutive quiet fb periods,
  // where r is fb over the reference rate, so the limit follows what the
  // detector has seen of r since the codes last changed. An unknown rate is
  // taken as below 2 under the sequencer (the band search never tries a band
  // far above the target) and as below 3 with manual codes.
  always_comb begin
    unique case (rate_q)
      RateBelowTwoThirds: limit = 2'd1;
      RateBelowThreeHalves:       limit = 2'd2;
      default:            limit = manual ? 2'd3 : 2'd2;
    endcase
    if (closed && limit < 2'd2) begin
      limit = 2'd2;
    end
  end

  // RATE AND QUIET PERIODS
  always_comb begin
    rate_d       = rate_q;
    start_rate_d = start_rate_q;
    busy_d       = busy_q;
    double_d     = double_q;
    quiet_d      = quiet_q;
    lor_d        = lor_q;

    // The period that saw a change of codes is not used, because it straddles two rates.
    // Two reference edges in one fb period prove r below 1, three below 1/2, and
    // a run of three periods with an edge each proves r below 3/2.
    if (retuned) begin
      busy_d   = '0;
      double_d = 1'b0;
      quiet_d  = '0;
      rate_d   = RateUnknown;
      if (search_start) begin
        rate_d = start_rate_q;
      end
    end else if (edges != 3'd0) begin
      quiet_d  = '0;
      busy_d   = (busy_q == 2'd3) ? busy_q : busy_q + 1'b1;
      double_d = edges >= 3'd2;
      if (edges >= 3'd3 || (edges >= 3'd2 && double_q)) begin
        rate_d = RateBelowTwoThirds;
      end else if ((edges >= 3'd2 || busy_q >= 2'd2) && rate_q == RateUnknown) begin
        rate_d = RateBelowThreeHalves;
      end
      if (search_start && rate_d != RateUnknown) begin
        start_rate_d = rate_d;
      end
    end else begin
      busy_d   = '0;
      double_d = 1'b0;
      if (quiet_q != 2'd3) begin
        quiet_d = quiet_q + 1'b1;
      end
      if (quiet_q >= limit - 2'd1) begin
        lor_d = 1'b1;
      end
    end

    if (lor_q && acknowledge && (retuned || edges != 3'd0)) begin
      lor_d = 1'b0;
    end
  end

  // SLOW-RATE PATH
  // Divider output pulses are short, so a falling-edge sample waits most of a
  // period for its comparison. Below 2/3 of the reference rate a second sample
  // is taken on the rising edge and compared on the falling one, which brings
  // the flag about a period sooner there. In lock the rising edges coincide,
  // and this path is not used while the loop is closed. Nor is it used with
  // manual codes, whose writes may come faster than the reference (the
  // transistor loop bench programs the logic with a burst of edges 3 ns apart),
  // so a rate learnt from them would read the gap after the burst as an outage.
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      early_sample_q <= '0;
    end else begin
      early_sample_q <= {retune_i, reference_i};
    end
  end

  always_ff @(negedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      early_held_q <= '0;
      early_lor_q  <= 1'b0;
    end else begin
      early_held_q <= early_sample_q;
      if (early_sample_q != early_held_q) begin
        if (acknowledge) begin
          early_lor_q <= 1'b0;
        end
      end else if (rate_q == RateBelowTwoThirds && !closed && !manual) begin
        early_lor_q <= 1'b1;
      end
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      held_q       <= '0;
      rate_q       <= RateUnknown;
      start_rate_q <= RateUnknown;
      busy_q       <= '0;
      double_q     <= 1'b0;
      quiet_q      <= '0;
      lor_q        <= 1'b0;
    end else begin
      held_q       <= sample_q[3:0];
      rate_q       <= rate_d;
      start_rate_q <= start_rate_d;
      busy_q       <= busy_d;
      double_q     <= double_d;
      quiet_q      <= quiet_d;
      lor_q        <= lor_d;
    end
  end

  assign lor_o = lor_q || early_lor_q;

endmodule

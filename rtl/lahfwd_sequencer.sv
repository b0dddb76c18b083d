// Start-up sequencer: bias and regulator wait, band search, gain count, pump trim and loop closure.
module lahfwd_sequencer
  import lahfwd_pkg::*;
(
  input  logic                  clk_i,           // ref_in
  input  logic                  rst_ni,

  input  logic                  start_i,
  input  logic                  stop_i,
  input  logic                  manual_i,
  input  logic                  force_i,
  input  logic [3:0]            band_override_i,
  input  logic [2:0]            icp_override_i,
  input  logic [CountWidth-1:0] count_i,         // fb edges, free running
  input  logic                  lock_i,
  input  logic                  lor_i,           // loss of reference, synchronised
  input  logic                  pgood_i,         // regulator power good, synchronised

  output state_e                state_o,
  output logic [3:0]            band_o,
  output logic [2:0]            icp_o,
  output logic [7:0]            dcount_o,
  output logic                  bias_enable_o,
  output logic                  freeze_o,
  output logic                  preset_o,
  output logic [1:0]            preset_select_o,
  output logic                  pfd_reset_o,
  output logic                  gate_enable_o,
  output logic                  lock_enable_o,
  output logic                  closed_o,
  output logic                  retune_o,        // band or preset changes on the next edge
  output logic                  search_start_o,  // band search start code driven
  output logic                  bias_timeout_o   // the last FAIL came from BIAS without pgood
);

  // TIMING IN REFERENCE CYCLES
  localparam int unsigned BiasCycles    = 32;
  localparam int unsigned BiasTimeout   = 1024;
  localparam int unsigned SettleCycles  = 128;
  localparam int unsigned CountCycles   = 128;  // W, also the count at the target
  localparam int unsigned TrimCycles    = 128;
  localparam int unsigned CloseCycles   = 2048;
  localparam int unsigned PreludeCycles = 4;

  localparam logic [3:0]            SearchStart = 4'b1000;
  localparam logic [CountWidth-1:0] Target    = CountWidth'(CountCycles);
  localparam logic [10:0]           CountLast = 11'(SettleCycles + CountCycles - 1);

  state_e                state_q, state_d;
  logic [10:0]           timer_q, timer_d;
  logic [1:0]            bit_q, bit_d;
  logic [3:0]            decided_q, decided_d, band_q, band_d;
  logic [2:0]            icp_q, icp_d;
  logic                  kept_q, kept_d, rejected_q, rejected_d;
  logic [CountWidth-1:0] kept_count_q, kept_count_d, rejected_count_q, rejected_count_d;
  logic [CountWidth-1:0] base_q, base_d, low_count_q, low_count_d, measured, span;
  logic                  high_q, high_d, moved_q, moved_d, retried_q, retried_d;
  logic                  prelude_q, prelude_d;
  logic [7:0]            dcount_q, dcount_d, span_low;
  logic [3:0]            trial, nearest;
  logic [2:0]            table_code;
  logic                  table_valid, counted;
  logic                  search_start_q, search_start_d;
  logic                  bias_timeout_q, bias_timeout_d;

  lahfwd_trim_table u_trim_table (
    .dcount_i (dcount_q),
    .code_o   (table_code),
    .valid_o  (table_valid)
  );

  // COUNT WINDOW
  // Every band or gain step settles for 128 cycles, then counts fb edges for W = 128.
  assign measured = count_i - base_q;
  assign counted  = (timer_q == CountLast);
  assign span     = measured - low_count_q;
  assign span_low = span[7:0];

  // BAND SEARCH
  // Band 0 is the fastest. A bit is kept while the ring is at or above the
  // target, so the search ends on band b with band b + 1 below the target.
  // Both were measured on the way (b only if it is not 0), and the nearer is chosen.
  assign trial = decided_q | (4'b1 << bit_q);

  logic [3:0]            final_band;
  logic                  final_kept, final_rejected;
  logic [CountWidth-1:0] final_kept_count, final_rejected_count;

  always_comb begin
    final_band           = decided_q;
    final_kept           = kept_q;
    final_rejected       = rejected_q;
    final_kept_count     = kept_count_q;
    final_rejected_count = rejected_count_q;
    if (measured >= Target) begin
      final_band       = trial;
      final_kept       = 1'b1;
      final_kept_count = measured;
    end else begin
      final_rejected       = 1'b1;
      final_rejected_count = measured;
    end
    nearest = final_band;
    if (final_kept && final_rejected &&
        (final_kept_count - Target > Target - final_rejected_count)) begin
      nearest = final_band + 1'b1;
    end
  end

  // PRESET SELECTION
  function automatic logic [1:0] select(state_e state, logic high);
    if (state != StateKvco) return PresetMiddle;
    return high ? PresetHigh : PresetLow;
  endfunction

  // NEXT STATE
  always_comb begin
    state_d          = state_q;
    timer_d          = timer_q + 1'b1;
    bit_d            = bit_q;
    decided_d        = decided_q;
    band_d           = band_q;
    icp_d            = icp_q;
    kept_d           = kept_q;
    rejected_d       = rejected_q;
    kept_count_d     = kept_count_q;
    rejected_count_d = rejected_count_q;
    base_d           = base_q;
    low_count_d      = low_count_q;
    high_d           = high_q;
    moved_d          = moved_q;
    retried_d        = retried_q;
    prelude_d        = prelude_q && (timer_q < 11'(PreludeCycles - 1));
    dcount_d         = dcount_q;
    bias_timeout_d   = bias_timeout_q;

    if (timer_q == 11'(SettleCycles - 1)) begin
      base_d = count_i;
    end

    unique case (state_q)
      // With manual codes IDLE runs the override band and pump code, so the
      // ring and dividers are at their frequency before the loop closes.
      StateIdle, StateFail: begin
        timer_d = '0;
        if (state_q == StateIdle && manual_i) begin
          band_d = band_override_i;
          icp_d  = icp_override_i;
        end
        if (start_i) begin
          retried_d      = 1'b0;
          bias_timeout_d = 1'b0;
          if (force_i) begin
            state_d = StateLocked;
            band_d  = band_override_i;
            icp_d   = icp_override_i;
          end else begin
            state_d = StateBias;
          end
        end
      end

      // The search starts from the middle band, which keeps the ring near the
      // divider's range while the bias settles. The ring's regulator must also
      // be within its power-good window before any count, or band search
      // would count a ring that is still moving. An outage restarts both waits.
      StateBias: begin
        band_d = SearchStart;
        if (lor_i) begin
          timer_d = '0;
        end else if (timer_q >= 11'(BiasCycles - 1) && pgood_i) begin
          timer_d = '0;
          if (manual_i) begin
            state_d   = StateClose;
            prelude_d = 1'b1;
            band_d    = band_override_i;
            icp_d     = icp_override_i;
          end else begin
            state_d    = StateBand;
            bit_d      = 2'd3;
            decided_d  = '0;
            kept_d     = 1'b0;
            rejected_d = 1'b0;
          end
        end else if (timer_q == 11'(BiasTimeout - 1)) begin
          state_d        = StateFail;
          timer_d        = '0;
          bias_timeout_d = 1'b1;
        end
      end

      StateBand: begin
        band_d = trial;
        if (counted) begin
          timer_d = '0;
          if (measured >= Target) begin
            decided_d    = trial;
            kept_d       = 1'b1;
            kept_count_d = measured;
          end else begin
            rejected_d       = 1'b1;
            rejected_count_d = measured;
          end
          if (bit_q == 2'd0) begin
            state_d = StateKvco;
            band_d  = nearest;
            high_d  = 1'b0;
            moved_d = 1'b0;
          end else begin
            bit_d  = bit_q - 1'b1;
            band_d = decided_d | (4'b1 << (bit_q - 1'b1));
          end
        end
      end

      // A band whose 0.40 to 0.60 VDD range misses the target gives way once
      // to its neighbour on that side.
      StateKvco: begin
        if (counted) begin
          timer_d = '0;
          if (!high_q) begin
            low_count_d = measured;
            high_d      = 1'b1;
          end else if (low_count_q > Target) begin
            high_d = 1'b0;
            if (!moved_q && band_q != 4'd15) begin
              band_d  = band_q + 1'b1;
              moved_d = 1'b1;
            end else begin
              state_d = StateFail;
            end
          end else if (measured < Target) begin
            high_d = 1'b0;
            if (!moved_q && band_q != 4'd0) begin
              band_d  = band_q - 1'b1;
              moved_d = 1'b1;
            end else begin
              state_d = StateFail;
            end
          end else begin
            state_d  = StateTrim;
            dcount_d = (span > 10'd255) ? 8'd255 : span_low;
          end
        end
      end

      StateTrim: begin
        if (timer_q == 11'd0) begin
          if (table_valid) begin
            icp_d = table_code;
          end else begin
            state_d = StateFail;
            timer_d = '0;
          end
        end else if (timer_q == 11'(TrimCycles - 1)) begin
          state_d   = StateClose;
          timer_d   = '0;
          prelude_d = 1'b1;
        end
      end

      StateClose: begin
        if (lock_i) begin
          state_d   = StateLocked;
          timer_d   = '0;
          retried_d = 1'b0;
        end else if (timer_q == 11'(CloseCycles - 1)) begin
          timer_d = '0;
          if (retried_q) begin
            state_d = StateFail;
          end else begin
            state_d   = StateBias;
            retried_d = 1'b1;
          end
        end
      end

      StateLocked: begin
        timer_d = '0;
        if (!lock_i && !force_i) begin
          state_d = StateClose;
        end
      end

      StateHold: begin
        timer_d = '0;
        if (!lor_i) begin
          state_d   = StateClose;
          prelude_d = 1'b1;
        end
      end

      default: begin
        state_d = StateIdle;
        timer_d = '0;
      end
    endcase

    // Loss of reference, seen once the reference is back
    if (lor_i) begin
      unique case (state_q)
        StateBand, StateKvco, StateTrim: begin
          state_d = StateBias;
          timer_d = '0;
        end
        StateClose, StateLocked: begin
          state_d = StateHold;
          timer_d = '0;
        end
        default: ;
      endcase
    end

    if (stop_i) begin
      state_d = StateIdle;
      timer_d = '0;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q          <= StateIdle;
      timer_q          <= '0;
      bit_q            <= '0;
      decided_q        <= '0;
      band_q           <= SearchStart;
      icp_q            <= '0;
      kept_q           <= 1'b0;
      rejected_q       <= 1'b0;
      kept_count_q     <= '0;
      rejected_count_q <= '0;
      base_q           <= '0;
      low_count_q      <= '0;
      high_q           <= 1'b0;
      moved_q          <= 1'b0;
      retried_q        <= 1'b0;
      prelude_q        <= 1'b0;
      dcount_q         <= '0;
      search_start_q   <= 1'b0;
      bias_timeout_q   <= 1'b0;
    end else begin
      state_q          <= state_d;
      timer_q          <= timer_d;
      bit_q            <= bit_d;
      decided_q        <= decided_d;
      band_q           <= band_d;
      icp_q            <= icp_d;
      kept_q           <= kept_d;
      rejected_q       <= rejected_d;
      kept_count_q     <= kept_count_d;
      rejected_count_q <= rejected_count_d;
      base_q           <= base_d;
      low_count_q      <= low_count_d;
      high_q           <= high_d;
      moved_q          <= moved_d;
      retried_q        <= retried_d;
      prelude_q        <= prelude_d;
      dcount_q         <= dcount_d;
      search_start_q   <= search_start_d;
      bias_timeout_q   <= bias_timeout_d;
    end
  end

  // RATE CHANGES
  // The loss-of-reference detector learns the fb rate afresh after every change of band or preset.
  assign retune_o       = (band_d != band_q) || (select(state_d, high_d) != select(state_q, high_q));
  assign search_start_d = (state_d == StateBias) && (band_d == SearchStart);

  // BIAS ENABLE
  // The bias stays on in IDLE and FAIL too, because the preset buffer that holds vctrl there runs from it.
  logic bias_q;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      bias_q <= 1'b0;
    end else begin
      bias_q <= 1'b1;
    end
  end

  // OUTPUTS
  logic loop_on;

  assign loop_on = ((state_q == StateClose) && !prelude_q) || (state_q == StateLocked);

  assign state_o         = state_q;
  assign band_o          = band_q;
  assign icp_o           = icp_q;
  assign dcount_o        = dcount_q;
  assign bias_enable_o   = bias_q;
  assign freeze_o        = !loop_on;
  assign preset_o        = !loop_on;
  assign preset_select_o = select(state_q, high_q);
  assign pfd_reset_o     = !loop_on;
  assign gate_enable_o   = state_q == StateLocked;
  assign lock_enable_o   = loop_on;
  assign closed_o        = (state_q == StateClose) || (state_q == StateLocked) ||
                           (state_q == StateHold);
  assign search_start_o  = search_start_q;
  assign bias_timeout_o  = bias_timeout_q;

endmodule

// Loop filter: R1 in series with C1, C2 in parallel, solved exactly between pump events.
module lahfwd_model_filter (
  input  real  current_i,          // into vctrl, A
  input  logic preset_i,
  input  logic [1:0] preset_select_i,
  output real  vctrl_o,
  // the segment that runs from segment_start_o on
  output real  segment_start_o,    // s
  output real  segment_vctrl_o,
  output real  segment_vc1_o,
  output real  segment_current_o,
  output logic segment_held_o,
  output int   segment_count_o
);
  timeunit 1ns;
  timeprecision 1fs;
  import lahfwd_model_pkg::*;

  localparam real Refresh = 10.0e-9;
  localparam real RailTolerance = 1.0e-9;   // V
  localparam real Resolution = 1.0e-15;     // s, the time precision

  real start, vctrl, vc1, current;
  bit  held;
  int  count = 0;
  int  rail_generation = 0;

  // STATE AT THE PRESENT TIME
  function automatic void advance();
    real t = now() - start;
    real next_vctrl;
    real next_vc1;
    if (t <= 0.0) return;
    next_vctrl = segment_vctrl(vctrl, vc1, current, held, t);
    next_vc1 = segment_vc1(vctrl, vc1, current, held, t);
    vctrl = next_vctrl;
    vc1 = next_vc1;
    start = now();
  endfunction

  // First time from the segment's start at which vctrl reaches level, or a negative number.
  function automatic real crossing(real level);
    real total = c1 + c2;
    real tau = filter_tau();
    real settled = current * r1 * c1 / total;
    real slope = current / total;
    real bend = c1 / total * (vctrl - vc1 - settled);
    real turn = -1.0;
    real ends [3];
    int  pieces;
    // vctrl = a + slope t + bend exp(-t / tau), with at most one turning point
    if (bend != 0.0 && slope * tau / bend > 0.0 && slope * tau / bend < 1.0) turn = -tau * $ln(slope * tau / bend);
    ends[0] = 0.0;
    pieces = 1;
    if (turn > 0.0) begin
      ends[1] = turn;
      pieces = 2;
    end
    ends[pieces] = 1.0e3;
    for (int p = 0; p < pieces; p++) begin
      real low = ends[p];
      real high = ends[p + 1];
      real at_low = segment_vctrl(vctrl, vc1, current, 0, low) - level;
      real at_high = segment_vctrl(vctrl, vc1, current, 0, high) - level;
      if (at_low == 0.0 && p > 0) return low;
      if (at_low * at_high < 0.0) begin
        for (int j = 0; j < 100; j++) begin
          real middle = 0.5 * (low + high);
          real at_middle = segment_vctrl(vctrl, vc1, current, 0, middle) - level;
          if (at_middle * at_low > 0.0) begin
            low = middle;
            at_low = at_middle;
          end else high = middle;
        end
        return high;
      end
    end
    return -1.0;
  endfunction

  // NEW SEGMENT
  task automatic begin_segment();
    real edge_time;
    int  mine;
    advance();
    held = 0;
    if (preset_i) begin
      vctrl = vpre[preset_select_i > 2'd2 ? 2 : preset_select_i];
      vc1 = vctrl;
      held = 1;
    end else if (vctrl <= RailTolerance && current + (vc1 - vctrl) / r1 <= 0.0) begin
      vctrl = 0.0;
      held = 1;
    end else if (vctrl >= vdd - RailTolerance && current + (vc1 - vctrl) / r1 >= 0.0) begin
      vctrl = vdd;
      held = 1;
    end
    count++;
    segment_start_o <= start;
    segment_vctrl_o <= vctrl;
    segment_vc1_o <= vc1;
    segment_current_o <= current;
    segment_held_o <= held;
    segment_count_o <= count;
    vctrl_o <= vctrl;

    // The pump saturates at either rail, so a segment that would cross one ends there. A crossing within the
    // time precision is rounding at the rail just left, and is ignored to avoid a zero-delay loop.
    rail_generation++;
    if (!held) begin
      real low = crossing(0.0);
      real high = crossing(vdd);
      edge_time = low > Resolution ? low : -1.0;
      if (high > Resolution && (edge_time < 0.0 || high < edge_time)) edge_time = high;
      if (edge_time > Resolution) begin
        mine = rail_generation;
        fork
          begin
            #(edge_time * 1.0e9);
            if (mine == rail_generation) begin
              advance();
              vctrl = vctrl < 0.5 * vdd ? 0.0 : vdd;
              begin_segment();
            end
          end
        join_none
      end
    end
  endtask

  initial begin
    load();
    start = 0.0;
    vctrl = vpre[1];
    vc1 = vpre[1];
    current = 0.0;
    held = 0;
    #0 begin_segment();
  end

  always @(current_i, preset_i, preset_select_i) begin
    if (loaded) begin
      advance();
      current = current_i;
      begin_segment();
    end
  end

  // OBSERVATION
  always begin
    #(Refresh * 1.0e9);
    if (loaded && !held) vctrl_o <= segment_vctrl(vctrl, vc1, current, held, now() - start);
  end

endmodule

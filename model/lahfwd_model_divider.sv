// Feedback divider by N = 4P + S, with its delay and the edges that it drops above its top frequency.
module lahfwd_model_divider (
  input  logic [3:0] band_i,
  input  logic [2:0] program_i,
  input  logic [1:0] swallow_i,
  input  real        segment_start_i,
  input  real        segment_vctrl_i,
  input  real        segment_vc1_i,
  input  real        segment_current_i,
  input  logic       segment_held_i,
  input  int         segment_count_i,
  output logic       feedback_o
);
  timeunit 1ns;
  timeprecision 1fs;
  import lahfwd_model_pkg::*;

  localparam real Horizon = 1.0e-6;

  real start, vctrl, vc1, current;
  bit  held;
  int  band;
  real phase;                           // counted ring cycles since the last output edge
  real phase_time;
  int  generation = 0;
  logic level = 0;

  function automatic real half_ratio();
    int ratio = 4 * int'(program_i) + int'(swallow_i);
    return ratio < 2 ? 1.0 : 0.5 * real'(ratio);
  endfunction

  function automatic void advance();
    phase += cycles(band, 1, vctrl, vc1, current, held, phase_time - start, now() - start);
    phase_time = now();
  endfunction

  function automatic void adopt();
    start = segment_start_i;
    vctrl = segment_vctrl_i;
    vc1 = segment_vc1_i;
    current = segment_current_i;
    held = segment_held_i;
    band = int'(band_i);
  endfunction

  // Both output edges come divider_delay after the count, and that delay is fixed, so they stay in order.
  task automatic output_edge(logic value);
    fork
      begin
        #(divider_delay * 1.0e9);
        feedback_o = value;
      end
    join_none
  endtask

  // NEXT OUTPUT EDGE
  task automatic schedule();
    int  mine;
    real from, edge_time;
    generation++;
    mine = generation;
    from = phase_time - start;
    edge_time = time_of_cycles(band, 1, vctrl, vc1, current, held, from, half_ratio() - phase, from + Horizon);
    fork
      begin
        #(((edge_time < 0.0 ? from + Horizon : edge_time) + start - now()) * 1.0e9);
        if (mine == generation) begin
          advance();
          if (edge_time >= 0.0) begin
            phase -= half_ratio();
            if (phase < 0.0) phase = 0.0;
            level = ~level;
            output_edge(level);
          end
          schedule();
        end
      end
    join_none
  endtask

  initial begin
    load();
    feedback_o = 0;
    phase = 0.0;
    phase_time = 0.0;
    #0 adopt();
    schedule();
  end

  always @(segment_count_i, band_i, program_i, swallow_i) begin
    if (loaded) begin
      advance();
      adopt();
      schedule();
    end
  end

endmodule

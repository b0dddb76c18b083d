// Ring oscillator: band and vctrl to frequency from the fitted table, phase integrated between events.
module lahfwd_model_oscillator (
  input  logic [3:0] band_i,
  input  real        vctrl_i,
  input  real        segment_start_i,
  input  real        segment_vctrl_i,
  input  real        segment_vc1_i,
  input  real        segment_current_i,
  input  logic       segment_held_i,
  input  int         segment_count_i,
  input  logic       run_i,             // ring edges wanted
  output logic       ring_o,
  output real        frequency_o        // Hz
);
  timeunit 1ns;
  timeprecision 1fs;
  import lahfwd_model_pkg::*;

  // A ring with no edges in this long is checked again, so a stalled ring restarts when vctrl moves.
  localparam real Horizon = 1.0e-6;

  real start, vctrl, vc1, current;
  bit  held;
  int  band;
  real phase;                           // cycles since the last half-period boundary
  real phase_time;
  int  generation = 0;

  function automatic void advance();
    phase += cycles(band, 0, vctrl, vc1, current, held, phase_time - start, now() - start);
    phase_time = now();
    if (!run_i) phase -= 0.5 * $floor(phase / 0.5);
  endfunction

  function automatic void adopt();
    start = segment_start_i;
    vctrl = segment_vctrl_i;
    vc1 = segment_vc1_i;
    current = segment_current_i;
    held = segment_held_i;
    band = int'(band_i);
  endfunction

  // NEXT HALF PERIOD
  task automatic schedule();
    int  mine;
    real from, edge_time;
    generation++;
    if (!run_i) return;
    mine = generation;
    from = phase_time - start;
    edge_time = time_of_cycles(band, 0, vctrl, vc1, current, held, from, 0.5 - phase, from + Horizon);
    fork
      begin
        #(((edge_time < 0.0 ? from + Horizon : edge_time) + start - now()) * 1.0e9);
        if (mine == generation) begin
          advance();
          if (edge_time >= 0.0) begin
            phase -= 0.5;
            ring_o = ~ring_o;
          end
          schedule();
        end
      end
    join_none
  endtask

  initial begin
    load();
    ring_o = 0;
    phase = 0.0;
    phase_time = 0.0;
    #0 adopt();
    schedule();
  end

  always @(segment_count_i, band_i, run_i) begin
    if (loaded) begin
      advance();
      adopt();
      if (run_i && phase >= 0.5) phase -= 0.5 * $floor(phase / 0.5);
      schedule();
    end
  end

  always_comb frequency_o = loaded ? ring_frequency(int'(band_i), vctrl_i) : 0.0;

endmodule

// Tri-state phase and frequency detector with its reset delay.
module lahfwd_model_detector (
  input  logic reference_i,
  input  logic feedback_i,
  input  logic reset_i,
  output logic up_o,
  output logic down_o,
  output real  phase_error_o,     // feedback edge less reference edge, s
  output int   cycles_o           // completed up/down pairs
);
  timeunit 1ns;
  timeprecision 1fs;
  import lahfwd_model_pkg::*;

  real reference_time, feedback_time;
  bit  clearing = 0;

  initial begin
    load();
    up_o = 0;
    down_o = 0;
    phase_error_o = 0.0;
    cycles_o = 0;
  end

  always @(posedge reference_i) begin
    if (!reset_i && !clearing && !up_o) begin
      reference_time = now();
      up_o = 1;
    end
  end

  always @(posedge feedback_i) begin
    if (!reset_i && !clearing && !down_o) begin
      feedback_time = now();
      down_o = 1;
    end
  end

  // Edges that arrive while the reset pulse is in flight are lost, as in the cell.
  always @(up_o, down_o) begin
    if (up_o && down_o && !clearing) begin
      clearing = 1;
      phase_error_o = feedback_time - reference_time;
      cycles_o = cycles_o + 1;
      #(pfd_reset * 1.0e9);
      up_o = 0;
      down_o = 0;
      clearing = 0;
    end
  end

  always @(reset_i) begin
    if (reset_i) begin
      up_o = 0;
      down_o = 0;
    end
  end

endmodule

// Counts high pulses of a clock that are shorter than a share of its period.
module lahfwd_runt_monitor #(
  parameter real Share = 0.4
) (
  input  logic clock_i,
  input  real  frequency_i,  // Hz, the clock's rate at the time
  output int   runts_o
);
  timeunit 1ns;
  timeprecision 1fs;

  realtime rise = 0.0;

  initial runts_o = 0;

  always @(posedge clock_i) rise = $realtime;

  always @(negedge clock_i) begin
    if (frequency_i > 0.0 && ($realtime - rise) * 1.0e-9 < Share / frequency_i) begin
      runts_o++;
      $display("runt pulse of %.1f ps at %.3f us", ($realtime - rise) * 1.0e3, $realtime * 1.0e-3);
    end
  end

endmodule

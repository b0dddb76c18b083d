// Worst period error of a gated clock, and how long it stays beyond a tolerance.
module lahfwd_period_monitor #(
  parameter real Tolerance = 2.0    // percent
) (
  input  logic clock_i,
  input  logic enable_i,            // gate enable, high while the clock may run
  input  logic watch_i,             // a rising edge starts a new measurement
  input  real  target_i,            // ns
  output real  worst_o,             // percent, either sign
  output real  span_o               // ns from the start of the first period beyond the tolerance to the end of the last
);
  timeunit 1ns;
  timeprecision 1fs;

  realtime rise = 0.0, fell = 0.0, rose = 0.0, started = 0.0, first = -1.0, last = -1.0;

  initial begin
    worst_o = 0.0;
    span_o = 0.0;
  end

  always @(posedge watch_i) begin
    started = $realtime;
    worst_o = 0.0;
    span_o = 0.0;
    first = -1.0;
    last = -1.0;
  end

  always @(negedge enable_i) fell = $realtime;

  always @(posedge enable_i) rose = $realtime;

  // A period counts only if it began after the watch did, and the enable was high from before its first edge to its last.
  always @(posedge clock_i) begin
    real error;
    if (watch_i && rise >= started && enable_i && fell < rise && rose < rise && target_i > 0.0) begin
      error = ($realtime - rise) / target_i * 100.0 - 100.0;
      if (error < 0.0) error = -error;
      if (error > worst_o) worst_o = error;
      if (error > Tolerance) begin
        if (first < 0.0) first = rise;
        last = $realtime;
        span_o = last - first;
      end
    end
    rise = $realtime;
  end

endmodule

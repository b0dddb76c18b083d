// Known periods for the period monitor: 1 ns nominal, a 20% long period, a run at 3% short, and a gated gap.
module period_monitor_tb;
  timeunit 1ns;
  timeprecision 1fs;

  logic clock = 1'b0, enable = 1'b1, watch = 1'b0;
  real  target = 1.0, worst, span;

  lahfwd_period_monitor u_monitor (
    .clock_i  (clock),
    .enable_i (enable),
    .watch_i  (watch),
    .target_i (target),
    .worst_o  (worst),
    .span_o   (span)
  );

  task automatic periods(int count, real length);
    repeat (count) begin
      clock = 1'b1;
      #(0.5 * length);
      clock = 1'b0;
      #(0.5 * length);
    end
  endtask

  initial begin
    periods(4, 1.5);  // before the watch, not counted
    watch = 1'b1;
    periods(10, 1.0);
    periods(1, 1.2);
    periods(5, 1.01);
    periods(3, 0.97);
    periods(10, 1.0);

    // A gap with the gate closed is no period.
    enable = 1'b0;
    #50;
    enable = 1'b1;
    periods(10, 1.0);
    $display("worst = %.3f", worst);
    $display("span = %.3f", span);
    $finish;
  end

endmodule

// Known pulses for the runt monitor: a 1 GHz clock with two high pulses under 40% of the period.
module runt_monitor_tb;
  timeunit 1ns;
  timeprecision 1fs;

  logic clock = 1'b0;
  real  frequency = 1.0e9;
  int   runts;

  lahfwd_runt_monitor u_monitor (
    .clock_i     (clock),
    .frequency_i (frequency),
    .runts_o     (runts)
  );

  task automatic pulse(real high_ps, real low_ps);
    clock = 1'b1;
    #(high_ps * 1.0e-3);
    clock = 1'b0;
    #(low_ps * 1.0e-3);
  endtask

  initial begin
    #1;
    pulse(500, 500);
    pulse(450, 550);
    pulse(350, 650);  // runt
    pulse(410, 590);
    pulse(390, 610);  // runt
    pulse(800, 100);  // a short low phase is no runt
    pulse(800, 200);

    // A stopped ring gives no period to judge against.
    frequency = 0.0;
    pulse(100, 900);
    $display("runts = %0d", runts);
    $finish;
  end

endmodule

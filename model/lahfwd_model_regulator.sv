// Power-good of the ring's regulator: high a fixed delay after the bias is enabled, low while it is off.
module lahfwd_model_regulator (
  input  logic bias_enable_i,
  input  real  pgood_delay_i,       // s
  output logic pgood_o
);
  timeunit 1ns;
  timeprecision 1fs;

  int generation = 0;

  // Each enable starts its own wait, and any later change of the enable voids it.
  task automatic settle(int mine);
    fork
      begin
        #(pgood_delay_i * 1.0e9);
        if (mine == generation && bias_enable_i) pgood_o = 1'b1;
      end
    join_none
  endtask

  initial begin
    pgood_o = 1'b0;
    #0;
    if (bias_enable_i) settle(generation);
  end

  always @(bias_enable_i) begin
    generation++;
    pgood_o = 1'b0;
    if (bias_enable_i) settle(generation);
  end

endmodule

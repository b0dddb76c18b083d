// Charge pump: the code's current with its up/down mismatch, and leakage out of vctrl at all times.
module lahfwd_model_pump (
  input  logic       up_i,
  input  logic       down_i,
  input  logic [2:0] icp_i,
  input  logic       freeze_i,
  input  logic       bias_enable_i,
  output real        current_o      // into vctrl, A
);
  timeunit 1ns;
  timeprecision 1fs;
  import lahfwd_model_pkg::*;

  real up_current, down_current;

  initial load();

  always_comb begin
    up_current = 0.0;
    down_current = 0.0;
    if (loaded && bias_enable_i && !freeze_i) begin
      up_current = up_i ? icp[icp_i] * (1.0 + 0.5 * pump_mismatch) : 0.0;
      down_current = down_i ? icp[icp_i] * (1.0 - 0.5 * pump_mismatch) : 0.0;
    end
    current_o = up_current - down_current - (loaded ? pump_leak : 0.0);
  end

endmodule

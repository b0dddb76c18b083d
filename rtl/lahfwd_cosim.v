// Wrapper for ngspice d_cosim with one input vector and one output vector.
module lahfwd_cosim (
  input  wire [15:0] in,
  output wire [22:0] out
);

  wire [3:0] band;
  wire [2:0] icp, program_count;
  wire [1:0] swallow, preset_select;
  wire       bypass, freeze, preset, bias_enable, pfd_reset, gate_enable, lock, lor, cal_fail;
  wire [7:0] unused_rdata;

  lahfwd_ctrl u_ctrl (
    .clk_ref_i       (in[0]),
    .clk_fb_i        (in[1]),
    .rst_ni          (in[14]),
    .pgood_i         (in[15]),
    .reg_we_i        (in[13]),
    .reg_addr_i      (in[12:10]),
    .reg_wdata_i     (in[9:2]),
    .reg_rdata_o     (unused_rdata),
    .band_o          (band),
    .icp_o           (icp),
    .program_o       (program_count),
    .swallow_o       (swallow),
    .bypass_o        (bypass),
    .freeze_o        (freeze),
    .preset_o        (preset),
    .preset_select_o (preset_select),
    .bias_enable_o   (bias_enable),
    .pfd_reset_o     (pfd_reset),
    .gate_enable_o   (gate_enable),
    .lock_o          (lock),
    .lor_o           (lor),
    .cal_fail_o      (cal_fail)
  );

  assign out = {band, icp, program_count, swallow, bypass, freeze, preset, preset_select,
                bias_enable, pfd_reset, gate_enable, lock, lor, cal_fail};

endmodule

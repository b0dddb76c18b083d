// Real-number model of the lahfwd loop: detector, pump, filter, ring, divider, output gate and regulator power-good.
module lahfwd_model (
  input  logic       ref_i,
  input  logic [3:0] band_i,
  input  logic [2:0] icp_i,
  input  logic [2:0] program_i,
  input  logic [1:0] swallow_i,
  input  logic       bypass_i,
  input  logic       freeze_i,
  input  logic       preset_i,
  input  logic [1:0] preset_select_i,
  input  logic       bias_enable_i,
  input  logic       pfd_reset_i,
  input  logic       gate_enable_i,
  input  logic       rst_ni,
  input  real        pgood_delay_i,     // s from bias enable to power good
  output logic       fb_o,
  output logic       clk_out_o,
  output real        vctrl_o,           // V
  output real        frequency_o,       // Hz
  output real        phase_error_o,     // s
  output logic       pgood_o
);
  timeunit 1ns;
  timeprecision 1fs;

  logic up, down, ring, run;
  real  current;
  real  segment_start, segment_vctrl, segment_vc1, segment_current;
  logic segment_held;
  int   segment_count;
  int   cycles;

  // Retimed and bypassed feedback share the fitted divider delay.
  logic unused_bypass;
  assign unused_bypass = bypass_i;

  // DETECTOR AND PUMP
  lahfwd_model_detector u_detector (
    .reference_i   (ref_i),
    .feedback_i    (fb_o),
    .reset_i       (pfd_reset_i),
    .up_o          (up),
    .down_o        (down),
    .phase_error_o (phase_error_o),
    .cycles_o      (cycles)
  );

  lahfwd_model_pump u_pump (
    .up_i          (up),
    .down_i        (down),
    .icp_i         (icp_i),
    .freeze_i      (freeze_i),
    .bias_enable_i (bias_enable_i),
    .current_o     (current)
  );

  // FILTER
  lahfwd_model_filter u_filter (
    .current_i         (current),
    .preset_i          (preset_i),
    .preset_select_i   (preset_select_i),
    .vctrl_o           (vctrl_o),
    .segment_start_o   (segment_start),
    .segment_vctrl_o   (segment_vctrl),
    .segment_vc1_o     (segment_vc1),
    .segment_current_o (segment_current),
    .segment_held_o    (segment_held),
    .segment_count_o   (segment_count)
  );

  // OSCILLATOR AND DIVIDER
  lahfwd_model_oscillator u_oscillator (
    .band_i            (band_i),
    .vctrl_i           (vctrl_o),
    .segment_start_i   (segment_start),
    .segment_vctrl_i   (segment_vctrl),
    .segment_vc1_i     (segment_vc1),
    .segment_current_i (segment_current),
    .segment_held_i    (segment_held),
    .segment_count_i   (segment_count),
    .run_i             (run),
    .ring_o            (ring),
    .frequency_o       (frequency_o)
  );

  lahfwd_model_divider u_divider (
    .band_i            (band_i),
    .program_i         (program_i),
    .swallow_i         (swallow_i),
    .segment_start_i   (segment_start),
    .segment_vctrl_i   (segment_vctrl),
    .segment_vc1_i     (segment_vc1),
    .segment_current_i (segment_current),
    .segment_held_i    (segment_held),
    .segment_count_i   (segment_count),
    .feedback_o        (fb_o)
  );

  // OUTPUT GATE
  lahfwd_model_gate u_gate (
    .ring_i   (ring),
    .enable_i (gate_enable_i),
    .rst_ni   (rst_ni),
    .clock_o  (clk_out_o),
    .run_o    (run)
  );

  // REGULATOR
  lahfwd_model_regulator u_regulator (
    .bias_enable_i (bias_enable_i),
    .pgood_delay_i (pgood_delay_i),
    .pgood_o       (pgood_o)
  );

endmodule

// Model bench of a cold start under the control logic, followed by an outage of the reference and relock.
module model_cold;
  timeunit 1ns;
  timeprecision 1fs;
  import lahfwd_model_pkg::*;

  localparam int StateBias = 1;
  localparam int StateBand = 2;
  localparam int StateKvco = 3;
  localparam int StateClose = 5;
  localparam int StateLocked = 6;

  logic       ref_clock = 0;
  logic       reference_on = 1;
  logic       rst_n = 0;
  logic       reg_we = 0;
  logic [2:0] reg_addr = 3'd3;
  logic [7:0] reg_wdata = '0;
  logic [7:0] reg_rdata;

  logic [3:0] band;
  logic [2:0] icp, program_code;
  logic [1:0] swallow, preset_select;
  logic       bypass, freeze, preset, bias_enable, pfd_reset, gate_enable;
  logic       lock, lor, cal_fail, fb, clk_out, pgood;
  real        vctrl, frequency, phase_error, pgood_delay;

  int  ratio, lock_limit, outage_cycles, relock_cycles, state, cycle;
  real period, search_max, returned;
  real bias_entered = -1.0, bias_left = -1.0;
  bit  watching = 0;

  lahfwd_ctrl u_ctrl (
    .clk_ref_i       (ref_clock),
    .clk_fb_i        (fb),
    .rst_ni          (rst_n),
    .pgood_i         (pgood),
    .reg_we_i        (reg_we),
    .reg_addr_i      (reg_addr),
    .reg_wdata_i     (reg_wdata),
    .reg_rdata_o     (reg_rdata),
    .band_o          (band),
    .icp_o           (icp),
    .program_o       (program_code),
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

  lahfwd_model u_model (
    .ref_i           (ref_clock),
    .band_i          (band),
    .icp_i           (icp),
    .program_i       (program_code),
    .swallow_i       (swallow),
    .bypass_i        (bypass),
    .freeze_i        (freeze),
    .preset_i        (preset),
    .preset_select_i (preset_select),
    .bias_enable_i   (bias_enable),
    .pfd_reset_i     (pfd_reset),
    .gate_enable_i   (gate_enable),
    .rst_ni          (rst_n),
    .pgood_delay_i   (pgood_delay),
    .fb_o            (fb),
    .clk_out_o       (clk_out),
    .vctrl_o         (vctrl),
    .frequency_o     (frequency),
    .phase_error_o   (phase_error),
    .pgood_o         (pgood)
  );

  // REFERENCE
  // The reference keeps its own grid through an outage, so it returns at an arbitrary phase to fb.
  initial begin
    load();
    period = 1.0 / fref;
    forever begin
      ref_clock = reference_on;
      #(0.5 * period * 1.0e9);
      ref_clock = 0;
      #(0.5 * period * 1.0e9);
    end
  end

  // REGISTER ACCESS
  task automatic write_register(logic [2:0] address, logic [7:0] data);
    @(negedge ref_clock);
    reg_addr = address;
    reg_wdata = data;
    reg_we = 1;
    @(negedge ref_clock);
    reg_we = 0;
    reg_addr = 3'd3;
  endtask

  task automatic read_register(logic [2:0] address, output logic [7:0] data);
    @(negedge ref_clock);
    reg_addr = address;
    #1;
    data = reg_rdata;
    reg_addr = 3'd3;
  endtask

  // SEARCH FREQUENCY
  always @(negedge ref_clock) begin
    if (reg_addr == 3'd3 && int'(reg_rdata[7:4]) != state && $test$plusargs("trace"))
      $display("state %0d at %.3f us, band %0d, icp %0d, vctrl %.3f V, %.4f GHz", reg_rdata[7:4], now() * 1.0e6,
               band, icp, vctrl, frequency * 1.0e-9);
    if (reg_addr == 3'd3) state = int'(reg_rdata[7:4]);
    if (reg_addr == 3'd3 && (state == StateBand || state == StateKvco) && frequency > search_max)
      search_max = frequency;
  end

  // FIRST BIAS
  // Taken from the sequencer itself, because a status read in the cycle of a register write returns that register.
  always @(negedge ref_clock) begin
    if (int'(u_ctrl.u_sequencer.state_q) == StateBias && bias_entered < 0.0) bias_entered = now();
    if (int'(u_ctrl.u_sequencer.state_q) != StateBias && bias_entered >= 0.0 && bias_left < 0.0) bias_left = now();
  end

  initial begin
    logic [7:0] status, codes, dcount;
    bit closed, flagged;
    real flag_time;
    if (!$value$plusargs("ratio=%d", ratio)) $fatal(1, "give +ratio=");
    if (!$value$plusargs("lock_limit=%d", lock_limit)) lock_limit = 8000;
    if (!$value$plusargs("outage_cycles=%d", outage_cycles)) outage_cycles = 0;
    if (!$value$plusargs("relock_cycles=%d", relock_cycles)) relock_cycles = 2500;
    search_max = 0.0;

    // The regulator's power-good delay has no default, because it sets how long BIAS lasts.
    if (!$value$plusargs("pgood_delay_s=%g", pgood_delay)) $fatal(1, "give +pgood_delay_s=");
    if (pgood_delay < 0.0) $fatal(1, "+pgood_delay_s must not be negative");

    // COLD START
    repeat (4) @(posedge ref_clock);
    rst_n = 1;
    repeat (4) @(posedge ref_clock);
    write_register(3'd1, 8'(ratio));
    write_register(3'd0, 8'h01);
    for (cycle = 0; cycle < lock_limit && !lock && !cal_fail; cycle++) @(posedge ref_clock);
    read_register(3'd3, status);
    read_register(3'd4, codes);
    read_register(3'd5, dcount);
    $display("cold_lock %0d", lock);
    $display("cold_cycles %0d", cycle);
    $display("cold_status %0d", status);
    $display("band %0d", codes[3:0]);
    $display("icp %0d", codes[6:4]);
    $display("dcount %0d", dcount);
    $display("search_max_hz %.6e", search_max);
    $display("vctrl_v %.6e", vctrl);
    if (bias_entered >= 0.0 && bias_left >= 0.0) $display("bias_s %.6e", bias_left - bias_entered);
    if (!lock) $finish;

    // OUTAGE AND RELOCK
    if (outage_cycles > 0) begin
      repeat (200) @(posedge ref_clock);
      @(negedge ref_clock);
      reference_on = 0;
      #(outage_cycles * period * 1.0e9);
      $display("outage_lor %0d", lor);
      $display("outage_vctrl_v %.6e", vctrl);
      reference_on = 1;
      @(posedge ref_clock);
      returned = now();
      watching = 1;

      // The lock flag is stale until the sequencer leaves HOLD, so it counts only once CLOSE has been seen.
      closed = 0;
      flagged = 0;
      flag_time = 0.0;
      for (cycle = 0; cycle < relock_cycles; cycle++) begin
        if (state == StateClose) closed = 1;
        if (!flagged && closed && lock && state == StateLocked) begin
          flagged = 1;
          flag_time = now() - returned;
        end
        if (cycle < relock_cycles - 1) @(posedge ref_clock);
      end

      // Stop before the next reference edge, so that every pair belongs to a recorded cycle.
      #(0.9 * period * 1.0e9);
      watching = 0;
      $display("relock_flag %0d", flagged);
      $display("relock_flag_s %.6e", flag_time);
    end
    $finish;
  end

  // DETECTOR PAIRS AFTER THE OUTAGE
  // Each completed up and down pair is given with its reference edge, in s from the returned edge.
  always @(u_model.cycles) begin
    if (watching)
      $display("pair %.6e %.6e", u_model.u_detector.reference_time - returned, phase_error);
  end

endmodule

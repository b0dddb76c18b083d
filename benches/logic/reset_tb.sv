// Reset test: every output of lahfwd_ctrl must be known from reset onwards.
module lahfwd_reset_tb;

  timeunit 1ns;
  timeprecision 1ps;

  localparam realtime ReferenceHalf = 10ns;
  localparam realtime FeedbackHalf  = 9.7ns;

  logic       clk_ref = 1'b0, clk_fb = 1'b0, fb_running = 1'b0;
  logic       rst_n;
  logic       pgood = 1'b0;
  logic       reg_we = 1'b0;
  logic [2:0] reg_addr = '0;
  logic [7:0] reg_wdata = '0;
  logic [7:0] reg_rdata;
  logic [3:0] band;
  logic [2:0] icp, program_count;
  logic [1:0] swallow, preset_select;
  logic       bypass, freeze, preset, bias_enable, pfd_reset, gate_enable, lock, lor, cal_fail;
  logic [31:0] outputs, unknown;
  logic       checking = 1'b0;

  lahfwd_ctrl u_dut (
    .clk_ref_i       (clk_ref),
    .clk_fb_i        (clk_fb),
    .rst_ni          (rst_n),
    .pgood_i         (pgood),
    .reg_we_i        (reg_we),
    .reg_addr_i      (reg_addr),
    .reg_wdata_i     (reg_wdata),
    .reg_rdata_o     (reg_rdata),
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

  assign outputs = {reg_rdata, band, icp, program_count, swallow, bypass, freeze, preset,
                    preset_select, bias_enable, pfd_reset, gate_enable, lock, lor, cal_fail};

  // CLOCKS
  always #(ReferenceHalf) clk_ref = !clk_ref;
  always #(FeedbackHalf) if (fb_running) clk_fb = !clk_fb;

  // CHECK
  // Every output bit is looked at each nanosecond once reset is asserted.
  initial unknown = '0;
  always #1ns begin
    if (checking) begin
      for (int i = 0; i < 32; i++) begin
        if ($isunknown(outputs[i])) begin
          unknown[i] = 1'b1;
        end
      end
    end
  end

  task automatic write(input logic [2:0] address, input logic [7:0] data);
    @(negedge clk_ref);
    reg_we    = 1'b1;
    reg_addr  = address;
    reg_wdata = data;
    @(negedge clk_ref);
    reg_we = 1'b0;
  endtask

  initial begin
    rst_n = 1'b1;
    #3ns;
    rst_n = 1'b0;
    #1ns;
    checking = 1'b1;

    // Reset with the feedback clock still
    #200ns;
    fb_running = 1'b1;
    #100ns;
    rst_n = 1'b1;

    // Calibration from the default registers, reading every address, with pgood rising in BIAS
    write(3'd1, 8'd20);
    write(3'd0, 8'h01);
    for (int cycle = 0; cycle < 2000; cycle++) begin
      @(negedge clk_ref);
      reg_addr = 3'(cycle);
      if (cycle == 100) pgood = 1'b1;
    end

    // A second reset in the middle of a run, with pgood falling as the bias stops and rising again,
    // off the reference edges
    rst_n = 1'b0;
    #3ns;
    pgood = 1'b0;
    #200ns;
    rst_n = 1'b1;
    #1013ns;
    pgood = 1'b1;
    #2us;

    checking = 1'b0;
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule

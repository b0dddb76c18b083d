// Model bench started in lock, with reference edges read from a stimulus file.
module model_locked;
  timeunit 1ns;
  timeprecision 1fs;
  import lahfwd_model_pkg::*;

  localparam int MaxCycles = 4096;

  logic       ref_clock = 0;
  logic [3:0] band;
  logic [2:0] icp, program_code;
  logic [1:0] swallow;
  logic       freeze = 1, preset = 1, detector_reset = 1;
  logic       fb, clk_out, pgood;    // no logic here, so pgood is not used
  real        vctrl, frequency, phase_error;

  real offsets [MaxCycles];
  int  cycles, value;
  real settle;

  lahfwd_model dut (
    .ref_i           (ref_clock),
    .band_i          (band),
    .icp_i           (icp),
    .program_i       (program_code),
    .swallow_i       (swallow),
    .bypass_i        (1'b0),
    .freeze_i        (freeze),
    .preset_i        (preset),
    .preset_select_i (2'd1),
    .bias_enable_i   (1'b1),
    .pfd_reset_i     (detector_reset),
    .gate_enable_i   (1'b0),
    .rst_ni          (1'b1),
    .pgood_delay_i   (0.0),
    .fb_o            (fb),
    .clk_out_o       (clk_out),
    .vctrl_o         (vctrl),
    .frequency_o     (frequency),
    .phase_error_o   (phase_error),
    .pgood_o         (pgood)
  );

  // STIMULUS
  function automatic void read_stimulus();
    string path;
    int file, count;
    real offset;
    if (!$value$plusargs("stimulus=%s", path)) $fatal(1, "no stimulus: give +stimulus=FILE");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open stimulus %s", path);
    cycles = 0;
    while (!$feof(file) && cycles < MaxCycles) begin
      count = $fscanf(file, "%g\n", offset);
      if (count != 1) break;
      offsets[cycles] = offset;
      cycles++;
    end
    $fclose(file);
    if (cycles < 2) $fatal(1, "stimulus %s holds fewer than two reference edges", path);
  endfunction

  initial begin
    real period, first;
    load();
    read_stimulus();
    if (!$value$plusargs("band=%d", value)) $fatal(1, "give +band=");
    band = 4'(value);
    if (!$value$plusargs("icp=%d", value)) $fatal(1, "give +icp=");
    icp = 3'(value);
    if (!$value$plusargs("program=%d", value)) $fatal(1, "give +program=");
    program_code = 3'(value);
    if (!$value$plusargs("swallow=%d", value)) $fatal(1, "give +swallow=");
    swallow = 2'(value);
    period = 1.0 / fref;

    // Hold the preset until an fb edge, then line the reference up with the next one.
    #(4.0 * period * 1.0e9);
    @(posedge fb);
    first = now() + period;
    #(0.25 * period * 1.0e9);
    preset = 0;
    freeze = 0;
    detector_reset = 0;
    for (int k = 0; k < cycles; k++) begin
      #((first + k * period + offsets[k] - now()) * 1.0e9);
      ref_clock = 1;
      #(0.5 * period * 1.0e9);
      ref_clock = 0;
    end
    #(period * 1.0e9);
    $display("done cycles %0d", dut.cycles);
    $finish;
  end

  always @(posedge fb) if ($test$plusargs("trace")) $display("fb %.4f", $realtime);
  always @(posedge ref_clock) if ($test$plusargs("trace")) $display("ref %.4f", $realtime);

  // RESULTS
  always @(dut.cycles) $display("error %0d %.6e %.6e %.6e", dut.cycles, phase_error, vctrl, frequency);

endmodule

// Control logic of the PLL: sequencer, lock and loss-of-reference detectors and registers.
module lahfwd_ctrl
  import lahfwd_pkg::*;
(
  input  logic       clk_ref_i,        // ref_in
  input  logic       clk_fb_i,         // fb, the divider output
  input  logic       rst_ni,
  input  logic       pgood_i,          // regulator power good, asynchronous

  // Register port, synchronous to ref_in
  input  logic       reg_we_i,
  input  logic [2:0] reg_addr_i,
  input  logic [7:0] reg_wdata_i,
  output logic [7:0] reg_rdata_o,

  // Analog controls
  output logic [3:0] band_o,
  output logic [2:0] icp_o,
  output logic [2:0] program_o,        // P
  output logic [1:0] swallow_o,        // S
  output logic       bypass_o,
  output logic       freeze_o,
  output logic       preset_o,
  output logic [1:0] preset_select_o,
  output logic       bias_enable_o,
  output logic       pfd_reset_o,
  output logic       gate_enable_o,

  // Status
  output logic       lock_o,
  output logic       lor_o,
  output logic       cal_fail_o
);

  logic                  rst_ref_n, rst_fb_n;
  logic [CountWidth-1:0] fb_gray, fb_count;
  logic [2:0]            reference_gray;
  logic                  lor, lor_seen, lock, lock_enable, closed;
  logic                  pgood, bias_timeout;
  logic                  start, stop, manual, manual_held, force_lock;
  logic                  retune, retune_q, ratio_write, search_start;
  logic [7:0]            ratio, dcount;
  logic [3:0]            band_override;
  logic [2:0]            icp_override;
  state_e                state;
  logic                  freeze, preset, pfd_reset, gate_enable;
  logic [1:0]            preset_select;

  // RESETS
  lahfwd_reset_sync u_reset_ref (
    .clk_i  (clk_ref_i),
    .rst_ni,
    .rst_no (rst_ref_n)
  );

  lahfwd_reset_sync u_reset_fb (
    .clk_i  (clk_fb_i),
    .rst_ni,
    .rst_no (rst_fb_n)
  );

  // FEEDBACK EDGE COUNT
  lahfwd_gray_counter #(.Width(CountWidth)) u_fb_counter (
    .clk_i  (clk_fb_i),
    .rst_ni (rst_fb_n),
    .gray_o (fb_gray)
  );

  lahfwd_count_sampler #(.Width(CountWidth)) u_fb_sampler (
    .clk_i   (clk_ref_i),
    .rst_ni  (rst_ref_n),
    .gray_i  (fb_gray),
    .count_o (fb_count)
  );

  lahfwd_lock_detector u_lock_detector (
    .clk_i    (clk_ref_i),
    .rst_ni   (rst_ref_n),
    .enable_i (lock_enable),
    .count_i  (fb_count),
    .lock_o   (lock)
  );

  // LOSS OF REFERENCE
  // A three-bit Gray count stands in for the reference toggle, so that an fb
  // slower than half the reference during band search still sees it move.
  lahfwd_gray_counter #(.Width(3)) u_reference_counter (
    .clk_i  (clk_ref_i),
    .rst_ni (rst_ref_n),
    .gray_o (reference_gray)
  );

  // A toggle on the same edge as the new codes tells the detector that the fb rate may have moved.
  always_ff @(posedge clk_ref_i or negedge rst_ref_n) begin
    if (!rst_ref_n) begin
      retune_q <= 1'b0;
    end else if (retune || ratio_write) begin
      retune_q <= !retune_q;
    end
  end

  lahfwd_lor_detector u_lor_detector (
    .clk_i          (clk_fb_i),
    .rst_ni         (rst_fb_n),
    .reference_i    (reference_gray),
    .retune_i       (retune_q),
    .search_start_i (search_start),
    .manual_i       (manual_held),
    .closed_i       (closed),
    .acknowledge_i  (lor_seen),
    .lor_o          (lor)
  );

  lahfwd_sync u_lor_sync (
    .clk_i  (clk_ref_i),
    .rst_ni (rst_ref_n),
    .d_i    (lor),
    .q_o    (lor_seen)
  );

  // REGULATOR POWER GOOD
  lahfwd_sync u_pgood_sync (
    .clk_i  (clk_ref_i),
    .rst_ni (rst_ref_n),
    .d_i    (pgood_i),
    .q_o    (pgood)
  );

  // REGISTERS
  lahfwd_regs u_regs (
    .clk_i           (clk_ref_i),
    .rst_ni          (rst_ref_n),
    .reg_we_i,
    .reg_addr_i,
    .reg_wdata_i,
    .reg_rdata_o,
    .state_i         (state),
    .lock_i          (lock_o),
    .lor_i           (lor_seen || lor),
    .band_i          (band_o),
    .icp_i           (icp_o),
    .dcount_i        (dcount),
    .pgood_i         (pgood),
    .bias_timeout_i  (bias_timeout),
    .start_o         (start),
    .stop_o          (stop),
    .bypass_o,
    .manual_o        (manual),
    .manual_held_o   (manual_held),
    .force_o         (force_lock),
    .ratio_o         (ratio),
    .ratio_write_o   (ratio_write),
    .band_override_o (band_override),
    .icp_override_o  (icp_override)
  );

  // SEQUENCER
  lahfwd_sequencer u_sequencer (
    .clk_i           (clk_ref_i),
    .rst_ni          (rst_ref_n),
    .start_i         (start),
    .stop_i          (stop),
    .manual_i        (manual),
    .force_i         (force_lock),
    .band_override_i (band_override),
    .icp_override_i  (icp_override),
    .count_i         (fb_count),
    .lock_i          (lock),
    .lor_i           (lor_seen),
    .pgood_i         (pgood),
    .state_o         (state),
    .band_o,
    .icp_o,
    .dcount_o        (dcount),
    .bias_enable_o,
    .freeze_o        (freeze),
    .preset_o        (preset),
    .preset_select_o (preset_select),
    .pfd_reset_o     (pfd_reset),
    .gate_enable_o   (gate_enable),
    .lock_enable_o   (lock_enable),
    .closed_o        (closed),
    .retune_o        (retune),
    .search_start_o  (search_start),
    .bias_timeout_o  (bias_timeout)
  );

  // OUTPUTS
  // The fb-domain flag freezes the pump, holds the detector in reset, holds vctrl
  // at the 0.50 VDD preset, gates the output and clears lock directly, because
  // the reference domain stops with ref_in.
  assign freeze_o        = freeze || lor;
  assign pfd_reset_o     = pfd_reset || lor;
  assign preset_o        = preset || lor;
  assign preset_select_o = lor ? PresetMiddle : preset_select;
  assign gate_enable_o   = gate_enable && !lor;

  // N is 16 to 24, so its top bits are always zero
  logic unused_ratio;
  assign unused_ratio = ^ratio[7:5];

  assign program_o  = ratio[4:2];
  assign swallow_o  = ratio[1:0];
  assign lock_o     = lock && !lor;
  assign lor_o      = lor;
  assign cal_fail_o = state == StateFail;

endmodule

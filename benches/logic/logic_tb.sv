// Self-checking bench of the control logic, closed around the real-number model.
module lahfwd_logic_tb;
  timeunit 1ns;
  timeprecision 1fs;
  import lahfwd_pkg::*;
  import lahfwd_model_pkg::*;

  localparam int    Window       = 128;  // reference cycles a count
  localparam int    CalibrateMax = 6000;  // reference cycles from start to LOCKED or FAIL
  localparam real   RelockMax    = 15.0e-6;
  localparam real   RuntShare    = 0.4;
  localparam real   StopPeriods  = 8.0;   // reference periods from the last edge to a still output
  localparam real   SlipTolerance = 2.0;  // percent of the output period
  localparam int    BiasCycles   = 32;    // least time in BIAS
  localparam int    BiasTimeout  = 1024;  // reference cycles in BIAS without pgood before FAIL
  localparam int    BiasMax      = BiasTimeout + 8;

  // CONNECTIONS
  logic       ref_clock = 1'b0, rst_n = 1'b0;
  logic       reg_we = 1'b0;
  logic [2:0] reg_addr = AddressStatus;
  logic [7:0] reg_wdata = '0, reg_rdata;
  logic [3:0] band;
  logic [2:0] icp, program_count;
  logic [1:0] swallow, preset_select;
  logic       bypass, freeze, preset, bias_enable, pfd_reset, gate_enable;
  logic       lock, lor, cal_fail, fb, clk_out, pgood;
  real        vctrl, frequency, phase_error, pgood_delay;

  // BENCH STATE
  string      scenario;
  int         failures = 0, runts, seed = 1;
  real        period, jitter = 0.0, last_reference = 0.0, lor_worst = -1.0;
  real        last_clk_rise = 0.0, search_max = 0.0, lor_rise = -1.0;
  bit         reference_on = 1'b1;
  int         skipped_edges = 0, unreset_freezes = 0, false_flags = 0;
  real        lor_state_worst [string];
  real        slip_worst, slip_span, slip_target = 0.0;
  bit         slip_watch = 1'b0, slip_measured = 1'b0;
  int         current_ratio = 24;
  logic [7:0] expected_dcount;
  logic [2:0] expected_code;
  logic       expected_valid;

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

  lahfwd_model u_model (
    .ref_i           (ref_clock),
    .band_i          (band),
    .icp_i           (icp),
    .program_i       (program_count),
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

  lahfwd_trim_table u_expected_trim (
    .dcount_i (expected_dcount),
    .code_o   (expected_code),
    .valid_o  (expected_valid)
  );

  // REFERENCE
  // Edges sit on a fixed grid plus seeded jitter, and the grid runs on through an outage.
  initial begin
    real ideal, offset;
    load();
    period = 1.0 / fref;
    ideal = period;
    forever begin
      offset = (jitter > 0.0) ? jitter * real'($dist_normal(seed, 0, 1000)) / 1000.0 : 0.0;
      #((ideal + offset - now()) * 1.0e9);
      if (reference_on && skipped_edges > 0) begin
        skipped_edges--;
      end else if (reference_on) begin
        ref_clock = 1'b1;
        last_reference = now();
      end
      #(0.5 * period * 1.0e9);
      ref_clock = 1'b0;
      ideal += period;
    end
  end

  // OUTPUT MONITORS
  lahfwd_runt_monitor #(.Share(RuntShare)) u_runt_monitor (
    .clock_i     (clk_out),
    .frequency_i (frequency),
    .runts_o     (runts)
  );

  // A flag raised while the reference runs is false.
  always @(posedge lor) begin
    lor_rise = now();
    if (reference_on && skipped_edges == 0 && now() - last_reference < 1.5 * period) begin
      false_flags++;
      if (false_flags <= 4) begin
        $display("check failed at %.3f us: loss-of-reference flag with the reference running (state %0d)",
                 now() * 1.0e6, u_ctrl.u_sequencer.state_q);
      end
    end
  end

  // The detector must be held in reset whenever the pump is frozen.
  always @(freeze, pfd_reset, posedge fb, posedge ref_clock) begin
    #0.001;
    if (rst_n && freeze && !pfd_reset) begin
      unreset_freezes++;
      if (unreset_freezes <= 4) begin
        $display("check failed at %.3f us: freeze without pfd_reset", now() * 1.0e6);
      end
    end
  end

  // BIAS MONITOR
  // Every BIAS that goes on to BAND or CLOSE has lasted at least 32 cycles and ends at least two
  // periods after pgood rose (the synchroniser). One that ends in FAIL has lasted the whole time-out
  // with pgood low.
  real    pgood_rise = -1.0, bias_left = -1.0;
  int     bias_count = 0, bias_last_cycles = 0;
  state_e bias_previous = StateIdle, bias_next = StateIdle;

  always @(posedge pgood) pgood_rise = now();
  always @(negedge pgood) pgood_rise = -1.0;

  always @(negedge ref_clock) begin
    state_e current;
    current = state();
    if (current == StateBias) begin
      if (bias_previous != StateBias) bias_count = 0;
      bias_count++;
    end else if (bias_previous == StateBias) begin
      bias_last_cycles = bias_count;
      bias_left = now();
      bias_next = current;
      if (current inside {StateBand, StateClose}) begin
        check(bias_count >= BiasCycles, $sformatf("BIAS left after %0d cycles", bias_count));
        check(pgood_rise >= 0.0 && now() - pgood_rise >= 2.0 * period,
              $sformatf("BIAS left for state %0d without pgood through its synchroniser", current));
      end else if (current == StateFail) begin
        check(pgood_rise < 0.0 && bias_count >= BiasTimeout,
              $sformatf("BIAS failed after %0d cycles with pgood %0d", bias_count, pgood));
      end
    end
    bias_previous = current;
  end

  // Output periods after a missing reference edge, while the gate stays open
  lahfwd_period_monitor #(.Tolerance(SlipTolerance)) u_period_monitor (
    .clock_i  (clk_out),
    .enable_i (gate_enable),
    .watch_i  (slip_watch),
    .target_i (slip_target),
    .worst_o  (slip_worst),
    .span_o   (slip_span)
  );

  always @(posedge clk_out) last_clk_rise = now();

  always @(negedge ref_clock) begin
    if (u_ctrl.u_sequencer.state_q inside {StateBand, StateKvco} && frequency > search_max) begin
      search_max = frequency;
    end
  end

  // CHECKS
  function automatic void check(bit condition, string message);
    if (!condition) begin
      failures++;
      $display("check failed at %.3f us: %s", now() * 1.0e6, message);
    end
  endfunction

  function automatic state_e state();
    return state_e'(u_ctrl.u_sequencer.state_q);
  endfunction

  // IDLE and FAIL: bias on for the preset buffer, pump frozen, vctrl preset to 0.50 VDD, detector in reset, output gated
  function automatic void check_stopped(string where);
    check(bias_enable && freeze && preset && preset_select == PresetMiddle && pfd_reset && !gate_enable,
          $sformatf("%s: outputs are not those of a stopped loop", where));
  endfunction

  function automatic void check_locked(string where);
    check(lock && bias_enable && !freeze && !preset && !pfd_reset && gate_enable && !lor && !cal_fail,
          $sformatf("%s: outputs are not those of a locked loop", where));
  endfunction

  // REGISTER ACCESS
  task automatic write_register(logic [2:0] address, logic [7:0] data);
    @(negedge ref_clock);
    reg_addr  = address;
    reg_wdata = data;
    reg_we    = 1'b1;
    @(negedge ref_clock);
    reg_we   = 1'b0;
    reg_addr = AddressStatus;
  endtask

  task automatic read_register(logic [2:0] address, output logic [7:0] data);
    @(negedge ref_clock);
    reg_addr = address;
    #1;
    data     = reg_rdata;
    reg_addr = AddressStatus;
  endtask

  task automatic expect_err(bit wanted, string action);
    logic [7:0] status;
    read_register(AddressStatus, status);
    check(status[3] == wanted, $sformatf("%s: err reads %0d", action, status[3]));
  endtask

  task automatic cycles(int count);
    repeat (count) @(posedge ref_clock);
  endtask

  // Waits at most limit reference cycles for the state, and says whether it came.
  task automatic wait_state(state_e wanted, int limit, output bit reached);
    reached = 1'b0;
    for (int cycle = 0; cycle < limit && !reached; cycle++) begin
      @(posedge ref_clock);
      reached = state() == wanted;
    end
  endtask

  // COLD START
  task automatic cold_start(int ratio, string where);
    bit   reached;
    real  started, low, high, target;
    int   count_low, count_high;
    write_register(AddressRatio, 8'(ratio));
    write_register(AddressControl, 8'h01);
    started = now();
    search_max = 0.0;
    wait_state(StateLocked, CalibrateMax, reached);
    check(reached, $sformatf("%s: no lock at N = %0d within %0d cycles (state %0d)", where, ratio, CalibrateMax,
                             state()));
    if (!reached) return;
    $display("%s: N = %0d locked after %.2f us, band %0d, icp %0d, dcount %0d, search up to %.3f GHz", where,
             ratio, (now() - started) * 1.0e6, band, icp, u_ctrl.u_sequencer.dcount_q, search_max * 1.0e-9);

    // The chosen band must hold the target between 0.40 and 0.60 VDD.
    target = ratio * fref;
    low  = ring_frequency(int'(band), vpre[0]);
    high = ring_frequency(int'(band), vpre[2]);
    check(low <= target && target <= high,
          $sformatf("%s: band %0d spans %.3f to %.3f GHz, not %.3f GHz", where, band, low * 1.0e-9,
                    high * 1.0e-9, target * 1.0e-9));

    // The pump code must be the table's for the plant's exact counts, within a count.
    count_low  = int'($floor(Window * counted_frequency(low) / target));
    count_high = int'($floor(Window * counted_frequency(high) / target));
    expected_dcount = 8'(count_high - count_low);
    #1;
    check(expected_valid && (icp == expected_code || icp == expected_code + 1 || icp + 1 == expected_code),
          $sformatf("%s: icp %0d where the plant's dcount of %0d gives %0d", where, icp, expected_dcount,
                    expected_code));
    check_locked(where);
    check_output_rate(ratio, where);
  endtask

  task automatic check_output_rate(int ratio, string where);
    int edges = 0;
    real started = now();
    fork
      begin : counting
        forever begin
          @(posedge clk_out);
          edges++;
        end
      end
      cycles(20);
    join_any
    disable counting;
    check(edges >= 20 * ratio * 0.99 && edges <= 20 * ratio * 1.01,
          $sformatf("%s: %0d output edges in 20 reference cycles, not %0d within 1%%", where, edges, 20 * ratio));
  endtask

  // LOSS OF REFERENCE
  // Stops the reference and waits up to 20 periods for the flag (flagged < 0 if it never came)
  task automatic stop_reference(output real stopped, output real flagged);
    reference_on = 1'b0;
    stopped = last_reference;
    lor_rise = -1.0;
    for (int step = 0; step < 40 && lor_rise < 0.0; step++) begin
      #(0.5 * period * 1.0e9);
    end
    flagged = lor_rise;
  endtask

  task automatic outage(real length, string where);
    real  stopped, flagged, relocked, held_low, held_high;
    bit   reached, seen_hold;
    @(posedge ref_clock);
    #1;
    stop_reference(stopped, flagged);
    check(flagged > 0.0, $sformatf("%s: no loss-of-reference flag within 20 periods", where));

    // Gated, frozen and preset by the flag alone, and clk_out still from 8 periods on
    #((StopPeriods * period - (now() - stopped)) * 1.0e9);
    check(!gate_enable && freeze && pfd_reset && preset && preset_select == PresetMiddle,
          $sformatf("%s: flag does not gate, freeze, reset the detector and preset", where));
    check_status_lost(where);
    #(2.0 * period * 1.0e9);
    check(last_clk_rise < stopped + StopPeriods * period,
          $sformatf("%s: clk_out still runs %.1f periods after the last reference edge", where,
                    (last_clk_rise - stopped) / period));
    if (length > now() - stopped) begin
      #((length - (now() - stopped)) * 1.0e9);
    end
    check(vctrl > vpre[1] - 0.01 && vctrl < vpre[1] + 0.01,
          $sformatf("%s: vctrl at %.3f V after the outage, not held at %.3f V", where, vctrl, vpre[1]));
    check(last_clk_rise < stopped + StopPeriods * period,
          $sformatf("%s: clk_out ran during the outage", where));

    // Return: HOLD, then CLOSE and LOCKED
    reference_on = 1'b1;
    @(posedge ref_clock);
    relocked = now();
    seen_hold = 1'b0;
    reached = 1'b0;
    for (int cycle = 0; cycle < int'(RelockMax / period) && !reached; cycle++) begin
      @(posedge ref_clock);
      seen_hold |= state() == StateHold;
      reached = seen_hold && state() == StateLocked;
    end
    check(seen_hold, $sformatf("%s: HOLD not entered when the reference returned", where));
    check(reached, $sformatf("%s: no relock within %.0f us", where, RelockMax * 1.0e6));
    if (flagged > 0.0) begin
      $display("%s: flag %.2f periods after the last reference edge, relock in %.2f us", where,
               (flagged - stopped) / period, (now() - relocked) * 1.0e6);
      if ((flagged - stopped) / period > lor_worst) lor_worst = (flagged - stopped) / period;
    end
    check_locked(where);
  endtask

  // Lock low on the pin and in the status register, and lor set there, while the flag is up
  task automatic check_status_lost(string where);
    logic [7:0] status;
    reg_addr = AddressStatus;
    #1;
    status = reg_rdata;
    check(lor && !lock && !status[0] && status[1],
          $sformatf("%s: lor %0d, lock %0d, status %02h during the outage", where, lor, lock, status));
  endtask

  function automatic void record_latency(string name, real periods);
    if (!lor_state_worst.exists(name) || periods > lor_state_worst[name]) lor_state_worst[name] = periods;
    if (periods > lor_worst) lor_worst = periods;
  endfunction

  // An outage of 2 us from the next reference edge on, then the reference back
  task automatic state_outage(string name);
    real    stopped, flagged;
    state_e seen;
    @(posedge ref_clock);
    #1;
    seen = state();
    stop_reference(stopped, flagged);
    check(flagged > 0.0, $sformatf("%s: no loss-of-reference flag within 20 periods (state %0d, band %0d)", name,
                                   seen, band));
    if (flagged > 0.0) begin
      $display("%s: state %0d, band %0d, flag %.2f periods after the last reference edge", name, seen, band,
               (flagged - stopped) / period);
      record_latency(name, (flagged - stopped) / period);
      check(!gate_enable && freeze && pfd_reset && preset && preset_select == PresetMiddle,
            $sformatf("%s: flag does not gate, freeze, reset the detector and preset", name));
      check_status_lost(name);
    end
    #((2.0e-6 - (now() - stopped)) * 1.0e9);
    reference_on = 1'b1;
  endtask

  // Waits for the state, and on FAIL takes N = 16, which every plant of the bench reaches.
  task automatic reach(state_e wanted, string where);
    bit reached;
    for (int attempt = 0; attempt < 2; attempt++) begin
      for (int cycle = 0; cycle < CalibrateMax && state() != wanted; cycle++) begin
        @(posedge ref_clock);
        if (state() == StateFail) break;
      end
      if (state() != StateFail) break;
      $display("%s: FAIL at N = %0d, so N = 16 from here", where, current_ratio);
      current_ratio = 16;
      write_register(AddressRatio, 8'd16);
      write_register(AddressControl, 8'h01);
    end
    check(state() == wanted, $sformatf("%s: state %0d, not %0d", where, state(), wanted));
  endtask

  // One reference edge missing while LOCKED
  task automatic missing_edge();
    bit reached;
    @(posedge ref_clock);
    #1;
    check(state() == StateLocked && gate_enable, "missing edge: not LOCKED with the gate open");
    slip_target = 1.0e9 / (current_ratio * fref);
    slip_watch = 1'b1;
    skipped_edges = 1;
    #(10.0e-6 * 1.0e9);
    slip_watch = 1'b0;
    slip_measured = 1'b1;
    $display("missing edge: worst output period error %.2f%%, %.3f us beyond %.0f%% with the gate open, state %0d",
             slip_worst, slip_span * 1.0e-3, SlipTolerance, state());
    wait_state(StateLocked, CalibrateMax, reached);
  endtask

  // STOP
  task automatic stop(string where);
    bit reached;
    write_register(AddressControl, 8'h00);
    wait_state(StateIdle, 4, reached);
    check(reached, $sformatf("%s: clearing start does not enter IDLE", where));
    cycles(2);
    check_stopped($sformatf("%s, IDLE", where));
  endtask

  // SCENARIOS
  task automatic scenario_cold();
    int ratios [$];
    int value;
    if ($value$plusargs("ratio=%d", value)) ratios.push_back(value);
    else ratios = '{24, 16, 20};
    foreach (ratios[i]) begin
      cold_start(ratios[i], "cold start");
      stop("cold start");
    end
  endtask

  task automatic scenario_outage();
    real length;
    int  ratio;
    if (!$value$plusargs("ratio=%d", ratio)) ratio = 24;
    if (!$value$plusargs("outage_us=%g", length)) length = 2.0;
    cold_start(ratio, "outage");
    cycles(64);
    outage(length * 1.0e-6, "outage");
    cycles(64);
    outage(length * 1.0e-6, "second outage");
    stop("outage");
  endtask

  // A loss of reference during band search restarts from BIAS.
  task automatic scenario_early();
    bit     reached, restarted;
    state_e seen;
    write_register(AddressRatio, 8'd24);
    write_register(AddressControl, 8'h01);
    wait_state(StateBand, BiasMax, reached);
    cycles(300);
    @(posedge ref_clock);
    #1;
    reference_on = 1'b0;
    lor_rise = -1.0;
    #(2.0e-6 * 1.0e9);
    check(lor_rise > 0.0, "early: no loss-of-reference flag during band search");
    check(freeze && preset && !gate_enable, "early: flag does not freeze and preset");
    reference_on = 1'b1;
    restarted = 1'b0;
    reached = 1'b0;
    for (int cycle = 0; cycle < 16 && !restarted; cycle++) begin
      @(posedge ref_clock);
      seen = state();
      restarted = seen == StateBias;
      check(seen inside {StateBand, StateBias}, $sformatf("early: state %0d after the return", seen));
    end
    check(restarted, "early: the sequencer does not restart from BIAS");
    wait_state(StateLocked, CalibrateMax, reached);
    check(reached && band == 4'd5, $sformatf("early: state %0d and band %0d after the restart", state(), band));
    stop("early");
  endtask

  // An outage long enough for the pump's leakage to take an unheld vctrl to a rail
  task automatic scenario_hold();
    real length;
    if (!$value$plusargs("outage_us=%g", length)) length = 1000.0;
    length *= 1.0e-6;
    check(pump_leak * length / (c1 + c2) > vpre[1],
          "hold: the leakage would not reach a rail in this outage, so the case is wrong");
    cold_start(24, "hold");
    cycles(64);
    outage(length, "hold");
    stop("hold");
  endtask

  task automatic scenario_jitter();
    real  total = 0.0, offset;
    int   samples = 0;
    if (!$value$plusargs("jitter_ps=%g", jitter)) jitter = 20.0;
    if (!$value$plusargs("offset_ps=%g", offset)) offset = 0.0;
    jitter *= 1.0e-12;
    cold_start(24, "jitter");
    for (int cycle = 0; cycle < 16 * 32; cycle++) begin
      @(posedge ref_clock);
      if (!lock || state() != StateLocked) begin
        check(1'b0, "jitter: lock lost");
        break;
      end
      if (cycle >= 8 * 32) begin
        total += phase_error;
        samples++;
      end
    end

    // The plant's leakage must give the static offset that this case is about.
    if (samples > 0) begin
      $display("jitter: mean phase error %.1f ps", total / samples * 1.0e12);
      check((offset >= 0.0) == (total >= 0.0) && total / samples - offset * 1.0e-12 < 25.0e-12 &&
            offset * 1.0e-12 - total / samples < 25.0e-12,
            $sformatf("jitter: mean phase error %.1f ps, not %.0f ps", total / samples * 1.0e12, offset));
    end
    stop("jitter");
  endtask

  task automatic scenario_fail();
    bit reached;
    logic [7:0] status;

    // No band may hold 1.2 GHz between 0.40 and 0.60 VDD in this plant.
    for (int candidate = 0; candidate < 16; candidate++) begin
      check(ring_frequency(candidate, vpre[2]) < 24 * fref || ring_frequency(candidate, vpre[0]) > 24 * fref,
            $sformatf("fail: band %0d reaches the target, so the case is wrong", candidate));
    end
    write_register(AddressRatio, 8'd24);
    write_register(AddressControl, 8'h01);
    wait_state(StateFail, CalibrateMax, reached);
    check(reached, $sformatf("fail: state %0d, not FAIL", state()));
    cycles(2);
    check(cal_fail, "fail: cal_fail not set");
    check_stopped("FAIL");
    read_register(AddressStatus, status);
    check(status[2] && status[7:4] == StateFail, $sformatf("fail: status reads %02h", status));
    read_register(AddressSupply, status);
    check(status == 8'h01, $sformatf("fail: supply register reads %02h, not pgood without a time-out", status));

    // Setting start again in FAIL begins at BIAS.
    write_register(AddressControl, 8'h01);
    wait_state(StateBias, 4, reached);
    check(reached, "fail: start in FAIL does not begin at BIAS");
    wait_state(StateFail, CalibrateMax, reached);
    check(reached, "fail: the second calibration does not fail");

    // Registers are writable in FAIL, and a reachable N then locks.
    write_register(AddressRatio, 8'd16);
    expect_err(1'b0, "N written in FAIL");
    check(program_count == 3'd4 && swallow == 2'd0, "fail: N = 16 not taken in FAIL");
    cold_start(16, "after FAIL");
    stop("after FAIL");
  endtask

  task automatic scenario_registers();
    bit         reached, strayed;
    logic [7:0] value;
    logic [7:0] wrong_ratios [5] = '{8'd15, 8'd25, 8'd0, 8'd255, 8'd31};
    state_e     previous_state;

    // Reset values and IDLE
    read_register(AddressRatio, value);
    check(value == RatioReset, $sformatf("registers: N resets to %0d", value));
    check(state() == StateIdle, "registers: not IDLE after reset");
    check_stopped("after reset");

    // N out of range
    foreach (wrong_ratios[i]) begin
      automatic logic [7:0] wrong = wrong_ratios[i];
      write_register(AddressRatio, wrong);
      expect_err(1'b1, $sformatf("N = %0d", wrong));
      read_register(AddressRatio, value);
      check(value == RatioReset, $sformatf("registers: N = %0d taken", wrong));
    end
    write_register(AddressRatio, 8'd20);
    expect_err(1'b0, "N = 20");
    read_register(AddressRatio, value);
    check(value == 8'd20 && program_count == 3'd5 && swallow == 2'd0, "registers: N = 20 not taken");

    // Read-only and unused addresses
    for (int address = 3; address < 8; address++) begin
      write_register(3'(address), 8'hff);
      expect_err(1'b1, $sformatf("write to address %0d", address));
      write_register(AddressOverrides, 8'h00);
      expect_err(1'b0, "accepted write after a refusal");
    end

    // Force without manual is not honoured.
    write_register(AddressControl, 8'h09);
    cycles(2);
    check(state() == StateBias, $sformatf("registers: force alone gives state %0d, not BIAS", state()));
    check(!gate_enable && bias_enable && freeze && preset && pfd_reset, "registers: BIAS outputs");

    // Writes while running are refused.
    wait_state(StateBand, BiasMax, reached);
    previous_state = state();
    write_register(AddressRatio, 8'd16);
    expect_err(1'b1, "N written while running");
    check(program_count == 3'd5, "registers: N changed while running");
    write_register(AddressOverrides, 8'h35);
    expect_err(1'b1, "overrides written while running");
    read_register(AddressOverrides, value);
    check(value == 8'h00, "registers: overrides changed while running");
    write_register(AddressControl, 8'h03);
    expect_err(1'b1, "control written while running");
    check(!bypass, "registers: bypass changed while running");
    check(state() == previous_state, "registers: a refused write moved the sequencer");

    // Clearing start is always accepted.
    stop("registers");
    expect_err(1'b0, "clearing start");

    // Manual with force: LOCKED at once with the output on, and held there
    write_register(AddressOverrides, 8'h35);
    write_register(AddressControl, 8'h0d);
    wait_state(StateLocked, 4, reached);
    check(reached, "registers: manual with force does not enter LOCKED at once");
    check(band == 4'd5 && icp == 3'd3 && gate_enable && !freeze && !preset && !pfd_reset,
          "registers: forced LOCKED outputs");
    strayed = 1'b0;
    for (int cycle = 0; cycle < 8 * 32; cycle++) begin
      @(posedge ref_clock);
      strayed |= state() != StateLocked;
    end
    check(!strayed, "registers: forced LOCKED strayed");
    write_register(AddressRatio, 8'd16);
    expect_err(1'b1, "N written while LOCKED");
    stop("forced");

    // Manual without force: band search skipped, codes from register 2
    write_register(AddressControl, 8'h05);
    wait_state(StateClose, 40, reached);
    check(reached, "registers: manual does not go from BIAS to CLOSE");
    strayed = 1'b0;
    for (int cycle = 0; cycle < CalibrateMax && state() != StateLocked; cycle++) begin
      @(posedge ref_clock);
      strayed |= state() inside {StateBand, StateKvco, StateTrim};
    end
    check(!strayed, "registers: manual ran the band search");
    check(state() == StateLocked && band == 4'd5 && icp == 3'd3, "registers: manual codes do not lock");
    stop("manual");

    // Bypass written in IDLE
    write_register(AddressControl, 8'h02);
    check(bypass, "registers: bypass not taken in IDLE");
    write_register(AddressControl, 8'h00);

    // Manual codes in IDLE: the override band and pump code, loop still stopped
    write_register(AddressOverrides, 8'h26);
    write_register(AddressControl, 8'h04);
    cycles(2);
    check(state() == StateIdle && band == 4'd6 && icp == 3'd2, $sformatf(
          "registers: IDLE with manual codes runs band %0d and code %0d, not 6 and 2", band, icp));
    check_stopped("IDLE with manual codes");
    write_register(AddressControl, 8'h00);
  endtask

  // A CLOSE that never locks: one recalibration, then FAIL
  // An outage in each state, with BAND and BIAS also just after a band change
  task automatic scenario_states();
    int  ratio;
    if (!$value$plusargs("ratio=%d", ratio)) ratio = 24;
    current_ratio = ratio;
    write_register(AddressRatio, 8'(ratio));
    write_register(AddressControl, 8'h01);

    reach(StateBias, "states");
    cycles(16);
    state_outage("bias");

    reach(StateBand, "states");
    for (int cycle = 0; cycle < 2 * Window + 8 && band == 4'd8; cycle++) @(posedge ref_clock);
    state_outage("band");
    for (int cycle = 0; cycle < 64 && !(state() == StateBias && band == 4'd8); cycle++) @(posedge ref_clock);
    state_outage("bias");

    reach(StateBand, "states");
    cycles(200);
    state_outage("band");

    reach(StateKvco, "states");
    cycles(200);
    state_outage("kvco");

    reach(StateTrim, "states");
    cycles(64);
    state_outage("trim");

    reach(StateClose, "states");
    cycles(32);
    state_outage("close");

    for (int cycle = 0; cycle < 64 && !(state() == StateHold && !lor); cycle++) @(posedge ref_clock);
    check(state() == StateHold && !lor, "states: no HOLD with the flag cleared after the CLOSE outage");
    state_outage("hold");

    reach(StateLocked, "states");
    cycles(64);
    state_outage("locked");
    for (int cycle = 0; cycle < 64 && state() != StateHold; cycle++) @(posedge ref_clock);
    reach(StateLocked, "states");
    cycles(64);
    missing_edge();
    stop("states");
  endtask

  task automatic scenario_timeout();
    bit reached;
    write_register(AddressRatio, 8'd24);
    write_register(AddressOverrides, 8'h3f);
    write_register(AddressControl, 8'h05);
    wait_state(StateClose, BiasMax, reached);
    wait_state(StateBias, 2100, reached);
    check(reached, "timeout: CLOSE does not time out into a recalibration");

    // pgood is already high, so the second BIAS lasts its 32 cycles alone.
    wait_state(StateClose, 40, reached);
    check(reached && bias_last_cycles == BiasCycles,
          $sformatf("timeout: the recalibration's BIAS took %0d cycles with pgood high", bias_last_cycles));
    wait_state(StateFail, 2100, reached);
    check(reached, "timeout: the second CLOSE timeout does not enter FAIL");
    check(cal_fail, "timeout: cal_fail not set");
    stop("timeout");
  endtask

  // pgood late but inside the time-out: BIAS waits for it and the start still locks
  task automatic scenario_late();
    logic [7:0] supply;
    real        wait_periods;
    check(pgood_delay > 0.5 * BiasTimeout * period && pgood_delay < (BiasTimeout - 64) * period,
          "late: pgood is not late and inside the time-out, so the case is wrong");
    read_register(AddressSupply, supply);
    check(!pgood && supply == 8'h00, $sformatf("late: supply register reads %02h before pgood", supply));
    cold_start(24, "late");
    check(bias_next == StateBand && bias_last_cycles > BiasTimeout / 2,
          $sformatf("late: BIAS took %0d cycles and went to state %0d", bias_last_cycles, bias_next));
    wait_periods = (bias_left - pgood_rise) / period;
    check(wait_periods >= 2.0 && wait_periods <= 4.0,
          $sformatf("late: BIAS ended %.2f periods after pgood, not 2 to 4", wait_periods));
    $display("late: pgood %.2f us after the bias enable, BIAS %0d cycles, left %.2f periods after pgood",
             pgood_delay * 1.0e6, bias_last_cycles, wait_periods);
    read_register(AddressSupply, supply);
    check(supply == 8'h01, $sformatf("late: supply register reads %02h in LOCKED", supply));
    stop("late");
  endtask

  // pgood never rises: FAIL with cal_fail after the time-out, and again on the next start
  task automatic scenario_never();
    bit         reached;
    logic [7:0] value;
    real        started;
    check(pgood_delay > 100.0 * BiasMax * period, "never: pgood would rise during the run, so the case is wrong");
    write_register(AddressRatio, 8'd24);
    write_register(AddressControl, 8'h01);
    started = now();
    wait_state(StateFail, BiasTimeout + BiasCycles, reached);
    check(reached, $sformatf("never: state %0d, not FAIL, %0d cycles after start", state(),
                             BiasTimeout + BiasCycles));
    check(bias_next == StateFail && bias_last_cycles == BiasTimeout,
          $sformatf("never: BIAS took %0d cycles before state %0d", bias_last_cycles, bias_next));
    $display("never: FAIL %.0f cycles after the start write, BIAS %0d cycles", (now() - started) / period,
             bias_last_cycles);
    cycles(2);
    check(cal_fail, "never: cal_fail not set");
    check_stopped("never, FAIL");
    read_register(AddressStatus, value);
    check(value[2] && !value[0] && value[7:4] == StateFail, $sformatf("never: status reads %02h", value));
    read_register(AddressSupply, value);
    check(value == 8'h02, $sformatf("never: supply register reads %02h, not the time-out without pgood", value));

    // A new start clears the time-out bit and waits again.
    write_register(AddressControl, 8'h01);
    wait_state(StateBias, 4, reached);
    check(reached, "never: start in FAIL does not begin at BIAS");
    read_register(AddressSupply, value);
    check(value == 8'h00, $sformatf("never: supply register reads %02h in the second BIAS", value));
    wait_state(StateFail, BiasMax, reached);
    check(reached && bias_last_cycles == BiasTimeout, "never: the second start does not time out");

    // Clearing start keeps the reason.
    stop("never");
    read_register(AddressSupply, value);
    check(value == 8'h02, $sformatf("never: supply register reads %02h in IDLE", value));
  endtask

  // MAIN
  initial begin
    real limit;
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    if (!$value$plusargs("case=%s", scenario)) $fatal(1, "give +case=");
    if (!$value$plusargs("pgood_delay_us=%g", pgood_delay)) $fatal(1, "give +pgood_delay_us=");
    pgood_delay *= 1.0e-6;
    load();
    repeat (8) @(posedge ref_clock);
    check(!bias_enable && freeze && preset && pfd_reset && !gate_enable, "in reset: bias not off or loop not stopped");
    rst_n = 1'b1;
    repeat (4) @(posedge ref_clock);
    check_stopped("after reset");

    case (scenario)
      "cold":      scenario_cold();
      "outage":    scenario_outage();
      "jitter":    scenario_jitter();
      "fail":      scenario_fail();
      "registers": scenario_registers();
      "timeout":   scenario_timeout();
      "hold":      scenario_hold();
      "early":     scenario_early();
      "states":    scenario_states();
      "late":      scenario_late();
      "never":     scenario_never();
      default:     $fatal(1, "unknown case %s", scenario);
    endcase

    check(false_flags == 0, $sformatf("%0d false loss-of-reference flags", false_flags));
    check(unreset_freezes == 0, $sformatf("%0d checks found freeze without pfd_reset", unreset_freezes));
    $display("failures = %0d", failures);
    $display("runt_pulses = %0d", runts);
    if (lor_worst >= 0.0) $display("lor_periods = %.3f", lor_worst);
    foreach (lor_state_worst[name]) $display("lor_periods_%s = %.3f", name, lor_state_worst[name]);
    if (slip_measured) begin
      $display("missing_edge_error_pct = %.3f", slip_worst);
      $display("missing_edge_us = %.3f", slip_span * 1.0e-3);
    end
    $finish;
  end

endmodule

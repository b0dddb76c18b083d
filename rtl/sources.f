rtl/lahfwd_pkg.sv
rtl/lahfwd_sync.sv
rtl/lahfwd_reset_sync.sv
rtl/lahfwd_gray_counter.sv
rtl/lahfwd_count_sampler.sv
rtl/lahfwd_lock_detector.sv
rtl/lahfwd_lor_detector.sv
rtl/lahfwd_trim_table.sv
rtl/lahfwd_regs.sv
rtl/lahfwd_sequencer.sv
rtl/lahfwd_ctrl.sv

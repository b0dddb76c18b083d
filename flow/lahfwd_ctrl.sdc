# CLOCKS
# fb is constrained at the fastest rate that band search reaches (the highest
# band over N = 16 at ff_n40C_1v89), not at its 50 MHz in lock. The divider
# holds fb high for one prescaler cycle, at least 4 of its 16 ring periods, so
# the high phase is a quarter period and the rising-to-falling paths get 2.65 ns.
create_clock -name ref -period 20.0 [get_ports clk_ref_i]
create_clock -name fb -period 10.6 -waveform {0 2.65} [get_ports clk_fb_i]
set_clock_groups -asynchronous -group ref -group fb

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# REGISTER PORT
set_input_delay 4.0 -clock ref [get_ports {reg_we_i reg_addr_i[*] reg_wdata_i[*]}]
set_output_delay 4.0 -clock ref [get_ports {reg_rdata_o[*]}]

# RESET
# rst_ni reaches only the asynchronous clears of the two reset synchronisers.
# Their second flop holds a 0 when the clear lifts, so its release needs no
# recovery check against either clock.
set_false_path -from [get_ports rst_ni]

# REGULATOR POWER GOOD
# pgood_i is the regulator's level, with no relation to either clock. It reaches
# only the first flop of its two-flop synchroniser on ref, so it is not timed.
set_false_path -from [get_ports pgood_i]

# ANALOG CONTROLS AND STATUS
# The analog blocks take these as levels and have no clock of their own. Each
# output must settle within half a reference period of the ref edge that
# launched it, and the loss-of-reference flag within the fb period that set it.
set analog_outputs [get_ports {band_o[*] icp_o[*] program_o[*] swallow_o[*] bypass_o freeze_o preset_o
  preset_select_o[*] bias_enable_o pfd_reset_o gate_enable_o lock_o lor_o cal_fail_o}]
set_output_delay 10.0 -clock ref $analog_outputs
set_output_delay 0.0 -clock fb -add_delay $analog_outputs

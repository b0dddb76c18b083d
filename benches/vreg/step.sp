${preamble}

* SUPPLY AND ENABLE
vdd vdd 0 {vdd}
ven en_drive 0 {vdd}
ren en_drive en 1k

* REGULATOR AND LOAD STEP
* The ring's switched capacitance stays on while its current steps from nothing to the step and back.
xvreg vdd 0 en vreg pgood vreg
iload vreg 0 pwl(0 0 ${step_on} 0 ${step_on_end} ${step_current} ${step_off} ${step_current} ${step_off_end} 0)
cload vreg 0 ${ring_cap}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran ${step_time_step} ${step_stop} 0 ${step_time_step}
wrdata step.txt v(vreg)
.endc
.end

${preamble}

* SUPPLY AND ENABLE
* The supply is up from the start, and en rises through the logic's drive resistance with a real edge. The
* operating point is taken with en held high, as the final value that the start-up must reach.
.param enable_held=1
vdd vdd 0 {vdd}
ven en_drive 0 pwl(0 {enable_held*vdd} ${enable_at} {enable_held*vdd} ${enable_end} {vdd})
ren en_drive en 1k

* REGULATOR AND RING LOAD
* A resistor draws the ring's mean current at the regulated level and less while vreg rises, as the ring does.
xvreg vdd 0 en vreg pgood vreg
rload vreg 0 ${start_load_ohms}
cload vreg 0 ${ring_cap}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let final_v = v(vreg)
print final_v
alterparam enable_held=0
reset
tran ${start_time_step} ${start_stop} 0 ${start_time_step} uic
wrdata startup.txt v(vreg) v(pgood) v(en)
.endc
.end

${preamble}
.param load_current=${low_load}

* SUPPLY WITH ITS RIPPLE
vdd vdd 0 dc {vdd} ac 1
ven en_drive 0 {vdd}
ren en_drive en 1k

* REGULATOR AND RING LOAD
xvreg vdd 0 en vreg pgood vreg
iload vreg 0 {load_current}
cload vreg 0 ${ring_cap}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec ${points} ${ac_start} ${ac_stop}
let ripple = abs(v(vreg))
wrdata ripple_low.txt ripple
alterparam load_current=${high_load}
reset
ac dec ${points} ${ac_start} ${ac_stop}
let ripple = abs(v(vreg))
wrdata ripple_high.txt ripple
.endc
.end

${preamble}
.param load_current=${mid_load}

* SUPPLY AND ENABLE
vdd vdd 0 {vdd}
ven en_drive 0 {vdd}
ren en_drive en 1k

* REGULATOR AND RING LOAD
xvreg vdd 0 en vreg pgood vreg
iload vreg 0 {load_current}
cload vreg 0 ${ring_cap}

.control
set num_threads=1
op
let level_mid_v = v(vreg)
let supply_mid_a = -i(vdd)
let pgood_op_v = v(pgood)
print level_mid_v supply_mid_a pgood_op_v
alterparam load_current=${low_load}
reset
op
let level_low_v = v(vreg)
print level_low_v
alterparam load_current=${high_load}
reset
op
let level_high_v = v(vreg)
print level_high_v
alterparam load_current=${mid_load}
reset
dc vdd ${supply_low} ${supply_high} ${supply_step}
let line_low_v = v(vreg)[0]
let line_high_v = v(vreg)[length(v(vreg)) - 1]
print line_low_v line_high_v
.endc
.end

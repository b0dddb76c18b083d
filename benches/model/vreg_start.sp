${preamble}

* SUPPLY AND ENABLE
* The supply is up from t = 0, and en rises from the logic's side through 1 kOhm with a 1 ns edge.
vdd vdd 0 {vdd}
ven en_drive 0 pwl(0 0 ${enable_at} 0 ${enable_end} {vdd})
ren en_drive en 1k

* REGULATOR AND ITS LOAD
* The resistor draws the mean current of the ring and vcobuf's first stage at the regulator's level and less while
* vreg rises, as the ring does, and the capacitor is the capacitance that they switch. A current source would pull
* vreg below ground while the regulator is off.
xvreg vdd 0 en vreg pgood vreg
cw_vreg vreg 0 {wire_scale*20f} $$ regulator to ring and buffer, as cells/lahfwd.spice wires it
cpgood pgood 0 ${pgood_load}
rload vreg 0 ${ohms}
cload vreg 0 ${switched}
${nodeset}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(en) v(vreg) v(pgood)
tran ${step} ${stop} 0 ${step}
wrdata ${name}.txt v(en) v(vreg) v(pgood)
.endc
.end

${preamble}

* SUPPLY AND ENABLE
* The supply is up from t = 0, and en rises from the logic's side through 1 kOhm with a 1 ns edge.
vdd vdd 0 {vdd}
ven en_drive 0 pwl(0 0 ${enable_at} 0 ${enable_end} {vdd})
ren en_drive en 1k

* REGULATOR AND ITS LOAD
* The ring and vcobuf's first stage draw their mean current at the regulator's level and switch their capacitance.
* Below the level their current falls as the square of the supply, as a ring's C V f does with f about in
* proportion to V, so the load lets go of vreg while the regulator is off and during its ramp.
xvreg vdd 0 en vreg pgood vreg
cw_vreg vreg 0 {wire_scale*20f}
cpgood pgood 0 ${pgood_load}
bload vreg 0 i=${load}*pow(min(max(v(vreg)/${level}, 0), 1.2), 2)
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

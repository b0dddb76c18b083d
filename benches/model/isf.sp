${preamble}
.param kick_scale=0

* SUPPLY AND REGULATOR
vdd vdd 0 {vdd}
xvreg vdd 0 en vreg pgood vreg
cw_vreg vreg 0 {wire_scale*20f} $$ regulator to ring and buffer, as cells/lahfwd.spice wires it
cpgood pgood 0 ${pgood_load}
* Meters on the regulator's two loads
vring vdd_ring vreg 0
vbuffer vreg_buffer vreg 0
${nodeset}

* CONTROLS
${sources}

* RING AND ITS LOADS
xvco vdd_ring 0 vctrl band3 band2 band1 band0 ring vco
xbuf vdd vreg_buffer 0 ring ck ckout vcobuf
cck ck 0 ${divider_load}
cckout ckout 0 ${gate_load}

* CHARGE KICKS
* The run without kicks sets kick_scale to 0 and keeps the sources, so both runs share every breakpoint and time step.
${kicks}
.ic v(${hold})=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
${runs}
.endc
.end

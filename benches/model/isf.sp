${preamble}
.param kick_scale=0

* SUPPLIES AND CONTROLS
vdd vdd 0 {vdd}
vring vdd_ring 0 {vdd} $$ ring alone, for its power
${sources}

* RING AND ITS LOADS
xvco vdd_ring 0 vctrl band3 band2 band1 band0 ring vco
xbuf vdd 0 ring ck ckout vcobuf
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

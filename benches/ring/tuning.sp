${preamble}
.param ring_vctrl=0.5 ring_band0=0 ring_band1=0 ring_band2=0 ring_band3=0 ring_supply={vdd} ring_step=0 ring_at=1

* SUPPLIES
* The ring has its own source so that its power can be read apart from the buffer and divider. A supply step run
* starts at VDD, where the operating point is found, then steps down by ring_step at ring_at and up by it at twice that.
vdd vdd 0 pwl(0 {ring_supply} {ring_at} {ring_supply} {ring_at+2e-10} {ring_supply-ring_step} {2*ring_at} {ring_supply-ring_step} {2*ring_at+2e-10} {ring_supply+ring_step})
vring vdd_ring 0 pwl(0 {ring_supply} {ring_at} {ring_supply} {ring_at+2e-10} {ring_supply-ring_step} {2*ring_at} {ring_supply-ring_step} {2*ring_at+2e-10} {ring_supply+ring_step})

* RING AND ITS LOADS
xvco vdd_ring 0 vctrl band3 band2 band1 band0 ring vco
xbuf vdd 0 ring ck ckout vcobuf
* The buffer's own loads are capacitors, as in the gate bench, because the prescaler, retiming flop and output gate
* cost a third of each time step and do not move the ring.
cck ck 0 ${divider_load}
cckout ckout 0 ${gate_load}

* CONTROLS
${sources}
${hold}

.control
set wr_singlescale
set wr_vecnames
${runs}
.endc
.end

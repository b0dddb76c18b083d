${preamble}
.param ring_vctrl=0.5 ring_band0=0 ring_band1=0 ring_band2=0 ring_band3=0 ring_supply={vdd} ring_step=0 ring_vreg_step=0
+ ring_at=1 ring_tone=0 ring_tone_hz=1e6

* SUPPLIES
* The outer supply feeds the regulator and vcobuf's later stages. A supply step run starts at VDD, where the
* operating point is found, then steps down by ring_step at ring_at and up by it at twice that. A tone run adds
* ring_tone of sine at ring_tone_hz from t = 0.
vdd vdd vdd_tone pwl(0 {ring_supply} {ring_at} {ring_supply} {ring_at+2e-10} {ring_supply-ring_step} {2*ring_at} {ring_supply-ring_step} {2*ring_at+2e-10} {ring_supply+ring_step})
vtone vdd_tone 0 sin(0 {ring_tone} {ring_tone_hz} 0 0 0)

* REGULATOR AS THE IP WIRES IT
xvreg vdd 0 en vreg pgood vreg
cw_vreg vreg 0 {wire_scale*20f}
cpgood pgood 0 2f

* The 0 V source meters the ring's current and steps vreg at the ring alone by ring_vreg_step, down at ring_at and
* up at twice that. It is a bench insertion, not part of the IP.
vring vdd_ring vreg pwl(0 0 {ring_at} 0 {ring_at+2e-10} {-ring_vreg_step} {2*ring_at} {-ring_vreg_step} {2*ring_at+2e-10} {ring_vreg_step})

* RING AND ITS LOADS
xvco vdd_ring 0 vctrl band3 band2 band1 band0 ring vco
xbuf vdd vreg 0 ring ck ckout vcobuf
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

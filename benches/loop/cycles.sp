${preamble}

* SUPPLY AND REFERENCE
* The burst programs the logic. The train of ten edges is placed once the run has read the held ring at the
* release: first_ns and period_ns are set then (alter), and the train stays low until they are.
vdd vdd 0 {vdd}
vref ref_burst 0 pwl(${reference})
btrain ref_drive ref_burst V = ${train}
vfirst first_ns 0 1e6
vperiod period_ns 0 ${period_ns}
rref ref_drive ref_in ${reference_ohms}

* THE IP
xip vdd 0 ref_in clk_out fb band3 band2 band1 band0 icp2 icp1 icp0 p2 p1 p0 s1 s0 bypass frz pre vsel1 vsel0 bias_en pfd_rst gate_en rst_n lahfwd
cload clk_out 0 ${output_load}

${logic}

* PAUSE
* High once the logic has released the detector, for the pause below.
breleased released 0 V = u(time - ${armed})*u(${half} - v(pfd_rst))

* The operating point has the supply up and the IP in IDLE (the logic's IDLE outputs are held over it), so the bias
* runs and the preset holds vctrl and the zero node at t = 0; the preset is only a first guess for them. One ring node
* is held low, because a ring's operating point is metastable.
.nodeset v(xip.vctrl)=${vctrl} v(xip.xlpf.zero)=${vctrl} v(xip.vpre)=${vctrl}
.ic v(xip.xvco.${ring_node})=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save ${saved} v(released)

* HELD RING
* Pause where the logic releases the detector (pfd_rst starts low, before the logic's first event, so the pause is
* armed from ${armed_ns} ns). The ring's period is the mean ck period over the last ${held_window_ns} ns, and the train
* goes on from the last fb edge at ${ratio} of them, the first edge at least ${clearance_ns} ns after the release.
stop when v(released) > 0.5
tran ${step} ${stop} 0 ${step}
meas tran release when v(pfd_rst)=${half} fall=last
let window = release - ${held_window}
meas tran ck_first when v(xip.ck)=${half} rise=1 from=$&window
meas tran ck_last when v(xip.ck)=${half} rise=last from=$&window to=$&release
let periods = floor((ck_last - ck_first) / ${ck_estimate} + 0.5)
let train_period_s = ${ratio} * (ck_last - ck_first) / periods
meas tran fb_last when v(fb)=${half} rise=last to=$&release
let train_first_s = fb_last + train_period_s * ceil((release + ${clearance} - fb_last) / train_period_s)
let finish = train_first_s + ${finish_periods} * train_period_s + ${finish_offset}
print train_first_s train_period_s
alter vfirst = train_first_s * 1e9
alter vperiod = train_period_s * 1e9

* TEN CYCLES
delete all
stop when time > $&finish
resume
wrdata ${name}.txt ${saved}
.endc
.end

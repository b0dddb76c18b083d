${preamble}

* SUPPLY AND REFERENCE
* The burst programs the logic. Its last edge, on which the logic releases the detector, is placed by the run
* (last_ns, see LAST BURST EDGE). The train is placed once the run has read the held ring at the release: first_ns
* is set then (alter), and the train stays low until it is.
vdd vdd 0 {vdd}
vref ref_burst 0 pwl(${reference})
btrain ref_drive ref_burst V = ${train} + ${last}
vlast last_ns 0 ${last_edge_ns}
vfirst first_ns 0 1e6
vperiod period_ns 0 ${period_ns}
rref ref_drive ref_in ${reference_ohms}

* THE IP
xip vdd 0 ref_in clk_out fb band3 band2 band1 band0 icp2 icp1 icp0 p2 p1 p0 s1 s0 bypass frz pre vsel1 vsel0 bias_en pfd_rst gate_en rst_n pgood lahfwd
cload clk_out 0 ${output_load}

${logic}

* PAUSE
* High once the logic has released the detector, for the pause below.
breleased released 0 V = u(time - ${armed})*u(${half} - v(pfd_rst))

* HELD VCTRL
* Until the release the bench holds vctrl at hold_v through ${hold_ohms} Ohm, against the preset, which still drives it
* in IDLE. The zero node is held at the same level, so that C1 sits at the held vctrl when the pause below corrects it
* and no charge flows through R1 at the release. The hold starts at the preset level, where the preset buffer agrees
* with it, and moves to hold_v over the first ${hold_ramp_ns} ns: held below the preset at the operating point, the
* buffer's output stage leaves its range and the operating point fails (ff_n40C_1v89, doc/notes/loop.md).
vhold hold_v 0 ${hold}
vpreset preset_v 0 ${preset}
bhold_target hold_target 0 V = v(preset_v) + (v(hold_v) - v(preset_v))*min(time/${hold_ramp}, 1)
bhold_vctrl xip.vctrl 0 I = (1 - v(released))*(v(xip.vctrl) - v(hold_target))/${hold_ohms}
bhold_zero xip.xlpf.zero 0 I = (1 - v(released))*(v(xip.xlpf.zero) - v(hold_target))/${hold_ohms}

* The operating point has the supply up and the IP in IDLE (the logic's IDLE outputs are held over it), so the bias
* and the regulator run at t = 0 and pgood reaches the logic high. One ring node is held low, because a ring's
* operating point is metastable.
.nodeset v(xip.vctrl)=${preset} v(xip.xlpf.zero)=${preset} v(xip.vpre)=${preset}${regulator_nodeset}
.ic v(xip.xvco.${ring_node})=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save ${saved} v(released)

* HOLD CORRECTION
* The whole IP runs about 0.5% slower than the tuning run at the same vctrl, and with another gain, so each pause
* reads the ring's mean ck period over the ${correction_window_ns} ns before it and moves the hold by the frequency error
* over the gain (the tuning curve's at first, then the whole IP's own from the windows before).
let hold_0 = ${hold}
${corrections}

* LAST BURST EDGE
* An fb edge between the release and the first train edge would meet a released detector with no reference edge,
* and the pump would run down for most of a period. The last burst edge is therefore placed ${fb_lead_ns} ns after an
* fb edge, no earlier than planned, so that the detector is released just after that fb edge and sees the next one
* with the first train edge. fb runs at 24 x 50 MHz once corrected.
meas tran fb_pause when v(fb)=${half} rise=last to=${last_pause}
let last_edge_s = fb_pause + ${reference_period} * ceil((${last_edge} - ${fb_lead} - fb_pause) / ${reference_period}) + ${fb_lead}
print last_edge_s
alter vlast = last_edge_s * 1e9

* HELD RING
* Pause where the logic releases the detector (pfd_rst starts low, before the logic's first event, so the pause is
* armed from ${armed_ns} ns). The ring's period is the mean ck period over the last ${held_window_ns} ns, and the train
* starts on fb's continuation at ${ratio} of them, at least ${clearance_ns} ns after the release.
delete all
stop when v(released) > 0.5
resume
meas tran release when v(pfd_rst)=${half} fall=last
let window = release - ${held_window}
meas tran ck_first when v(xip.ck)=${half} rise=1 from=$&window
meas tran ck_last when v(xip.ck)=${half} rise=last from=$&window to=$&release
let periods = floor((ck_last - ck_first) / ${ck_estimate} + 0.5)
let fb_period_s = ${ratio} * (ck_last - ck_first) / periods
meas tran fb_last when v(fb)=${half} rise=last to=$&release
let train_first_s = fb_last + fb_period_s * ceil((release + ${clearance} - fb_last) / fb_period_s)
let finish = train_first_s + ${finish_periods} * ${reference_period} + ${finish_offset}
print train_first_s fb_period_s
alter vfirst = train_first_s * 1e9

* TEN CYCLES
delete all
stop when time > $&finish
resume
wrdata ${name}.txt ${saved}
.endc
.end

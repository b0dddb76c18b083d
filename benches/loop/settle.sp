${preamble}

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
vref ref_drive 0 pwl(${reference})
rref ref_drive ref_in ${reference_ohms}

* TRANSISTOR BLOCKS
xbias vdd 0 bias_en vsel1 vsel0 iref ibop vpre bias
xpfd vdd 0 ref_in fb pfd_rst up upb dn dnb pfd
xcp vdd 0 up upb dn dnb icp2 icp1 icp0 frz pre vpre iref ibop vctrl cp
xlpf vctrl 0 lpf

* RING LOAD
* The ring's own control transistors, read from this run's netlist, load vctrl as they do in the IP.
${ring_load}

* WIRE LOADS
cw_iref iref 0 {wire_scale*10f}
cw_ibop ibop 0 {wire_scale*10f}
cw_vpre vpre 0 {wire_scale*10f}
cw_up up 0 {wire_scale*3f}
cw_upb upb 0 {wire_scale*3f}
cw_dn dn 0 {wire_scale*3f}
cw_dnb dnb 0 {wire_scale*3f}
cw_fb fb 0 {wire_scale*10f}

* OSCILLATOR AND DIVIDER
* A bounded quadrature pair turns at 2 pi f(vctrl) / N, so the solver steps at the reference rate and not the ring's.
* omega is in Grad/s to keep the node near a volt.
.param ratio=${ratio} divider_delay=${divider_delay} sharpness=${sharpness} amplitude_rate=${amplitude_rate}
bomega omega 0 V = 2*pi*1e-9*pwl(v(vctrl), ${tuning})/ratio
bx 0 px I = -1e9*v(omega)*v(py) + amplitude_rate*v(px)*(1 - v(px)*v(px) - v(py)*v(py))
by 0 py I = 1e9*v(omega)*v(px) + amplitude_rate*v(py)*(1 - v(px)*v(px) - v(py)*v(py))
cx px 0 1
cy py 0 1
* The divider's delay is a rotation of the pair by omega times the delay.
bfb fb_drive 0 V = 0.5*vdd*(1 + tanh(sharpness*(v(py)*cos(1e9*v(omega)*divider_delay) - v(px)*sin(1e9*v(omega)*divider_delay))))
rfb fb_drive fb ${fb_ohms}

* POWER GOOD
* The regulator feeds only the ring and vcobuf's first stage, which the integrator stands in for, so it is not in this
* run. pgood stands high through a cell's output resistance, as the regulator drives it once settled.
vpgood pgood_drive 0 {vdd}
rpgood pgood_drive pgood ${pgood_ohms}

${logic}

* The operating point has the supply up and the blocks in IDLE (the logic's IDLE outputs are held over it), so the
* bias runs and the preset holds vctrl and the zero node at t = 0, the preset being their first guess. The pair starts
* at its angle.
.nodeset v(vctrl)=${vctrl} v(xlpf.zero)=${vctrl} v(vpre)=${vctrl}
.ic v(px)=${x0} v(py)=${y0}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save ${saved}
tran ${step} ${stop} 0 ${max_step}
wrdata ${name}.txt ${saved}
.endc
.end

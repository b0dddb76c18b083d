lahfwd pump bench, locked ripple on vctrl, ${corner}
.param wire_scale=1
.include "${header}"
.include "${netlist}"
.option method=trap

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
xbias vdd 0 bias_en vsel1 vsel0 iref ibop vpre bias

* REFERENCE THROUGH 50 OHM
vref ref_drive 0 pulse(0 {vdd} ${reference_delay} ${reference_edge} ${reference_edge} ${reference_high} ${reference_period})
rref ref_drive ref_in 50

* FEEDBACK THROUGH THE RETIMING MUX IN BYPASS
vd d_drive 0 pwl(${feedback_pwl})
rd d_drive d 1k
xretime vdd 0 d ck bypass fb retime

* DETECTOR, PUMP, FILTER, AND THE RING ON ITS REGULATOR
xpfd vdd 0 ref_in fb pfd_rst up upb dn dnb pfd
xcp vdd 0 up upb dn dnb icp2 icp1 icp0 frz pre vpre iref ibop vctrl cp
xlpf vctrl 0 lpf
${ring_load}
cw_up up 0 {wire_scale*3f}
cw_upb upb 0 {wire_scale*3f}
cw_dn dn 0 {wire_scale*3f}
cw_dnb dnb 0 {wire_scale*3f}
cw_iref iref 0 {wire_scale*10f}
cw_ibop ibop 0 {wire_scale*10f}
cw_vpre vpre 0 {wire_scale*10f}
cw_fb fb 0 {wire_scale*10f}
.ic v(vctrl)=${lock_vctrl} v(xlpf.zero)=${lock_vctrl}

* LOGIC INPUTS THROUGH 1 KOHM
${logic_sources}

.control
set wr_singlescale
set wr_vecnames
save v(ref_in) v(fb) v(vctrl) v(vreg)
tran ${step} ${stop} 0 ${step}
wrdata ripple.txt v(ref_in) v(fb) v(vctrl) v(vreg)
.endc
.end

lahfwd pump bench, net charge with vctrl held, ${corner}
.param wire_scale=1
.include "${header}"
.include "${netlist}"
.option method=trap
.param hold=${first_hold}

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

* DETECTOR AND PUMP
xpfd vdd 0 ref_in fb pfd_rst up upb dn dnb pfd
xcp vdd 0 up upb dn dnb icp2 icp1 icp0 frz pre vpre iref ibop vctrl cp
cw_up up 0 {wire_scale*3f}
cw_upb upb 0 {wire_scale*3f}
cw_dn dn 0 {wire_scale*3f}
cw_dnb dnb 0 {wire_scale*3f}
cw_iref iref 0 {wire_scale*10f}
cw_ibop ibop 0 {wire_scale*10f}
cw_vpre vpre 0 {wire_scale*10f}
cw_fb fb 0 {wire_scale*10f}

* The filter holds vctrl within a few mV over a cycle, so a source stands in for it and its current is the pump's charge.
vhold vctrl 0 {hold}

* LOGIC INPUTS THROUGH 1 KOHM
${logic_sources}

.control
set wr_singlescale
set wr_vecnames
${runs}
.endc
.end

lahfwd pump bench, bias start-up, ${corner}
.param wire_scale=1
.include "${header}"
.include "${netlist}"
.option method=trap

* SUPPLY AND ENABLE
vdd vdd 0 ${supply}
ven bias_en_drive 0 ${enable}
ren bias_en_drive bias_en 1k

* BIAS WITH THE PUMP FROZEN AND PRESET, AS IN THE BIAS STATE
xbias vdd 0 bias_en vsel1 vsel0 iref ibop_bias vpre bias
vibop ibop_bias ibop 0
xcp vdd 0 up upb dn dnb icp2 icp1 icp0 frz pre vpre iref ibop vctrl cp
xlpf vctrl 0 lpf
cw_iref iref 0 {wire_scale*10f}
cw_ibop ibop 0 {wire_scale*10f}
cw_vpre vpre 0 {wire_scale*10f}

* ONE RREF SEGMENT AT ITS OWN VOLTAGE, FOR THE PUMP CURRENT'S DESIGN VALUE
xrsegment segment 0 0 sky130_fd_pr__res_high_po w=1.41 l=37.8
vsegment segment 0 ${segment_volts}

* LOGIC INPUTS THROUGH 1 KOHM
${logic_sources}

.control
set wr_singlescale
set wr_vecnames
save v(xbias.kick) i(vibop) v(vpre) v(vdd) i(vsegment)
tran ${step} ${stop} 0 ${step} uic
wrdata ${name}.txt v(xbias.kick) i(vibop) v(vpre) v(vdd) i(vsegment)
.endc
.end

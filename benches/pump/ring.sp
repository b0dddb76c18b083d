lahfwd pump bench, ring gain, ${corner}
.param wire_scale=1
.include "${header}"
.include "${netlist}"
.option method=trap
.param share=0.5 band0_level=0 band1_level=0 band2_level=0 band3_level=0

* SUPPLY AND BIAS, WITH THE PUMP'S INPUT DIODES AS ITS LOADS
vdd vdd 0 {vdd}
xbias vdd 0 bias_en vsel1 vsel0 iref ibop vpre bias
xmiref0 iref iref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmiref1 iref iref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmibop ibop ibop 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_iref iref 0 {wire_scale*10f}
cw_ibop ibop 0 {wire_scale*10f}
cw_vpre vpre 0 {wire_scale*10f}

* REGULATOR, RING AND BUFFER AS IN THE RIPPLE RUN
${ring_load}

* VCTRL AND BANDS THROUGH 1 KOHM
vvctrl vctrl_drive 0 {share*vdd}
rvctrl vctrl_drive vctrl 1k
vband0 band0_drive 0 {band0_level*vdd}
rband0 band0_drive band0 1k
vband1 band1_drive 0 {band1_level*vdd}
rband1 band1_drive band1 1k
vband2 band2_drive 0 {band2_level*vdd}
rband2 band2_drive band2 1k
vband3 band3_drive 0 {band3_level*vdd}
rband3 band3_drive band3 1k
${logic_sources}

.control
set wr_singlescale
set wr_vecnames
${runs}
.endc
.end

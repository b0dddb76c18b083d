${preamble}
.param cell_vctrl=0.5 cell_band0=0 cell_band1=0 cell_band2=0 cell_band3=0

.param vreg=${vreg}

* RING ALONE
* The ring runs from the regulator's design level on a source of its own, and vctrl and the band bits keep the
* levels of the logic and the pump on vdd.
vdd vdd 0 {vdd}
vreg vreg 0 {vreg}
xvco vreg 0 vctrl band3 band2 band1 band0 ring vco

* BUFFER INPUT
* The input pair of vcobuf, at its own size and on vreg as in the buffer, stands for the buffer, which is not part
* of this configuration.
xload_n load ring 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xload_p load ring vreg vreg sky130_fd_pr__pfet_01v8 w=1.9 l=0.15 nf=1 ad=0.551 as=0.551 pd=4.38 ps=4.38
cw_load load 0 {wire_scale*1f}

* CONTROLS
${sources}
.ic v(xvco.ring1)=0

.control
set wr_singlescale
set wr_vecnames
${runs}
.endc
.end

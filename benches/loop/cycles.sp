${preamble}

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
vref ref_drive 0 pwl(${reference})
rref ref_drive ref_in ${reference_ohms}

* THE IP
xip vdd 0 ref_in clk_out fb band3 band2 band1 band0 icp2 icp1 icp0 p2 p1 p0 s1 s0 bypass frz pre vsel1 vsel0 bias_en pfd_rst gate_en rst_n lahfwd
cload clk_out 0 ${output_load}

${logic}

* The operating point holds these, so the supply is up and nothing jumps at t = 0. One ring node is held low during it,
* because a ring's operating point is metastable.
.ic v(xip.vctrl)=${vctrl} v(xip.xlpf.zero)=${zero} v(xip.vpre)=${vctrl} v(xip.xvco.${ring_node})=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save ${saved}
tran ${step} ${stop} 0 ${step}
wrdata ${name}.txt ${saved}
.endc
.end

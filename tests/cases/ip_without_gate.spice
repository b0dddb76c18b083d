.subckt lahfwd vdd vss ref_in clk_out
xbias vdd vss bias_en vsel1 vsel0 iref ibop vpre bias
xpfd vdd vss ref_in fb pfd_rst up upb dn dnb pfd
xcp vdd vss up upb dn dnb icp2 icp1 icp0 frz pre vpre iref ibop vctrl cp
xlpf vctrl vss lpf
xvreg vdd vss bias_en vreg pgood vreg
xvco vreg vss vctrl band3 band2 band1 band0 ring vco
xbuf vdd vreg vss ring ck ckout clk_out vcobuf
xpresc vdd vss ck mc prescaled presc
xcounter vdd vss prescaled p2 p1 p0 s1 s0 mc d counter
xretime vdd vss d ck bypass fb retime
.ends lahfwd

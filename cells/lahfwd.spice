.subckt lahfwd vdd vss ref_in clk_out fb band3 band2 band1 band0 icp2 icp1 icp0 p2 p1 p0 s1 s0
+ bypass frz pre vsel1 vsel0 bias_en pfd_rst gate_en rst_n pgood

* BIAS AND PUMP
xbias vdd vss bias_en vsel1 vsel0 iref ibop vpre bias
xpfd vdd vss ref_in fb pfd_rst up upb dn dnb pfd
xcp vdd vss up upb dn dnb icp2 icp1 icp0 frz pre vpre iref ibop vctrl cp
xlpf vctrl vss lpf

* RING SUPPLY
xvreg vdd vss bias_en vreg pgood vreg

* OSCILLATOR
xvco vreg vss vctrl band3 band2 band1 band0 ring vco
xbuf vdd vreg vss ring ck ckout vcobuf

* FEEDBACK DIVIDER
xpresc vdd vss ck mc prescaled presc
xcounter vdd vss prescaled p2 p1 p0 s1 s0 mc d counter
xretime vdd vss d ck bypass fb retime

* OUTPUT
xgate vdd vss ckout gate_en rst_n clk_out ckgate

* WIRE LOADS
cw_iref iref vss {wire_scale*10f} $ bias to pump
cw_ibop ibop vss {wire_scale*10f} $ bias to pump
cw_vpre vpre vss {wire_scale*10f} $ bias to pump
cw_up up vss {wire_scale*3f} $ detector to pump
cw_upb upb vss {wire_scale*3f} $ detector to pump
cw_dn dn vss {wire_scale*3f} $ detector to pump
cw_dnb dnb vss {wire_scale*3f} $ detector to pump
cw_vreg vreg vss {wire_scale*20f} $ regulator to ring and buffer
cw_ck ck vss {wire_scale*10f} $ to prescaler and retiming flop
cw_ckout ckout vss {wire_scale*5f} $ to output gate
cw_prescaled prescaled vss {wire_scale*5f} $ prescaler to counters
cw_mc mc vss {wire_scale*5f} $ modulus control back to prescaler
cw_d d vss {wire_scale*5f} $ counter to retiming flop
cw_fb fb vss {wire_scale*10f} $ back to the detector

.ends lahfwd

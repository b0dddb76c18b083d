.subckt bias vdd vss en vsel1 vsel0 iref ibop vpre
rsupply vdd vss 12k
ren en vss 1meg
rvsel1 vsel1 vss 1meg
rvsel0 vsel0 vss 1meg
riref iref vss 1meg
ribop ibop vss 1meg
rvpre vpre vss 1meg
.ends bias

.subckt pfd vdd vss ref fb rst up upb dn dnb
rsupply vdd vss 3k
rref ref vss 1meg
rfb fb vss 1meg
rrst rst vss 1meg
rup up vss 1meg
rupb upb vss 1meg
rdn dn vss 1meg
rdnb dnb vss 1meg
.ends pfd

.subckt cp vdd vss up upb dn dnb icp2 icp1 icp0 frz pre vpre iref ibop vctrl
rsupply vdd vss 6k
rup up vss 1meg
rupb upb vss 1meg
rdn dn vss 1meg
rdnb dnb vss 1meg
ricp2 icp2 vss 1meg
ricp1 icp1 vss 1meg
ricp0 icp0 vss 1meg
rfrz frz vss 1meg
rpre pre vss 1meg
rvpre vpre vss 1meg
riref iref vss 1meg
ribop ibop vss 1meg
rvctrl vctrl vss 1meg
.ends cp

.subckt lpf vctrl vss
rvctrl vctrl vss 1meg
.ends lpf

.subckt vco vdd vss vctrl band3 band2 band1 band0 out
rsupply vdd vss 1k
rvctrl vctrl vss 1meg
rband3 band3 vss 1meg
rband2 band2 vss 1meg
rband1 band1 vss 1meg
rband0 band0 vss 1meg
rout out vss 1meg
.ends vco

.subckt vcobuf vdd vreg vss in ck ckout
rsupply vdd vss 2k
rvreg vreg vss 1meg
rin in vss 1meg
rck ck vss 1meg
rckout ckout vss 1meg
.ends vcobuf

* The regulator passes vdd to vreg, so the ring's resistor draws through the regulator's meter.
.subckt vreg vdd vss en vreg pgood
rpass vdd vreg 1m
ren en vss 1meg
rpgood pgood vss 1meg
.ends vreg

.subckt presc vdd vss ck mc out
rsupply vdd vss 4k
rck ck vss 1meg
rmc mc vss 1meg
rout out vss 1meg
.ends presc

.subckt counter vdd vss ck p2 p1 p0 s1 s0 mc d
rsupply vdd vss 8k
rck ck vss 1meg
rp2 p2 vss 1meg
rp1 p1 vss 1meg
rp0 p0 vss 1meg
rs1 s1 vss 1meg
rs0 s0 vss 1meg
rmc mc vss 1meg
rd d vss 1meg
.ends counter

.subckt retime vdd vss d ck bypass fb
rsupply vdd vss 16k
rd d vss 1meg
rck ck vss 1meg
rbypass bypass vss 1meg
rfb fb vss 1meg
.ends retime

.subckt ckgate vdd vss ck en rst_n out
rsupply vdd vss 5k
rck ck vss 1meg
ren en vss 1meg
rrst_n rst_n vss 1meg
rout out vss 1meg
.ends ckgate

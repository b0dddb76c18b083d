v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
spice_sym_def="* lahfwd is defined in cells/lahfwd.spice"
template="name=x1"
}
V {}
S {}
E {}
L 4 -150 -280 150 -280 {}
L 4 -150 260 150 260 {}
L 4 -150 -280 -150 260 {}
L 4 150 -280 150 260 {}
L 4 0 -300 0 -280 {}
L 4 0 260 0 280 {}
L 4 -170 -260 -150 -260 {}
L 4 150 -260 170 -260 {}
L 4 150 -240 170 -240 {}
L 4 150 -220 170 -220 {}
L 4 -170 -220 -150 -220 {}
L 4 -170 -200 -150 -200 {}
L 4 -170 -180 -150 -180 {}
L 4 -170 -160 -150 -160 {}
L 4 -170 -120 -150 -120 {}
L 4 -170 -100 -150 -100 {}
L 4 -170 -80 -150 -80 {}
L 4 -170 -40 -150 -40 {}
L 4 -170 -20 -150 -20 {}
L 4 -170 0 -150 0 {}
L 4 -170 20 -150 20 {}
L 4 -170 40 -150 40 {}
L 4 -170 80 -150 80 {}
L 4 -170 100 -150 100 {}
L 4 -170 120 -150 120 {}
L 4 -170 140 -150 140 {}
L 4 -170 160 -150 160 {}
L 4 -170 180 -150 180 {}
L 4 -170 200 -150 200 {}
L 4 -170 220 -150 220 {}
L 4 -170 240 -150 240 {}
B 5 -2.5 -302.5 2.5 -297.5 {name=vdd dir=inout}
B 5 -2.5 277.5 2.5 282.5 {name=vss dir=inout}
B 5 -172.5 -262.5 -167.5 -257.5 {name=ref_in dir=in}
B 5 167.5 -262.5 172.5 -257.5 {name=clk_out dir=out}
B 5 167.5 -242.5 172.5 -237.5 {name=fb dir=out}
B 5 -172.5 -222.5 -167.5 -217.5 {name=band3 dir=in}
B 5 -172.5 -202.5 -167.5 -197.5 {name=band2 dir=in}
B 5 -172.5 -182.5 -167.5 -177.5 {name=band1 dir=in}
B 5 -172.5 -162.5 -167.5 -157.5 {name=band0 dir=in}
B 5 -172.5 -122.5 -167.5 -117.5 {name=icp2 dir=in}
B 5 -172.5 -102.5 -167.5 -97.5 {name=icp1 dir=in}
B 5 -172.5 -82.5 -167.5 -77.5 {name=icp0 dir=in}
B 5 -172.5 -42.5 -167.5 -37.5 {name=p2 dir=in}
B 5 -172.5 -22.5 -167.5 -17.5 {name=p1 dir=in}
B 5 -172.5 -2.5 -167.5 2.5 {name=p0 dir=in}
B 5 -172.5 17.5 -167.5 22.5 {name=s1 dir=in}
B 5 -172.5 37.5 -167.5 42.5 {name=s0 dir=in}
B 5 -172.5 77.5 -167.5 82.5 {name=bypass dir=in}
B 5 -172.5 97.5 -167.5 102.5 {name=frz dir=in}
B 5 -172.5 117.5 -167.5 122.5 {name=pre dir=in}
B 5 -172.5 137.5 -167.5 142.5 {name=vsel1 dir=in}
B 5 -172.5 157.5 -167.5 162.5 {name=vsel0 dir=in}
B 5 -172.5 177.5 -167.5 182.5 {name=bias_en dir=in}
B 5 -172.5 197.5 -167.5 202.5 {name=pfd_rst dir=in}
B 5 -172.5 217.5 -167.5 222.5 {name=gate_en dir=in}
B 5 -172.5 237.5 -167.5 242.5 {name=rst_n dir=in}
B 5 167.5 -222.5 172.5 -217.5 {name=pgood dir=out}
T {vdd} 5 -276 0 0 0.2 0.2 {}
T {vss} 5 242 0 0 0.2 0.2 {}
T {ref_in} -145 -264 0 0 0.2 0.2 {}
T {clk_out} 145 -264 0 1 0.2 0.2 {}
T {fb} 145 -244 0 1 0.2 0.2 {}
T {pgood} 145 -224 0 1 0.2 0.2 {}
T {band3} -145 -224 0 0 0.2 0.2 {}
T {band2} -145 -204 0 0 0.2 0.2 {}
T {band1} -145 -184 0 0 0.2 0.2 {}
T {band0} -145 -164 0 0 0.2 0.2 {}
T {icp2} -145 -124 0 0 0.2 0.2 {}
T {icp1} -145 -104 0 0 0.2 0.2 {}
T {icp0} -145 -84 0 0 0.2 0.2 {}
T {p2} -145 -44 0 0 0.2 0.2 {}
T {p1} -145 -24 0 0 0.2 0.2 {}
T {p0} -145 -4 0 0 0.2 0.2 {}
T {s1} -145 16 0 0 0.2 0.2 {}
T {s0} -145 36 0 0 0.2 0.2 {}
T {bypass} -145 76 0 0 0.2 0.2 {}
T {frz} -145 96 0 0 0.2 0.2 {}
T {pre} -145 116 0 0 0.2 0.2 {}
T {vsel1} -145 136 0 0 0.2 0.2 {}
T {vsel0} -145 156 0 0 0.2 0.2 {}
T {bias_en} -145 176 0 0 0.2 0.2 {}
T {pfd_rst} -145 196 0 0 0.2 0.2 {}
T {gate_en} -145 216 0 0 0.2 0.2 {}
T {rst_n} -145 236 0 0 0.2 0.2 {}
T {reference} -60 -264 0 0 0.2 0.2 {layer=8}
T {band} -60 -224 0 0 0.2 0.2 {layer=8}
T {pump current} -60 -124 0 0 0.2 0.2 {layer=8}
T {divider P and S} -60 -44 0 0 0.2 0.2 {layer=8}
T {mode and controls} -60 76 0 0 0.2 0.2 {layer=8}
T {@symname} 145 230 0 1 0.3 0.3 {}
T {@name} 155 -300 0 0 0.2 0.2 {}

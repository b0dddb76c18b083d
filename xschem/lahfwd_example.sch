v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Codes tied for N = 24 (P = 6, S = 0), band 3 and pump code 2.
In a product they come from lahfwd_ctrl.} -700 -440 0 0 0.4 0.4 {}
N -230 -260 -170 -260 {lab=ref_in}
N -230 -220 -170 -220 {lab=GND}
N -230 -200 -170 -200 {lab=GND}
N -230 -180 -170 -180 {lab=vdd}
N -230 -160 -170 -160 {lab=vdd}
N -230 -120 -170 -120 {lab=GND}
N -230 -100 -170 -100 {lab=vdd}
N -230 -80 -170 -80 {lab=GND}
N -230 -40 -170 -40 {lab=vdd}
N -230 -20 -170 -20 {lab=vdd}
N -230 0 -170 0 {lab=GND}
N -230 20 -170 20 {lab=GND}
N -230 40 -170 40 {lab=GND}
N -230 80 -170 80 {lab=GND}
N -230 100 -170 100 {lab=GND}
N -230 120 -170 120 {lab=GND}
N -230 140 -170 140 {lab=GND}
N -230 160 -170 160 {lab=vdd}
N -230 180 -170 180 {lab=vdd}
N -230 200 -170 200 {lab=GND}
N -230 220 -170 220 {lab=vdd}
N -230 240 -170 240 {lab=vdd}
N 0 -340 0 -300 {lab=vdd}
N 0 280 0 300 {lab=GND}
N 170 -260 300 -260 {lab=clk_out}
N 300 -200 300 -180 {lab=GND}
N 170 -240 220 -240 {lab=fb}
N 170 -220 220 -220 {lab=pgood}
N -700 -160 -700 -130 {lab=vdd}
N -700 -70 -700 -50 {lab=GND}
N -560 -70 -560 -50 {lab=GND}
N -560 -180 -560 -130 {lab=ref_source}
N -560 -260 -560 -240 {lab=ref_in}
C {lab_pin.sym} -230 -260 0 0 {name=l1 sig_type=std_logic lab=ref_in}
C {lab_pin.sym} -230 -220 0 0 {name=l2 sig_type=std_logic lab=GND}
C {lab_pin.sym} -230 -200 0 0 {name=l3 sig_type=std_logic lab=GND}
C {lab_pin.sym} -230 -180 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -230 -160 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -230 -120 0 0 {name=l6 sig_type=std_logic lab=GND}
C {lab_pin.sym} -230 -100 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -230 -80 0 0 {name=l8 sig_type=std_logic lab=GND}
C {lab_pin.sym} -230 -40 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -230 -20 0 0 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -230 0 0 0 {name=l11 sig_type=std_logic lab=GND}
C {lab_pin.sym} -230 20 0 0 {name=l12 sig_type=std_logic lab=GND}
C {lab_pin.sym} -230 40 0 0 {name=l13 sig_type=std_logic lab=GND}
C {lab_pin.sym} -230 80 0 0 {name=l14 sig_type=std_logic lab=GND}
C {lab_pin.sym} -230 100 0 0 {name=l15 sig_type=std_logic lab=GND}
C {lab_pin.sym} -230 120 0 0 {name=l16 sig_type=std_logic lab=GND}
C {lab_pin.sym} -230 140 0 0 {name=l17 sig_type=std_logic lab=GND}
C {lab_pin.sym} -230 160 0 0 {name=l18 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -230 180 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -230 200 0 0 {name=l20 sig_type=std_logic lab=GND}
C {lab_pin.sym} -230 220 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -230 240 0 0 {name=l22 sig_type=std_logic lab=vdd}
C {lahfwd.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} 0 -340 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {gnd.sym} 0 300 0 0 {name=l0 lab=GND}
C {lab_pin.sym} 300 -260 0 1 {name=l24 sig_type=std_logic lab=clk_out}
C {capa.sym} 300 -230 0 0 {name=cload value=100f m=1}
C {gnd.sym} 300 -180 0 0 {name=l90 lab=GND}
C {lab_pin.sym} 220 -240 0 1 {name=l25 sig_type=std_logic lab=fb}
C {lab_pin.sym} 220 -220 0 1 {name=l29 sig_type=std_logic lab=pgood}
C {vsource.sym} -700 -100 0 0 {name=vsupply value=1.8 savecurrent=false}
C {lab_pin.sym} -700 -160 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {gnd.sym} -700 -50 0 0 {name=l91 lab=GND}
C {vsource.sym} -560 -100 0 0 {name=vref value="pulse(0 1.8 0 1n 1n 9n 20n)" savecurrent=false}
C {gnd.sym} -560 -50 0 0 {name=l92 lab=GND}
C {lab_pin.sym} -560 -160 0 1 {name=l27 sig_type=std_logic lab=ref_source}
C {res.sym} -560 -210 0 0 {name=rref value=50 m=1}
C {lab_pin.sym} -560 -260 0 1 {name=l28 sig_type=std_logic lab=ref_in}

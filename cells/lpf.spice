.subckt lpf vctrl vss

* ZERO RESISTOR
xr1 vctrl zero vss sky130_fd_pr__res_high_po w=1.41 l=37.8 $ 9 kOhm, the bias unit segment

* INTEGRATING CAPACITOR
xc1_0 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.85 $ 1/26 of 47 pF
xc1_1 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.85 $ 1/26 of 47 pF
xc1_2 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.85 $ 1/26 of 47 pF
xc1_3 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.85 $ 1/26 of 47 pF
xc1_4 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.85 $ 1/26 of 47 pF
xc1_5 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.85 $ 1/26 of 47 pF
xc1_6 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.85 $ 1/26 of 47 pF
xc1_7 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.85 $ 1/26 of 47 pF
xc1_8 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.85 $ 1/26 of 47 pF
xc1_9 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.85 $ 1/26 of 47 pF
xc1_10 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.85 $ 1/26 of 47 pF
xc1_11 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.85 $ 1/26 of 47 pF
xc1_12 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.85 $ 1/26 of 47 pF
xc1_13 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.85 $ 1/26 of 47 pF
xc1_14 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.85 $ 1/26 of 47 pF
xc1_15 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.85 $ 1/26 of 47 pF
xc1_16 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.85 $ 1/26 of 47 pF
xc1_17 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.85 $ 1/26 of 47 pF
xc1_18 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.85 $ 1/26 of 47 pF
xc1_19 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.85 $ 1/26 of 47 pF
xc1_20 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.85 $ 1/26 of 47 pF
xc1_21 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.85 $ 1/26 of 47 pF
xc1_22 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.85 $ 1/26 of 47 pF
xc1_23 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.85 $ 1/26 of 47 pF
xc1_24 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.85 $ 1/26 of 47 pF
xc1_25 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.85 $ 1/26 of 47 pF

* RIPPLE CAPACITOR
* The drawn part is 2.15 pF because the pump, the ring's vctrl gates and the route add about 0.2 pF.
xc2_0 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=23.5 l=22.6 $ half of 2.15 pF
xc2_1 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=23.5 l=22.6 $ half of 2.15 pF

* WIRE LOADS
cw_vctrl vctrl vss {wire_scale*5f} $ 50 um to the pump
cw_zero zero vss {wire_scale*10f} $ across the capacitor array

.ends lpf

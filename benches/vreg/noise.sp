${preamble}
.param load_current=${low_load}

* SUPPLY
vdd vdd 0 dc {vdd} ac 1
ven en_drive 0 {vdd}
ren en_drive en 1k

* REGULATOR AND RING LOAD
xvreg vdd 0 en vreg pgood vreg
iload vreg 0 {load_current}
cload vreg 0 ${ring_cap}

* The default solver: KLU breaks .noise.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(vreg) vdd dec ${points} ${noise_start} ${noise_stop}
wrdata noise_low.txt noise1.onoise_spectrum
alterparam load_current=${high_load}
reset
noise v(vreg) vdd dec ${points} ${noise_start} ${noise_stop}
wrdata noise_high.txt noise3.onoise_spectrum
.endc
.end


* BEHAVIOURAL STAND-INS
* Design aids only: the loop bench swaps these in for named cells when asked, and says so in its figures.
.param standin_ratio=${ratio}

* The oscillator follows the curve of the band that the bench's tuning chose, run on the transistor ring at the
* corner (vctrl in V, frequency in Hz).
.subckt vco vdd vss vctrl band3 band2 band1 band0 out
aosc vctrl ring osc
.model osc d_osc(cntl_array=[${control}] freq_array=[${frequency}]
+ duty_cycle=0.5 init_phase=0 rise_delay=1e-12 fall_delay=1e-12)
aout [ring] [out] toanalog
.model toanalog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=40p t_fall=40p)
.ends vco

.subckt presc vdd vss ck mc out
ain [ck] [clock] todigital
.model todigital adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=1e-12 fall_delay=1e-12)
abuf clock delayed buffer
.model buffer d_buffer(rise_delay=150e-12 fall_delay=150e-12)
aout [delayed] [out] toanalog
.model toanalog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p)
rmc mc vss 1meg
.ends presc

.subckt counter vdd vss ck p2 p1 p0 s1 s0 mc d
ain [ck] [clock] todigital
.model todigital adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=1e-12 fall_delay=1e-12)
adivide clock divided divider
.model divider d_fdiv(div_factor={standin_ratio} high_cycles={standin_ratio/2} i_count=0 rise_delay=200e-12 fall_delay=200e-12)
aout [divided] [d] toanalog
.model toanalog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=60p t_fall=60p)
amc [low] [mc] toanalog
alow low zero
.model zero d_pulldown(load=1e-15)
.ends counter

.subckt retime vdd vss d ck bypass fb
ain [d ck] [data clock] todigital
.model todigital adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=1e-12 fall_delay=1e-12)
aflop data clock low low sampled sampled_bar flop
.model flop d_dff(clk_delay=80e-12 set_delay=1e-12 reset_delay=1e-12 ic=0 rise_delay=1e-12 fall_delay=1e-12)
alow low zero
.model zero d_pulldown(load=1e-15)
aout [sampled] [fb] toanalog
.model toanalog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p)
rbypass bypass vss 1meg
.ends retime

.subckt cp vdd vss up upb dn dnb icp2 icp1 icp0 frz pre vpre iref ibop vctrl
* Icp = (4 + code) x 5 uA, steered by the detector's outputs and stopped by frz
bpump vss vctrl I = 5u*(4 + 4*v(icp2)/v(vdd) + 2*v(icp1)/v(vdd) + v(icp0)/v(vdd))*(v(up)-v(dn))/v(vdd)*(1-v(frz)/v(vdd))
bpreset vctrl vss I = (v(vctrl)-v(vpre))/2k*v(pre)/v(vdd)
* iref sinks the bias current as the pump's diode would
riref iref vss 100k
ribop ibop vss 300k
.ends cp

${preamble}
.param code0=0 code1=0 code2=0 held=0.9

vdd vdd 0 {vdd}
xbias vdd 0 en vsel1 vsel0 iref ibop vpre bias
xcp vdd 0 up upb dn dnb icp2 icp1 icp0 frz pre vpre iref ibop vctrl cp
xlpf vctrl 0 lpf

* OUTPUT
* vctrl is held, so the output is the short-circuit noise current of pump, bias and filter at the loop's node.
vhold vctrl 0 {held}
hsense sense 0 vhold 1
vinput input 0 dc 0 ac 1
rinput input 0 1k

* CONTROLS
* up and dn are both on, as for the detector's reset time in lock.
${sources}

.control
set num_threads=1
set filetype=ascii
${runs}
.endc
.end

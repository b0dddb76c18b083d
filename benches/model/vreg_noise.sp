${preamble}
.param load=1m switched=1p

* SUPPLY AND ENABLE
* The supply is the noise analysis's input, so it carries an ac value.
vdd vdd 0 dc {vdd} ac 1
${sources}

* REGULATOR AND ITS LOAD
* The ring and vcobuf's first stage load the output as they draw: their mean current and the capacitance that they
* switch, and no resistor, which would shunt the regulator's output impedance.
xvreg vdd 0 en vreg pgood vreg
cw_vreg vreg 0 {wire_scale*20f} $$ regulator to ring and buffer, as cells/lahfwd.spice wires it
iload vreg 0 {load}
cload vreg 0 {switched}
cpgood pgood 0 ${pgood_load}
${nodeset}

.control
set num_threads=1
set filetype=ascii
${runs}
.endc
.end

${preamble}

* DEVICES AT THE BIAS POINTS
* Every terminal is held by a source, so each device's drain current noise reaches only its own drain source.
${devices}

* DRAIN CURRENT SUM
* The H sources are noiseless and add the drain source currents into one output, whose noise summary keeps each
* device apart.
${senses}
vinput input 0 dc 0 ac 1
rinput input 0 1k

.control
set num_threads=1
set filetype=ascii
noise v(${output}) vinput dec ${points} ${start} ${stop} 1
setplot noise1
write ${raw}
.endc
.end

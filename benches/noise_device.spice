* Noise bench: drain current noise of one ring device at sampled bias points

* the device with every terminal held by a source, its drain current sensed
vdrain drain 0 dc 0
vgate gate 0 dc 0 ac 1
vsource source 0 dc 0
vbulk bulk 0 dc ${bulk}
${device}
hsense sensed 0 vdrain 1

.options rshunt=1e9 abstol=1e-10

.control
set wr_singlescale
set wr_vecnames
${points}
let finished = 1
print finished
.endc

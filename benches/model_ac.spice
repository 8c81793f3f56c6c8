* Model bench: linear phase-domain loop, phases in reference cycles

* reference phase and phase error
vphase reference 0 dc 0 ac 1
eerror error 0 reference feedback 1

* phase detector's sampling delay, then the pump's mean current
${sampling}
gpump 0 vctrl sampled 0 ${current}

* filter at the corner's spreads
.model model_filter filter
nfilter vctrl vz 0 model_filter r=${resistor} cz=${zero_cap} cp=${pole_cap}
+ res_spread=${res_spread} cap_spread=${cap_spread}

* delay and pole of the path from vctrl to frequency
${control}

* oscillator phase and divider
gvco 0 ring effective 0 ${kvco}
cvco ring 0 1
rvco ring 0 1e15
edivider feedback 0 ring 0 ${inverse_ratio}

.ac dec ${points} ${start} ${stop}

.control
run
set wr_singlescale
set wr_vecnames
let transfer_re = real(v(feedback))
let transfer_im = imag(v(feedback))
wrdata ${table} transfer_re transfer_im
let finished = 1
print finished
.endc

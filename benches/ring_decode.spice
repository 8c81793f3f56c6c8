* Ring bench: band decoder outputs at every code

* the ring's band decoder alone, its inputs stepped through the codes by kit buffers
${decoder}

* supplies, the fixtures on their own
vanalog vdda 0 {vdd}
vfixture vfix 0 {vdd}
${codes}

.options method=trap rshunt=1e9 abstol=1e-10
.tran 1p ${stop} 0 5p

.control
run
set wr_singlescale
set wr_vecnames
wrdata ${table} ${vectors}
let finished = 1
print finished
.endc

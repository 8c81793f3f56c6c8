* Model bench: behavioural loop from a cold start

* supply and reference
vsupply vdd 0 {vdd}
vref ref 0 ${reference}

* oscillator and feedback divider fitted at the corner
.model model_vco band_vco
nvco vctrl band0 band1 band2 band3 n0 n1 n2 n3 n4 div_rst en fb vdd 0 model_vco
${oscillator}
cfb fb 0 1f

* filter and hold path, with the hold resistances measured at the corner
.model model_filter hold_filter
nfilter vctrl vz hold sel_lo sel_hi vdd 0 model_filter
${filter}

* tristate phase detector with its reset delay, and the wide flag sampled
* a wide delay after each pulse starts. XSPICE delays are inertial, so the
* start of a pulse is held until it has passed the delay.
aedges [ref fb] [ref_d fb_d] edge_bridge
ahigh high high_level
aup high ref_d null reset up_d up_bar flop
adown high fb_d null reset dn_d dn_bar flop
areset [up_d dn_d] reset reset_gate
apulse [up_d dn_d] pulse_d pulse_gate
astart high pulse_d null pulse_late pulse_start start_bar flop
alate pulse_start pulse_late late_buffer
awide pulse_d pulse_late null null wide_d wide_bar flop
alevels [up_d dn_d] [up dn] level_bridge
.model edge_bridge adc_bridge(in_low={0.49*vdd} in_high={0.51*vdd} rise_delay=1e-12 fall_delay=1e-12)
.model high_level d_pullup(load=1e-12)
.model flop d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)
.model reset_gate d_and(rise_delay=${reset_delay} fall_delay=1e-12)
.model pulse_gate d_or(rise_delay=1e-12 fall_delay=1e-12)
.model late_buffer d_buffer(rise_delay=${wide_delay} fall_delay=1e-12)
.model level_bridge dac_bridge(out_low=0 out_high=1 t_rise=1e-12 t_fall=1e-12)

* pump fitted per code at the corner, UP and DN apart
bpump 0 vctrl i=((${up_fixed} + ${up_unit}*v(code))*v(up) - (${down_fixed} + ${down_unit}*v(code))*v(dn))*v(pump_en)/{vdd}
bcode code 0 v=(v(icp0) + 2*v(icp1) + 4*v(icp2) + 8*v(icp3))/{vdd}

* band code, for the record
bband band 0 v=(v(band0) + 2*v(band1) + 4*v(band2) + 8*v(band3))/{vdd}

* control logic
${controls}

* lock flag delayed, to end the run once the phase error has been seen settled after it
rlock lock lock_late 1meg
clock lock_late 0 ${lock_cap}

.ic v(vctrl)=${start} v(vz)=${start}
.options method=trap
.tran ${step} ${stop} 0 ${maxstep}

.control
${stop_when}
run
set wr_singlescale
set wr_vecnames
wrdata ${table} v(ref) v(fb) v(vctrl) v(lock) v(hold) v(code) v(band)
let finished = 1
print finished
.endc

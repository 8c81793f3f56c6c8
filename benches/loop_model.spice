* Loop bench: behavioural loop for the phase step

* supply and reference
vsupply vdd 0 {vdd}
vref ref 0 pwl(${reference})
vpump pump_on 0 pwl(${pump})

* oscillator and divider fitted to the transistor ring
.model model_vco vco
nvco vctrl fb vco_out vdd 0 model_vco fcenter=${fcenter} vcenter=${vcenter}
+ k1=${k1} k2=${k2} k3=${k3} vmin=${vmin} vmax=${vmax} fnominal=${fnominal} ratio=${ratio}
+ control_delay=${control_delay} control_pole=${control_pole} delay=${delay} edge_step=${edge_step}
rvco_out vco_out 0 1meg

* filter at the corner's spreads
.model model_filter filter
nfilter vctrl vz 0 model_filter r=${resistor} cz=${zero_cap} cp=${pole_cap}
+ res_spread={res_spread} cap_spread={cap_spread}

* tristate phase detector with a reset delay
aedges [ref fb] [ref_edge fb_edge] edge_bridge
ahigh high high_level
aup high ref_edge null reset up up_bar flop
adown high fb_edge null reset down down_bar flop
areset [up down] reset reset_gate
alevels [up down] [up_level down_level] level_bridge
.model edge_bridge adc_bridge(in_low={0.49*vdd} in_high={0.51*vdd} rise_delay=1e-15 fall_delay=1e-15)
.model high_level d_pullup(load=1e-15)
.model flop d_dff(clk_delay=1e-15 set_delay=1e-15 reset_delay=1e-15 rise_delay=1e-15 fall_delay=1e-15)
.model reset_gate d_and(rise_delay=${reset_delay} fall_delay=1e-15)
.model level_bridge dac_bridge(out_low=0 out_high=1 t_rise=1e-12 t_fall=1e-12)

* pump fitted to the transistor pump at the lock voltage
bpump 0 vctrl i=(${current_up}*v(up_level) - ${current_down}*v(down_level))*v(pump_on)

.ic v(vctrl)=${preset} v(vz)=${preset}

.options method=trap
.tran ${step} ${stop} 0 ${maxstep}

.control
run
set wr_singlescale
set wr_vecnames
wrdata ${table} v(ref) v(fb) v(vctrl)
let finished = 1
print finished
.endc

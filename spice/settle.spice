* Behavioural oscillator and dividers of the settling run

.model settle_vco vco

.subckt settle_oscillator vctrl vbn vbp fb vdd vss
+ fcenter=4e9 vcenter=0.35 k1=5.3e9 k2=0 k3=0 vmin=0.2 vmax=0.5 fnominal=4e9 ratio=16 delay=0
+ edge_step=5e-12 cvbn=10f cvbp=10f control_delay=0 control_pole=0 fb_edge=15e-12

* The ring's gates load the bias, so vbn and vbp carry the gate capacitance
* of the ring devices on them at the operating point, which the bench reads
* from the transistor ring at the same corner.
cvbn vbn vss {cvbn}
cvbp vbp vss {cvbp}

* oscillator and feedback divider fitted to the transistor ring
nvco vctrl fb vco_out vdd vss settle_vco fcenter={fcenter} vcenter={vcenter}
+ k1={k1} k2={k2} k3={k3} vmin={vmin} vmax={vmax} fnominal={fnominal} ratio={ratio} delay={delay}
+ control_delay={control_delay} control_pole={control_pole} edge_step={edge_step} fb_edge={fb_edge}
rvco_out vco_out vss 1meg

.ends settle_oscillator

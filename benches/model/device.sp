* gusq model: one pair device at its running bias, for its noise and gain

* One pair device of gusq_core (32/0.13 um, drawn as two halves of eight
* 2 um fingers; one 16-finger instance here) with its well network as in
* gusq_core and gusq_analog: the n-well estimates of gusq_nwell, 20 kohm
* of rppd to vbias and 1.6 kohm of rppd and 60 fF of cap_cmim to the other
* core's node, which is an ac ground here.
* The drain returns to its bias through a noiseless 1 ohm, so v(drain,
* drain_bias) is the drain's short-circuit current in amperes.
* gusq/characterise.py sets the biases from the driven runs.

.param vg=0.5 vd=0.5 vs=1.2 vb=1.18 vn=0.5 gac=1 dac=0

vgate gate 0 dc {vg} ac {gac}
vdrain drain_bias 0 dc {vd} ac {dac}
rsense drain drain_bias 1 noisy=0
vsource source 0 dc {vs}
vbias vbias 0 dc {vb}
vnode node 0 dc {vn}

xpair drain gate source well sg13_lv_pmos w=32u l=0.13u ng=16
xnwell tap well 0 gusq_nwell
xbias vbias tap 0 rppd w=0.5u l=38u
xseries drive tap 0 rppd w=1u l=6u
xcouple node drive cap_cmim w=6.3u l=6.3u

* a poly resistor alone, to check that the kit's rppd makes thermal noise:
* 10 kohm, read open-circuit through a noiseless load
vprobe probe_bias 0 dc 0 ac 0
xprobe probe_bias probe 0 rppd w=0.5u l=20u
rprobe probe 0 1e12 noisy=0

* One varactor of gusq_core (14/0.5 um in 14 fingers): gate on a tank node,
* source, drain and well on vtune. Its capacitance is read small-signal at
* the tank's running level, and large-signal under a sinusoid of the
* running swing of a node, as the fundamental of its current.
.param vtank=0.5 vtn=0.6 vamp=0.4 vac=0 fd=5.5e9
vvaractor varactor_gate 0 dc {vtank} ac {vac} sin({vtank} {vamp} {fd} 0 0 0)
vtune_level tune_level 0 dc {vtn}
xvaractor tune_level varactor_gate tune_level tune_level sg13_lv_pmos w=15.4u l=0.5u ng=14

* the same pair device with its well straight on vbias, so that the well
* network's share of the drain noise is the difference
vchannel channel_bias 0 dc {vd}
rchannel channel channel_bias 1 noisy=0
xchannel channel gate source vbias sg13_lv_pmos w=32u l=0.13u ng=16

* a poly resistor's resistance, for the noise check above
vohm ohm_bias 0 dc 1
xohm ohm_bias 0 0 rppd w=0.5u l=20u

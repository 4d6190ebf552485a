* gusq model: the pair device's channel noise over the cycle

* One copy of the pair device (as xchannel in device.sp, well held at its
* bias) a phase of the driven swing, each at that phase's bias. Its drain
* returns through a noiseless 1 ohm, and a noiseless source scales that
* current by the phase's weight into a series string. The copies' noise is
* uncorrelated, so the string's end carries the weighted sum of their
* densities. gusq/characterise.py writes one instance a phase.

.subckt cycle_phase sum_out sum_in vd=0.5 vg=0.5 vs=1.2 vb=1.18 weight=0
vdrain drain_bias 0 dc {vd}
rsense drain drain_bias 1 noisy=0
vgate gate 0 dc {vg}
vsource source 0 dc {vs}
vbulk bulk 0 dc {vb}
xdevice drain gate source bulk sg13_lv_pmos w=32u l=0.13u ng=16
eweight sum_out sum_in drain drain_bias {weight}
.ends cycle_phase

* the noise analysis's input, which nothing else uses
vinput input 0 dc 0 ac 1
rinput input 0 1k noisy=0

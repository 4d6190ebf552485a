* gusq's analog part running, enables held high through their pins, its
* supply vdd given by the deck (benches/running.inc, or a step in push)

.param spread=1 power=1
.include cells/gusq.spice

* supply and controls
vpower pwr_on 0 {vdd*power}
vbuffers buf_on 0 {vdd*power}
vcode2 code2_source 0 {vdd*floor(set_code/4)}
vcode1 code1_source 0 {vdd*(floor(set_code/2)-2*floor(set_code/4))}
vcode0 code0_source 0 {vdd*(set_code-2*floor(set_code/2))}
rcode2 code2_source code2 1k
rcode1 code1_source code1 1k
rcode0 code0_source code0 1k
vtune_source tune_source 0 {set_vtune}
rtune tune_source vtune 1k

xdut vdd 0 pwr_on buf_on code2 code1 code0 vtune oip oin oqp oqn gusq_analog spread={spread}

* the specification's load
xload_ip oip 0 cparasitic c=30f
xload_in oin 0 cparasitic c=30f
xload_qp oqp 0 cparasitic c=30f
xload_qn oqn 0 cparasitic c=30f

* An LC tank can't be given a swing by .ic, since the operating point
* shorts every coil. Two strong charge kicks, a quarter period apart, put
* both tanks near their running swing in the chosen order instead.
ikick_i_early 0 xdut.ip pulse(0 {2m*i_first} 0.2n 50p 50p 100p 1)
ikick_q_late 0 xdut.qp pulse(0 {2m*i_first} 0.245n 50p 50p 100p 1)
ikick_q_early 0 xdut.qp pulse(0 {2m*(1-i_first)} 0.2n 50p 50p 100p 1)
ikick_i_late 0 xdut.ip pulse(0 {2m*(1-i_first)} 0.245n 50p 50p 100p 1)

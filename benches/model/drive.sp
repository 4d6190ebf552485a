* gusq model: the running circuit driven across its tank nodes

* The analog part runs with both enables high, as in the oscillator benches.
* Two floating sources hold the differential voltage of each core's tank,
* core q a quarter period behind core i (seq=1, the designed sequence) or
* ahead of it (seq=-1); each tank's common mode is left to the circuit, so
* the centre taps, wells and bank bias find their running levels. The
* fundamental of a source's current over its voltage is the admittance that
* the rest of the circuit, coil included, presents at that swing. With the
* ac sources the same holds at the operating point (small signal); qac=0
* holds core q still there.
* gusq/characterise.py includes the kit's models, the core's netlist and the
* other blocks' schematics ahead of this, and writes the runs.

.param set_code=0 set_vtune=0.6 amp=0.35 seq=1 fd=5.5e9 qac=1

* supply and controls, as in benches/running.inc
vsupply vdd 0 {vdd}
vpower pwr_on 0 {vdd}
vbuffers buf_on 0 {vdd}
vcode2 code2_source 0 {vdd*floor(set_code/4)}
vcode1 code1_source 0 {vdd*(floor(set_code/2)-2*floor(set_code/4))}
vcode0 code0_source 0 {vdd*(set_code-2*floor(set_code/2))}
rcode2 code2_source code2 1k
rcode1 code1_source code1 1k
rcode0 code0_source code0 1k
vtune_source tune_source 0 {set_vtune}
rtune tune_source vtune 1k

xdut vdd 0 pwr_on buf_on code2 code1 code0 vtune oip oin oqp oqn gusq_analog

* the specification's load
xload_ip oip 0 cparasitic c=30f
xload_in oin 0 cparasitic c=30f
xload_qp oqp 0 cparasitic c=30f
xload_qn oqn 0 cparasitic c=30f

* amp is the swing of each node, so the differential peak is twice it
vdrive_i xdut.ip xdut.in dc 0 ac 1 sin(0 {2*amp} {fd} 0 0 0)
vdrive_q xdut.qp xdut.qn dc 0 ac {qac} {-90*seq} sin(0 {2*amp} {fd} 0 0 {-90*seq})

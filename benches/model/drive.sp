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

* a Vtune staircase and a supply step, both off unless set
* With stair=1 Vtune climbs from set_vtune by tune_step at stair_first and
* every stair_dwell after it, seven steps that pass over mid tune (which
* has drives of its own); supply_step lifts vdd at supply_at.
.param stair=0 tune_step=0.1 stair_first=2n stair_dwell=0.85n edge=20p
.param supply_step=0 supply_at=10n

* supply and controls, as in benches/running.inc
vsupply vdd supply_step_node {vdd}
vsupply_step supply_step_node 0 pwl(0 0 {supply_at} 0 {supply_at+0.1n} {supply_step})
vpower pwr_on 0 {vdd}
vbuffers buf_on 0 {vdd}
vcode2 code2_source 0 {vdd*floor(set_code/4)}
vcode1 code1_source 0 {vdd*(floor(set_code/2)-2*floor(set_code/4))}
vcode0 code0_source 0 {vdd*(set_code-2*floor(set_code/2))}
rcode2 code2_source code2 1k
rcode1 code1_source code1 1k
rcode0 code0_source code0 1k
vtune_source tune_source stair_node {set_vtune}
vstair stair_node 0 pwl(0 0
+ {stair_first} 0 {stair_first+edge} {stair*tune_step}
+ {stair_first+stair_dwell} {stair*tune_step} {stair_first+stair_dwell+edge} {2*stair*tune_step}
+ {stair_first+2*stair_dwell} {2*stair*tune_step} {stair_first+2*stair_dwell+edge} {3*stair*tune_step}
+ {stair_first+3*stair_dwell} {3*stair*tune_step} {stair_first+3*stair_dwell+edge} {5*stair*tune_step}
+ {stair_first+4*stair_dwell} {5*stair*tune_step} {stair_first+4*stair_dwell+edge} {6*stair*tune_step}
+ {stair_first+5*stair_dwell} {6*stair*tune_step} {stair_first+5*stair_dwell+edge} {7*stair*tune_step}
+ {stair_first+6*stair_dwell} {7*stair*tune_step} {stair_first+6*stair_dwell+edge} {8*stair*tune_step})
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

gusq core start-up gain, settled swing and device stress

.param code=0 set_code={code} set_vtune={0.2+0.8*floor(code/4)} i_first=1
.include benches/running.inc
.option method=trap

.include benches/loop_gain.inc

* The kicks start the tank within 0.6 % of its settled swing, and 10-15 ns
* reads within 0.2 % of 20-25 ns at every corner (25 ns runs of the
* clean-clone CI at commit 7e1c064); stress, forward bias and coupling lag
* over 10-20 ns read within 1 mV, 0.2 mV and 0.3 degrees of 15-25 ns. So the
* run lasts 20 ns, the swing is read over its last 5 ns and the post script
* reads the rest from 10 ns.
* Trapezoidal at 3.5 ps, as quad: at ff_cold, codes 0 and 7, swing, peak
* gate voltage and forward bias within 2.2 mV of a 1 ps run (time-step
* study, design failures).
.control
save xdut.ip xdut.in xdut.qp xdut.qn xdut.vcore vtune xdut.well_ip xdut.well_in xdut.well_qp xdut.well_qn
tran 1p 20n 0 3.5p
let tank = v(xdut.ip) - v(xdut.in)
meas tran swing_pp pp tank from=15n to=20n
let swing_v = swing_pp / 2
print swing_v
set wr_singlescale
set wr_vecnames
wrdata nodes.txt v(vtune) v(xdut.vcore) v(xdut.ip) v(xdut.in) v(xdut.qp) v(xdut.qn) v(xdut.well_ip) v(xdut.well_in) v(xdut.well_qp) v(xdut.well_qn)
.endc

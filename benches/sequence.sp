gusq sequence selection, launched in the wrong sequence; the core's start-up gain, settled swing and stress

.param code=0 i_first=0 set_code={code} set_vtune={0.2+0.8*floor(code/4)}
.include benches/running.inc

.include benches/loop_gain.inc

* quad's integration and step: at 4 ps the peak gate voltage at ff_cold
* reads within 2.6 mV above a 1 ps run (codes 0 and 7), forward bias within
* 0.5 mV and I's lead within 0.03 degrees (ngspice on the run decks of the
* clean-clone CI run at commit e333f65)
.option method=trap

* The core rows read their figures here, from the same circuit, corners
* and codes as the core bench, so that no run repeats another: the swing
* once the sequence has turned (35-40 ns, where the core bench reads 15-20
* ns of a start in the stated sequence), and stress, forward bias and
* coupling lag over 10-40 ns, the turn included.
.control
save oip oin oqp oqn xdut.ip xdut.in xdut.qp xdut.qn xdut.vcore vtune xdut.well_ip xdut.well_in xdut.well_qp xdut.well_qn
tran 1p 40n 0 4p
let tank = v(xdut.ip) - v(xdut.in)
meas tran swing_pp pp tank from=35n to=40n
let swing_v = swing_pp / 2
print swing_v
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(oip) v(oin) v(oqp) v(oqn)
wrdata nodes.txt v(vtune) v(xdut.vcore) v(xdut.ip) v(xdut.in) v(xdut.qp) v(xdut.qn) v(xdut.well_ip) v(xdut.well_in) v(xdut.well_qp) v(xdut.well_qn)
.endc

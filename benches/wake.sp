gusq wake-up from sleep, whole macro with its sequencer

.param kick=1
.include cells/gusq.spice

* supply through its package
vsupply supply 0 {vdd}
rpackage supply package 1
lpackage package vdd 1n

* clock, 40 MHz, rising edges at 2 ns + k 25 ns
vclock clock_source 0 pulse(0 {vdd} 1.95n 100p 100p 12.4n 25n)
rclock clock_source clk 50

* enable at 1 ns, 1 ns before a rising clock edge: until then the circuit
* holds its sleeping operating point, so the run need not start earlier
venable enable_source 0 pwl(0 0 0.95n 0 1.05n {vdd})
renable enable_source en 50

* code 4, mid tune
vcode2 code2_source 0 {vdd}
vcode1 code1_source 0 0
vcode0 code0_source 0 0
rcode2 code2_source code2 1k
rcode1 code1_source code1 1k
rcode0 code0_source code0 1k
vtune_source tune_source 0 0.6
rtune tune_source vtune 1k

xdut vdd 0 en clk code2 code1 code0 vtune oip oin oqp oqn rdy gusq

* the specification's load
xload_ip oip 0 cparasitic c=30f
xload_in oin 0 cparasitic c=30f
xload_qp oqp 0 cparasitic c=30f
xload_qn oqn 0 cparasitic c=30f
xload_ready rdy 0 cparasitic c=10f

* 10 uA, 100 ps into core i (kick 1) or core q (kick 2), 5 ns after enable
ikick_i 0 xdut.xanalog.ip pulse(0 {10u*(2-kick)} 5.95n 10p 10p 90p 1)
ikick_q 0 xdut.xanalog.qp pulse(0 {10u*(kick-1)} 5.95n 10p 10p 90p 1)

* Ready comes at about 76.5 ns at every corner, so the run ends 85 ns after
* enable and the settled window is the 5 ns (27 cycles) from 81 to 86 ns.
* Against the same run to 101 ns with the window at 81-101 (tt, kick 1,
* signoff sim of this deck, 2026-12-24) drive read 2.26233 V against
* 2.26229, the amplitude error 0.0076 dB against 0.0074, the frequency
* 5.38900 GHz against 5.38902 and every other figure the same to four
* digits; earlier runs to 131 ns had moved power by 5 uW.
* Trapezoidal at 4 ps: against gear at 1 ps (tt, ss_hot and ff_cold, kick 1,
* commit 35bb94d) it read the quadrature error at ready within 0.048
* degrees, drive within 0.4 mV and the peak gate voltage 3.2 mV high at
* ff_cold, where gear at 3 ps, which ran here before, read 0.12 degrees and
* 12 mV off. It ran through the clock's edges in all ten runs on the
* extraction before and in those three on this one, where it had stopped
* on an earlier drawing (design failures, time-step study).
.option method=trap
.control
save oip oin oqp oqn rdy en vdd supply i(vsupply) vtune
save xdut.xanalog.vcore xdut.xanalog.ip xdut.xanalog.in xdut.xanalog.qp xdut.xanalog.qn
save xdut.xanalog.well_ip xdut.xanalog.well_in xdut.xanalog.well_qp xdut.xanalog.well_qn
save xdut.buf_on xdut.xanalog.xbuffer_ip.gate xdut.xanalog.xbuffer_ip.psrc xdut.xanalog.xbuffer_ip.buf_off xdut.xanalog.xbuffer_in.gate xdut.xanalog.xbuffer_in.psrc xdut.xanalog.xbuffer_in.buf_off xdut.xanalog.xbuffer_qp.gate xdut.xanalog.xbuffer_qp.psrc xdut.xanalog.xbuffer_qp.buf_off xdut.xanalog.xbuffer_qn.gate xdut.xanalog.xbuffer_qn.psrc xdut.xanalog.xbuffer_qn.buf_off
tran 1p 86n 0 4p

* supply
meas tran supply_a avg i(vsupply) from=81n to=86n
let power_mw = -supply_a * v(supply)[0] * 1e3
print power_mw
meas tran inrush_a min i(vsupply) from=1n to=11n
let inrush_ma = -inrush_a * 1e3
print inrush_ma
meas tran vdd_min_v min v(vdd) from=1n to=86n


set wr_singlescale
set wr_vecnames
wrdata wave.txt v(oip) v(oin) v(oqp) v(oqn) v(rdy) v(en)
wrdata nodes.txt v(vtune) v(xdut.xanalog.vcore) v(xdut.xanalog.ip) v(xdut.xanalog.in) v(xdut.xanalog.qp) v(xdut.xanalog.qn) v(xdut.xanalog.well_ip) v(xdut.xanalog.well_in) v(xdut.xanalog.well_qp) v(xdut.xanalog.well_qn) v(vdd) v(xdut.buf_on) v(oip) v(oin) v(oqp) v(oqn) v(xdut.xanalog.xbuffer_ip.gate) v(xdut.xanalog.xbuffer_ip.psrc) v(xdut.xanalog.xbuffer_ip.buf_off) v(xdut.xanalog.xbuffer_in.gate) v(xdut.xanalog.xbuffer_in.psrc) v(xdut.xanalog.xbuffer_in.buf_off) v(xdut.xanalog.xbuffer_qp.gate) v(xdut.xanalog.xbuffer_qp.psrc) v(xdut.xanalog.xbuffer_qp.buf_off) v(xdut.xanalog.xbuffer_qn.gate) v(xdut.xanalog.xbuffer_qn.psrc) v(xdut.xanalog.xbuffer_qn.buf_off)
.endc

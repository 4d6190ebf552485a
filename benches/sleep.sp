gusq sleep current, enable low

.param code=0 clock_on=1
.include cells/gusq.spice

vsupply vdd 0 {vdd}

* clock, 40 MHz, 100 ps edges
vclock clock_source 0 pulse(0 {vdd*clock_on} 1n 100p 100p 12.4n 25n)
rclock clock_source clk 50

venable enable_source 0 0
renable enable_source en 50

vcode2 code2_source 0 {vdd*floor(code/4)}
vcode1 code1_source 0 {vdd*(floor(code/2)-2*floor(code/4))}
vcode0 code0_source 0 {vdd*(code-2*floor(code/2))}
rcode2 code2_source code2 1k
rcode1 code1_source code1 1k
rcode0 code0_source code0 1k
vtune_source tune_source 0 0.6
rtune tune_source vtune 1k

xdut vdd 0 en clk code2 code1 code0 vtune oip oin oqp oqn rdy gusq

xload_ip oip 0 cparasitic c=30f
xload_in oin 0 cparasitic c=30f
xload_qp oqp 0 cparasitic c=30f
xload_qn oqn 0 cparasitic c=30f
xload_ready rdy 0 cparasitic c=10f

* Leakage is read from a transient, as the average over four clock
* periods after the nodes have settled: at ff_hot the averages over 25-125,
* 50-150, 75-175 and 100-200 ns agree within 0.001 uA (scratch run of this
* deck on the extracted core), so the window starts at 50 ns. The clock's
* edges set the steps, not the limit: with 200 ps instead of 50 the figure
* at ff_hot moved by 1.3 nA (signoff sim at ff_hot, drawn core and buffer).
.control
save i(vsupply)
tran 20p 150n 0 200p
meas tran low_a avg i(vsupply) from=50n to=150n
let i_ua = -low_a * 1e6
print i_ua

alterparam code=7
reset
tran 20p 150n 0 200p
meas tran high_a avg i(vsupply) from=50n to=150n
let i_ua = -high_a * 1e6
print i_ua

alterparam code=0
alterparam clock_on=0
reset
tran 20p 150n 0 200p
meas tran stopped_a avg i(vsupply) from=50n to=150n
let i_stopped_ua = -stopped_a * 1e6
print i_stopped_ua
.endc

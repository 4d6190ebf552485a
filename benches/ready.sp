gusq sequencer ready time at both ends of the enable window

.include build/seq/gusq_seq.spice

* supply
vsupply vdd 0 {vdd}

* clocks, 40 MHz, rising edges (50 %) at 2.55 ns + k 25 ns
vclock_early clock_early_source 0 pulse(0 {vdd} 2.5n 100p 100p 12.4n 25n)
rclock_early clock_early_source clock_early 50
vclock_late clock_late_source 0 pulse(0 {vdd} 2.5n 100p 100p 12.4n 25n)
rclock_late clock_late_source clock_late 50

* enables, 1 ns before and 1 ns after the rising edge at 27.55 ns
venable_early enable_early_source 0 pwl(0 0 26.5n 0 26.6n {vdd})
renable_early enable_early_source enable_early 50
venable_late enable_late_source 0 pwl(0 0 28.5n 0 28.6n {vdd})
renable_late enable_late_source enable_late 50

* sequencers
xearly vdd 0 clock_early enable_early power_early buffer_early ready_early gusq_seq
xlate vdd 0 clock_late enable_late power_late buffer_late ready_late gusq_seq

* loads: header gate, four buffer enables, ready input
xpower_early power_early 0 cparasitic c=20f
xbuffer_early_0 buffer_early 0 cparasitic c=5f
xbuffer_early_1 buffer_early 0 cparasitic c=5f
xbuffer_early_2 buffer_early 0 cparasitic c=5f
xbuffer_early_3 buffer_early 0 cparasitic c=5f
xready_early ready_early 0 cparasitic c=10f
xpower_late power_late 0 cparasitic c=20f
xbuffer_late_0 buffer_late 0 cparasitic c=5f
xbuffer_late_1 buffer_late 0 cparasitic c=5f
xbuffer_late_2 buffer_late 0 cparasitic c=5f
xbuffer_late_3 buffer_late 0 cparasitic c=5f
xready_late ready_late 0 cparasitic c=10f

.control
save vdd enable_early ready_early enable_late ready_late
tran 10p 135n 0 20p

* thresholds at half the supply
let half = v(vdd)[0] / 2

* enable 50 % to ready 50 %
meas tran early trig v(enable_early) val=$&half rise=1 targ v(ready_early) val=$&half rise=1
meas tran late trig v(enable_late) val=$&half rise=1 targ v(ready_late) val=$&half rise=1
let ready_ns = early * 1e9
print ready_ns
let ready_ns = late * 1e9
print ready_ns
.endc

.end

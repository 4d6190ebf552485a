gusq_header drawn: turn-on into the cores' load

* supply through its package, as the wake bench
vsupply supply 0 {vdd}
rpackage supply package 1
lpackage package vdd 1n

* pwr_on at 1 ns from a logic driver
venable enable 0 pwl(0 0 0.95n 0 1.05n {vdd})
renable enable pwr_on 100

xdut vdd 0 pwr_on vcore vbias gusq_header

* the cores: their 6 mA as a resistor, and their vcore decap as drawn in
* gusq_core (two 31.5 x 21.1 um cap_cmim, 2 pF); the divider's decap on vbias
rcores vcore 0 {(vdd - 0.05)/6m}
xcore_decap_i vcore 0 cap_cmim w=31.5u l=21.1u
xcore_decap_q vcore 0 cap_cmim w=31.5u l=21.1u
xbias_decap vbias 0 cap_cmim w=25.8u l=25.8u

.control
set noaskquit
save v(vdd) v(vcore) i(vsupply)
tran 5p 15n 0 5p
linearize

* settled level: the mean of the last ns
let dt = time[1] - time[0]
let last = length(time) - 1
let span = floor(1e-9/dt)
let final = mean(v(vcore)[last - span, last])
let supply = mean(v(vdd)[last - span, last])

* settle: the last sample more than 2 % from the settled level, from
* pwr_on's mid-point at 1 ns
let outside = abs(v(vcore) - final) gt 0.02*final
let k = last
while k > 0
  if outside[k] > 0
    break
  end
  let k = k - 1
end
let settle_ns = (time[k] - 1e-9)*1e9
print settle_ns

* inrush: the supply's peak current after pwr_on, the load's included
let inrush_ma = -vecmin(i(vsupply))*1e3
print inrush_ma

* the header's own drop, scaled to 6 mA from its on-resistance
let load_ma = final/((supply - 0.05)/6m)*1e3
let drop_mv = (supply - final)*1e3*6/load_ma
print load_ma drop_mv
.endc
.end

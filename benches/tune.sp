gusq tuning range: lowest and highest frequency settings

.param step=0 set_code={7-7*step} set_vtune={1.0-0.8*step} i_first=1
.include benches/running.inc
.option method=trap

* Trapezoidal at 2 ps reads the lowest setting 1.6 MHz and the highest
* 2.5 MHz below 0.5 ps runs, within 2 % of each row's margin (98 MHz at
* ff_cold, 202 MHz at ff_hot, clean-clone CI run at commit d73b849); gear
* at 2 ps read them 7 and 11 MHz low (time-step study, design failures).

* Thirty periods from the 15th rising crossing: at ff_cold and ff_hot the
* lowest setting reads 0.6 MHz above the 30th to 60th (the swing
* still settling, so the error flatters nothing), the highest within 0.1 MHz
* (signoff sim of this deck measuring both, 2026-12-24). The 45th crossing
* comes by 9.5 ns at the lowest frequency of any corner (ss_hot, code 7 at
* 1.0 V, 4.85 GHz on the core bench), so each run ends at 10.5 ns.
.control
save xdut.ip xdut.in
tran 1p 10.5n 0 2p
meas tran low_start when v(xdut.ip)=v(xdut.in) rise=15
meas tran low_stop when v(xdut.ip)=v(xdut.in) rise=45
let f_min_ghz = 30 / (low_stop - low_start) / 1e9
print f_min_ghz

alterparam step=1
reset
tran 1p 10.5n 0 2p
meas tran high_start when v(xdut.ip)=v(xdut.in) rise=15
meas tran high_stop when v(xdut.ip)=v(xdut.in) rise=45
let f_max_ghz = 30 / (high_stop - high_start) / 1e9
print f_max_ghz
.endc

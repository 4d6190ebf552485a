gusq band overlap: code k at its low end against code k+1 at its high end

.param code=0 step=0 set_code={code+step} set_vtune={1.0-0.8*step} i_first=1
.include benches/running.inc
.option method=trap

* Trapezoidal at 4 ps: the two frequencies err alike, so the overlap reads
* within 0.2 MHz of 0.5 ps runs (time-step study, design failures).

* Thirty periods from the 15th rising crossing, as tune: the low-frequency
* end reads 0.6 MHz above the 30th to 60th, so the overlap at most
* that much low. At typical the 45th crossing comes by 9.2 ns (code 7 at
* 1.0 V, 4.98 GHz on the core bench), so each run ends at 10 ns.
.control
save xdut.ip xdut.in
tran 1p 10n 0 4p
meas tran low_start when v(xdut.ip)=v(xdut.in) rise=15
meas tran low_stop when v(xdut.ip)=v(xdut.in) rise=45
let f_low = 30 / (low_stop - low_start)
set low_hz = "$&f_low"

alterparam step=1
reset
tran 1p 10n 0 4p
meas tran high_start when v(xdut.ip)=v(xdut.in) rise=15
meas tran high_stop when v(xdut.ip)=v(xdut.in) rise=45
let f_high = 30 / (high_stop - high_start)

let overlap_mhz = (f_high - $low_hz) / 1e6
print overlap_mhz
.endc

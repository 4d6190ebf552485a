gusq supply pushing: frequency before and after a supply step while running

.param set_code=0 set_vtune=0.6 i_first=1
.option method=trap

* supply stepped up by 50 mV at 8 ns
vsupply vdd 0 pwl(0 {vdd-0.025} 8n {vdd-0.025} 8.5n {vdd+0.025})
.include benches/running_circuit.inc

* The first window (30 cycles from 2 ns) ends before the step and the
* second (40 cycles from 12 ns) begins 3.5 ns after it. Trapezoidal at
* 4 ps, as agree: its low reading of frequency is common to both windows.
.control
* the VTUNE pin at the running bias: its leakage at the operating point,
* and its capacitance from 1 MHz, through the bench's 1 kohm
op
let vtune_leak_na = -i(vtune_source) * 1e9
print vtune_leak_na
alter @vtune_source[acmag] = 1
ac lin 1 1e6 1e6
let vtune_cap_pf = imag(-i(vtune_source) / v(vtune)) / (2 * pi * 1e6) * 1e12
print vtune_cap_pf
alter @vtune_source[acmag] = 0
save xdut.ip xdut.in xdut.vcore xdut.cti xdut.well_ip
tran 1p 19.5n 0 4p
meas tran before_start when v(xdut.ip)=v(xdut.in) rise=1 td=2n
meas tran before_stop when v(xdut.ip)=v(xdut.in) rise=31 td=2n
meas tran after_start when v(xdut.ip)=v(xdut.in) rise=1 td=12n
meas tran after_stop when v(xdut.ip)=v(xdut.in) rise=41 td=12n
let f_before_ghz = 30 / (before_stop - before_start) / 1e9
let f_after_ghz = 40 / (after_stop - after_start) / 1e9
let pushing_mhz_v = (f_after_ghz - f_before_ghz) * 1e3 / 0.05
print f_before_ghz f_after_ghz pushing_mhz_v
set wr_singlescale
set wr_vecnames
wrdata nodes.txt v(xdut.ip) v(xdut.in) v(xdut.vcore) v(xdut.cti) v(xdut.well_ip)
.endc

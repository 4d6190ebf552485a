* a running start held until stop, its outputs written for the phase
* measurement
.csparam stop={stop}

* Trapezoidal at 4 ps: over the three worst of the 30 seeds it reads the
* phase error 0.012 to 0.036 degrees below a 1 ps run (3.5 ps: 0.010 to
* 0.028), within the 0.05 that the settle check allows (ngspice on the
* sample decks of the clean-clone CI run at commit e333f65, tt); gear at
* 2 ps read 0.04 low and at 3 ps 0.09 low (time-step study, design failures).
.option method=trap

.control
save oip oin oqp oqn
tran 1p $&stop 0 4p
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(oip) v(oin) v(oqp) v(oqn)
.endc

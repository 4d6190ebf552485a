* a running start held 35 ns, its outputs written for the phase measurement

* The kicks start both cores near their locked phases, so mismatch's error
* is there within the first 10 ns; what is left settles with a time
* constant of about 11 ns and amounts to a few hundredths of a degree. Over
* the 30 samples at tt (extracted core, 60 ns runs of the clean-clone CI at
* commit 7e1c064) the 20-30 ns window read at most 0.024 degrees below the
* 50-60 ns one, and moved at most 0.035 degrees from the 10-20 ns one. On
* the extraction with every block drawn one sample (4.74 degrees, clean-clone
* CI at commit dc66aeb) still moved 0.052 degrees between those windows, so
* the run lasts 35 ns and reads 25-35 ns; the post script refuses a sample
* whose error moves by more than 0.05 degrees (1 % of the limit) from the
* 10 ns before.

* Trapezoidal at 4 ps: over the three worst of the 30 seeds it reads the
* phase error 0.012 to 0.036 degrees below a 1 ps run (3.5 ps: 0.010 to
* 0.028), within the 0.05 that the settle check allows (ngspice on the
* sample decks of the clean-clone CI run at commit e333f65, tt); gear at
* 2 ps read 0.04 low and at 3 ps 0.09 low (time-step study, design failures).
.option method=trap

.control
save oip oin oqp oqn
tran 1p 35n 0 4p
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(oip) v(oin) v(oqp) v(oqn)
.endc

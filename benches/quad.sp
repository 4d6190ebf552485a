gusq untrimmed phase error, launched in the stated sequence

.param set_code=4 set_vtune=0.6 i_first=1
.include benches/running.inc

* Mismatch pulls the phases away at the locking rate, with a time constant
* of about 13 ns, so the run lasts 60 ns and the post script refuses a
* sample whose error still moves by more than 0.2 degrees over 10 ns.
.control
save oip oin oqp oqn
tran 1p 60n 0 2p
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(oip) v(oin) v(oqp) v(oqn)
.endc

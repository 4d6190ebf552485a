gusq sequence selection, launched in the wrong sequence

.param code=0 i_first=0 set_code={code} set_vtune={0.2+0.8*floor(code/4)}
.include benches/running.inc

* quad's integration and step
.option method=trap

.control
save oip oin oqp oqn
tran 1p 40n 0 3.5p
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(oip) v(oin) v(oqp) v(oqn)
.endc

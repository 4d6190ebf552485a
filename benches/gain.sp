gusq core start-up gain, no transient

.param code=0 set_code={code} set_vtune={0.2+0.8*floor(code/4)} i_first=1
.include benches/running.inc
.include benches/loop_gain.inc

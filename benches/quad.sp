gusq untrimmed phase error, launched in the stated sequence

.param set_code=4 set_vtune=0.6 i_first=1
.include benches/running.inc
.include benches/settled.inc

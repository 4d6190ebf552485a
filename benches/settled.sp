gusq settled quadrature, VTUNE held by a loop filter's capacitor

.param set_code=0 set_vtune=0.6 i_first=1 stop=35n
.include benches/running.inc

* A loop filter holds VTUNE at RF. Each tank's second harmonic reaches the
* pin through its varactors, and through 1 kohm alone the shared node
* swings and couples the two cores' common levels, which can hide an offset
* between the cores' returns (design failures).
cfilter vtune 0 10p

* At ss_hot, code 7, the error first swings through zero and then settles
* with a time constant of about 4 ns (5 ns windows read 1.61, 0.06, 0.48,
* 0.60, 0.64 and 0.65 degrees from 5 to 35 ns), so the run lasts 35 ns and
* reads its last 5 ns, which is refused if it moved by more than 0.05
* degrees from the 5 ns before. On the six runs of the rows the last
* window read within 0.006 degrees of the 35-45 ns window of 45 ns runs
* and moved at most 0.010 degrees (clean-clone CI at commit 8d88d4a).

.include benches/settled.inc

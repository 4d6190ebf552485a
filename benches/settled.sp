gusq settled quadrature, VTUNE held by a loop filter's capacitor

.param set_code=0 set_vtune=0.6 i_first=1 stop=45n
.include benches/running.inc

* A loop filter holds VTUNE at RF. Each tank's second harmonic reaches the
* pin through its varactors, and through 1 kohm alone the shared node
* swings and couples the two cores' common levels, which can hide an offset
* between the cores' returns (design failures).
cfilter vtune 0 10p

* At ss_hot, code 7, the error first swings through zero and then settles
* with a time constant of about 4 ns (5 ns windows of a 35 ns run read
* 1.61, 0.06, 0.48, 0.60, 0.64 and 0.65 degrees from 5 to 35 ns), so its
* 25-35 ns window moved 0.10 degrees from the one before; the run lasts
* 45 ns and reads 35-45 ns.

.include benches/settled.inc

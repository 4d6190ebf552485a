gusq settled quadrature, VTUNE held by a loop filter's capacitor

.param set_code=0 set_vtune=0.6 i_first=1
.include benches/running.inc

* A loop filter holds VTUNE at RF. Each tank's second harmonic reaches the
* pin through its varactors; with 1 kohm alone the shared node swings and
* couples the two cores' common levels, which on the extraction with
* resistance hid half of the ground returns' offset (ff_cold, code 0,
* Vtune 0.6 V: 3.5 degrees with 1 kohm alone, 7.5 with 10 pF on the pin).
cfilter vtune 0 10p

.include benches/settled.inc

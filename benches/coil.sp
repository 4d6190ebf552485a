gusq coil inductance and quality factor at 5.5 GHz

xcoil plus minus ct gusq_coil
vct ct 0 0
idrive_plus 0 plus dc 0 ac 1
idrive_minus minus 0 dc 0 ac 1

* a differential current of 1 A, so the impedance is v(plus) - v(minus)
.control
ac lin 3 5.4e9 5.6e9
let impedance = v(plus) - v(minus)
let l_nh = imag(impedance[1]) / (2 * pi * frequency[1]) * 1e9
let q = imag(impedance[1]) / real(impedance[1])
print l_nh
print q
.endc

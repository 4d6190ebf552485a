* gusq model: the coil's differential impedance against frequency

* As benches/coil.sp, swept: a differential current of 1 A, so the
* impedance is v(plus) - v(minus). The centre tap is grounded; a
* differential drive puts no fundamental on it.
xcoil plus minus ct gusq_coil
vct ct 0 0
idrive_plus 0 plus dc 0 ac 1
idrive_minus minus 0 dc 0 ac 1

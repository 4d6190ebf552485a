gusq_buf self-bias loop gain by Tian's method
.include cells/gusq_buf.spice

* The loop is the inverter closed on itself through the feedback
* resistor: gate, stage, out, resistor, back to gate. It is opened
* between the resistor and the gate, with the probe voltage source in
* series and the probe current injected at the resistor's end.

vsupply vdd 0 {vdd}
venable enable 0 {vdd}
renable enable buf_on 100

* tank node: its dc level through the tank's impedance
vtank tank 0 0.3
rtank tank in 700
ctank tank in 0.2p

xbuffer vdd 0 buf_on in out gate feedback psrc buf_off gusq_buf_open
cload out 0 30f

vprobe gate feedback dc 0 ac 1
iprobe 0 feedback dc 0 ac 0

.control
set noaskquit
op
ac dec 40 1e5 1e11
let tv = -v(feedback)/v(gate)
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 1e5 1e11
let ti = -(1 + i(vprobe))/i(vprobe)
let loop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac crossover when loop_db=0 fall=1
meas ac phase_deg find loop_deg at=crossover
let pm_deg = 180 + phase_deg
print pm_deg
.endc
.end

gusq_buf drawn: drive of one phase pair from the weakest tank swing

vsupply vdd 0 {vdd}

* enabled from the start, through a logic driver's impedance
venable enable 0 {vdd}
renable enable buf_on 100

* tank nodes in antiphase: 0.33 V at 5.5 GHz on 0.3 V, each through the
* tank's impedance, as the start-up bench drives one buffer
vtank_p tank_p 0 dc 0.3 sin(0.3 0.33 5.5G 0 0 0)
vtank_n tank_n 0 dc 0.3 sin(0.3 0.33 5.5G 0 0 180)
rtank_p tank_p in_p 700
ctank_p tank_p in_p 0.2p
rtank_n tank_n in_n 700
ctank_n tank_n in_n 0.2p

xbuffer_p vdd 0 buf_on in_p out_p gusq_buf
xbuffer_n vdd 0 buf_on in_n out_n gusq_buf
cload_p out_p 0 30f
cload_n out_n 0 30f

.control
set noaskquit
save v(out_p) v(out_n)
tran 1p 30n 0 2p
linearize

* differential swing of every input cycle over the last 10 ns
let drive = v(out_p) - v(out_n)
let period = 1/5.5e9
let dt = time[1] - time[0]
let cycles = floor(10e-9/period)
let first = floor((time[length(time)-1] - cycles*period - time[0])/dt)
let swing = vector(cycles)
let k = 0
while k < cycles
  let start = first + floor(k*period/dt)
  let stop = first + floor((k+1)*period/dt)
  let piece = drive[start,stop]
  let swing[k] = vecmax(piece) - vecmin(piece)
  let k = k + 1
end
let drive_vpp = mean(swing)
print drive_vpp
.endc
.end

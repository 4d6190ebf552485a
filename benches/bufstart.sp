gusq_buf start-up from its enable at the weakest tank swing
.include cells/gusq_buf.spice

vsupply vdd 0 {vdd}

* enable: 100 ps edge at 2 ns, from a logic driver's impedance
venable enable 0 pwl(0 0 2n 0 2.1n {vdd})
renable enable buf_on 100

* tank node: 0.33 V at 5.5 GHz on 0.3 V, through the tank's impedance;
* it runs before the buffer is enabled, as it does on wake-up. 0.33 V is
* the swing the buffer is designed for, below the smallest of the core
* bench (0.39 V a side, at ss_hot and code 7) so that the core may be
* retuned; 0.3 V is below the tanks' own dc level at every corner, so the
* gate starts further from its trip point than it does in the circuit.
vtank tank 0 dc 0.3 sin(0.3 0.33 5.5G)
rtank tank in 700
ctank tank in 0.2p

xbuffer vdd 0 buf_on in out gusq_buf
cload out 0 30f

.control
set noaskquit
save v(out) v(buf_on) v(vdd)
tran 1p 60n 0 2p
linearize
meas tran supply avg v(vdd) from=0 to=1n
let half = supply/2
meas tran enabled when v(buf_on)=half rise=1

* swing and mean of every input cycle after the enable
let period = 1/5.5e9
let dt = time[1] - time[0]
let cycles = floor((time[length(time)-1] - enabled)/period)
let swing = vector(cycles)
let level = vector(cycles)
let k = 0
while k < cycles
  let start = floor((enabled + k*period - time[0])/dt)
  let stop = floor((enabled + (k+1)*period - time[0])/dt)
  let piece = v(out)[start,stop]
  let swing[k] = vecmax(piece) - vecmin(piece)
  let level[k] = mean(piece)
  let k = k + 1
end

* settled values: the last 10 ns
let tail = floor(10e-9/period)
let swing_end = mean(swing[cycles-tail,cycles-1])
let level_end = mean(level[cycles-tail,cycles-1])

* last cycle outside 5 % of either
let outside = -1
let k = 0
while k < cycles
  if abs(swing[k] - swing_end) gt 0.05*swing_end
    let outside = k
  end
  if abs(level[k] - level_end) gt 0.05*level_end
    let outside = k
  end
  let k = k + 1
end

* an output that never swings has not started: report the whole run
if swing_end lt 0.1*supply
  let outside = cycles - 1
end
let settle_ns = (outside + 1)*period*1e9
print swing_end level_end settle_ns
.endc
.end

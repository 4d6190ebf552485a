* each core's small-signal loop gain at start-up, loaded: the first analyses
* of the decks that include this after running.inc

* 1 A differential test current into core i, for the ac runs
itest_plus 0 xdut.ip dc 0 ac 1
itest_minus xdut.in 0 dc 0 ac 1

* The loop gain is the pair's negative conductance over the tank's loss.
* With the pair running, the real part of the tank's impedance peaks at
* 1/(loss - gain), a negative number; with the header off, at 1/loss.
.control
save xdut.ip xdut.in
ac lin 601 4e9 7e9
let running = 1 / vecmin(real(v(xdut.ip) - v(xdut.in)))
set running_s = "$&running"

alterparam power=0
reset
ac lin 601 4e9 7e9
let loss = 1 / vecmax(real(v(xdut.ip) - v(xdut.in)))
let loop_gain = 1 - $running_s / loss
print loop_gain

alterparam power=1
reset
.endc

gusq_bias drawn: the well bias against the supply

vsupply vdd 0 {vdd}

* enabled, through a logic driver's impedance
venable enable 0 {vdd}
renable enable pwr_on 100

xdut vdd 0 pwr_on vbias gusq_bias

.control
set noaskquit
op
let ratio = v(vbias)/v(vdd)
print ratio
.endc
.end

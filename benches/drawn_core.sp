gusq drawn core with its two coils, running at one code

.param code=0 set_code={code} set_vtune={0.2+0.8*floor(code/4)}
* the band's edge at this end and the sense of the margin, read back below
.param band_edge={5.85-0.7*floor(code/4)} band_sense={1-2*floor(code/4)}

xdut vcore vbias vtune code2 code1 code0 ip in qp qn cti ctq 0
+ tap_ip tap_in tap_qp tap_qn well_ip well_in well_qp well_qn gusq_core
xcoil_i ip in cti gusq_coil
xcoil_q qp qn ctq gusq_coil

* n-well estimates, those of gusq_analog
.include cells/gusq.spice
xnwell_ip tap_ip well_ip 0 gusq_nwell
xnwell_in tap_in well_in 0 gusq_nwell
xnwell_qp tap_qp well_qp 0 gusq_nwell
xnwell_qn tap_qn well_qn 0 gusq_nwell

* vcore and vbias at their nominal levels, header and bias left out
vcore vcore 0 {vdd}
vbias vbias 0 {0.98*vdd}
vcode2 code2_source 0 {vdd*floor(set_code/4)}
vcode1 code1_source 0 {vdd*(floor(set_code/2)-2*floor(set_code/4))}
vcode0 code0_source 0 {vdd*(set_code-2*floor(set_code/2))}
rcode2 code2_source code2 1k
rcode1 code1_source code1 1k
rcode0 code0_source code0 1k
vtune_source tune_source 0 {set_vtune}
rtune tune_source vtune 1k

vedge edge 0 {band_edge}
vsense sense 0 {band_sense}

* running start: two kicks a quarter period apart, I first
ikick_i 0 ip pulse(0 2m 0.2n 50p 50p 100p 1)
ikick_q 0 qp pulse(0 2m 0.245n 50p 50p 100p 1)

* Trapezoidal at quad's step. The row reads the lock's phase; the band
* edges' margins are printed for the core alone and read about 7 MHz low at
* this step ((w h)^2/12 at 6 GHz; tune judges the edges at 1.5 ps). The
* kicks start the cores at their swing, and 10 to 15 ns read within 0.3
* degrees and 0.1 MHz of 20 to 25 ns (resistance extraction, 1.5 ps, tt, codes 0
* and 7, 2026-12-24), so the run ends at 15 ns.
.option method=trap

.control
save ip in qp qn edge sense
tran 1p 15n 0 3.5p
let tank = v(ip) - v(in)
let quad = v(qp) - v(qn)
meas tran swing_pp pp tank from=10n to=15n
meas tran quad_pp pp quad from=10n to=15n
meas tran t_first when tank=0 rise=1 from=10n
meas tran t_last when tank=0 rise=21 from=10n
meas tran t_q when quad=0 rise=1 from=10n
let swing_v = swing_pp / 2
let swing_q_v = quad_pp / 2
let period = (t_last - t_first) / 20
let f_ghz = 1e-9 / period
let lag = t_q - t_first
let i_lead_deg = 360 * (lag / period - floor(lag / period))
let edge_margin_mhz = 1000 * v(sense)[0] * (f_ghz - v(edge)[0])
print swing_v swing_q_v f_ghz i_lead_deg edge_margin_mhz
.endc

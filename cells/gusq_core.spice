.subckt gusq_core vcore vbias vtune code2 code1 code0 ip in qp qn cti ctq vss
+ tap_ip tap_in tap_qp tap_qn well_ip well_in well_qp well_qn

* pairs
* 32/0.13 um a device, in two halves of eight 2 um fingers placed common
* centroid (a b b a) across the core's axis, each half in its own n-well:
* loop gain 1.5 or more at ss_hot and code 7, and each side's gate and
* junction load near 40 fF
xpair_ip_a ip in vcore well_ip gusq_pair_half
xpair_ip_b ip in vcore well_ip gusq_pair_half
xpair_in_a in ip vcore well_in gusq_pair_half
xpair_in_b in ip vcore well_in gusq_pair_half
xpair_qp_a qp qn vcore well_qp gusq_pair_half
xpair_qp_b qp qn vcore well_qp gusq_pair_half
xpair_qn_a qn qp vcore well_qn gusq_pair_half
xpair_qn_b qn qp vcore well_qn gusq_pair_half

* Back-gate coupling. A well acts as a weak second gate of the same sense,
* so feeding ip's device from qp and in's from qn gives core i a current of
* -gmb v(q), and qp's from in and qn's from ip gives core q +gmb v(i). With
* this sign a lag in the well path favours the mode in which i leads q by
* 90 degrees and damps the other.
* The lag is drawn: 1.6 kohm of rppd in series into the well's capacitance
* gives about 44 degrees at code 0, so the sequence does not hang on the
* estimated n-well resistance, which only adds lag of the same sign.
* 60 fF of coupling puts about 0.4 of the tank's swing on the well. The
* 20 kohm bias resistor is seven times the path's impedance at 5.5 GHz.
* Each pair device's well is its own port, and so is the end of its
* coupling network: the n-well's spreading resistance and its capacitance
* to the substrate are estimates that join the two in gusq_analog, since
* neither is a device that the drawn cell can hold.

* wells of core i
xcouple_ip qp drive_ip cap_cmim w=6.3u l=6.3u
xseries_ip drive_ip tap_ip vss rppd w=1u l=6u
xbias_ip vbias tap_ip vss rppd w=0.5u l=38u
xcouple_in qn drive_in cap_cmim w=6.3u l=6.3u
xseries_in drive_in tap_in vss rppd w=1u l=6u
xbias_in vbias tap_in vss rppd w=0.5u l=38u

* wells of core q
xcouple_qp in drive_qp cap_cmim w=6.3u l=6.3u
xseries_qp drive_qp tap_qp vss rppd w=1u l=6u
xbias_qp vbias tap_qp vss rppd w=0.5u l=38u
xcouple_qn ip drive_qn cap_cmim w=6.3u l=6.3u
xseries_qn drive_qn tap_qn vss rppd w=1u l=6u
xbias_qn vbias tap_qn vss rppd w=0.5u l=38u

* vcore decoupling
* 2 pF of vcore's 4 pF, one plate under each core's pair row, so the
* pairs' supply current at twice the tank frequency closes inside the
* cell; gusq_header holds the other 2 pF
xdecap_i vss vcore cap_cmim w=31.5u l=21.1u
xdecap_q vss vcore cap_cmim w=31.5u l=21.1u

* centre taps
* about 300 ohm: 2.6 mA a core and a tank level near 0.55 V at typical,
* so the gate-source peak stays at 1.46 V at ff_cold and code 7
xtail_i cti vss vss rppd w=5u l=4.4u
xtail_q ctq vss vss rppd w=5u l=4.4u
* 0.94 pF holds the tap at ground for the second harmonic
xtaildecap_i cti vss cap_cmim w=25u l=25u
xtaildecap_q ctq vss cap_cmim w=25u l=25u

* varactors
* inversion mode, 14/0.5 um: a large-signal span of about 1.3 bank steps,
* so adjacent bands overlap by 59 MHz or more at typical
xvar_ip vtune ip vtune vtune sg13_lv_pmos w=15.4u l=0.5u ng=14
xvar_in vtune in vtune vtune sg13_lv_pmos w=15.4u l=0.5u ng=14
xvar_qp vtune qp vtune vtune sg13_lv_pmos w=15.4u l=0.5u ng=14
xvar_qn vtune qn vtune vtune sg13_lv_pmos w=15.4u l=0.5u ng=14

* fixed tank capacitance
* 30 fF a side, since the drawn tank wiring now carries most of the fixed
* load: with the buffers, code 0 reaches 6.085 GHz at ss_hot and code 7
* 5.065 GHz at ff_cold (signoff sim signoff/gusq.toml tune at each corner,
* extracted core, 2026-12-24)
xfixed_ip ip vss cap_cmim w=4.45u l=4.45u
xfixed_in in vss cap_cmim w=4.45u l=4.45u
xfixed_qp qp vss cap_cmim w=4.45u l=4.45u
xfixed_qn qn vss cap_cmim w=4.45u l=4.45u

* banks
xbank_i ip in code2 code1 code0 cti vss gusq_bank
xbank_q qp qn code2 code1 code0 ctq vss gusq_bank

* The drawing adds dummies that are no devices: a poly gate on the field
* at each end of every pair half and varactor, tied off, and at each end of
* each bank a unit's caps with all their nets on vss, without its switch or
* bias resistors (a shorted device would be evaluated at every step of every
* run and change nothing, and a bias resistor matches nothing).

.ends gusq_core

.subckt gusq_bank plus minus code2 code1 code0 supply vss

* off-state bias
* The inverters run from the centre tap, so an off unit's switch nodes sit
* at the tank's own dc level: the swing on them then neither forward-biases
* a junction nor stresses the off switch's gate.
xinvert2 code2 code2_b supply vss gusq_bank_driver
xinvert1 code1 code1_b supply vss gusq_bank_driver
xinvert0 code0 code0_b supply vss gusq_bank_driver

* binary weights, one unit a step
xbit0 plus minus code0 code0_b vss gusq_bank_unit
xbit1a plus minus code1 code1_b vss gusq_bank_unit
xbit1b plus minus code1 code1_b vss gusq_bank_unit
xbit2a plus minus code2 code2_b vss gusq_bank_unit
xbit2b plus minus code2 code2_b vss gusq_bank_unit
xbit2c plus minus code2 code2_b vss gusq_bank_unit
xbit2d plus minus code2 code2_b vss gusq_bank_unit

.ends gusq_bank

.subckt gusq_bank_driver code code_b supply vss
* long and narrow: it only charges the units' bias resistors
xpull_up code_b code supply supply sg13_lv_pmos w=0.3u l=0.5u
xpull_down code_b code vss vss sg13_lv_nmos w=0.3u l=0.5u
.ends gusq_bank_driver

.subckt gusq_bank_unit plus minus code code_b vss

* 21.7 fF a side, a step of about 150 MHz at 5.5 GHz
xcap_plus plus side_plus cap_cmim w=4u l=4u
xcap_minus minus side_minus cap_cmim w=4u l=4u

* 4.8/0.13 um: about 90 ohm on, a unit Q near 40 at 5.5 GHz. Two fingers:
* the gate is held at dc, so a finger's length of poly costs nothing, and
* each finger is a device that every run evaluates at every step.
* On, the switch nodes sit at ground through the bias resistors below, whose
* far ends the driver then holds at vss; no grounding device is drawn, as
* one would load each side differentially and add off-state capacitance.
xswitch side_plus code side_minus vss sg13_lv_nmos w=4.8u l=0.13u ng=2

* 10 kohm to the off-state bias, of rhigh: one segment of 3.5 um fits under
* the plate, where rppd took four, each a device that every run evaluates at
* every step. Its sheet's spread and temperature slope (about -0.23 %/K)
* move it between about 7 and 15 kohm; at ss_hot, where the loop gain is
* least, it reads highest, so it loads the tank least there.
xbias_plus side_plus code_b vss rhigh w=0.5u l=3.5u
xbias_minus side_minus code_b vss rhigh w=0.5u l=3.5u

.ends gusq_bank_unit

.subckt gusq_pair_half drain gate source well
* Each finger is its own device, as in the extraction, so that each takes
* its own draw of the kit's 2 nm length mismatch: drawn as one 8-finger
* instance the whole half would take a single draw, which overstates the
* pair's share of the phase error by nearly three times. Junctions are
* those of the 8-finger device with shared diffusion, sources outside.
xfinger1 drain gate source well sg13_lv_pmos w=2u l=0.13u as=0.455p ad=0.38p ps=2.955u pd=2.38u
xfinger2 drain gate source well sg13_lv_pmos w=2u l=0.13u as=0.455p ad=0.38p ps=2.955u pd=2.38u
xfinger3 drain gate source well sg13_lv_pmos w=2u l=0.13u as=0.455p ad=0.38p ps=2.955u pd=2.38u
xfinger4 drain gate source well sg13_lv_pmos w=2u l=0.13u as=0.455p ad=0.38p ps=2.955u pd=2.38u
xfinger5 drain gate source well sg13_lv_pmos w=2u l=0.13u as=0.455p ad=0.38p ps=2.955u pd=2.38u
xfinger6 drain gate source well sg13_lv_pmos w=2u l=0.13u as=0.455p ad=0.38p ps=2.955u pd=2.38u
xfinger7 drain gate source well sg13_lv_pmos w=2u l=0.13u as=0.455p ad=0.38p ps=2.955u pd=2.38u
xfinger8 drain gate source well sg13_lv_pmos w=2u l=0.13u as=0.455p ad=0.38p ps=2.955u pd=2.38u
.ends gusq_pair_half

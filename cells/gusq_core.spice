.subckt gusq_core vcore vbias vtune code2 code1 code0 ip in qp qn cti ctq vss spread=1

* pairs
* 30/0.13 um: loop gain 1.56 at ss_hot and code 7 against the 1.5 budget;
* 30 x 0.13 um keeps each side's gate and junction load near 40 fF
xpair_ip ip in vcore well_ip sg13_lv_pmos w=30u l=0.13u ng=15
xpair_in in ip vcore well_in sg13_lv_pmos w=30u l=0.13u ng=15
xpair_qp qp qn vcore well_qp sg13_lv_pmos w=30u l=0.13u ng=15
xpair_qn qn qp vcore well_qn sg13_lv_pmos w=30u l=0.13u ng=15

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
* The n-well's spreading resistance and its capacitance to the substrate
* are estimates of 100 ohm and 8 fF for a 6 x 8 um well. The resistor is
* a plain one because the sign-off command does not take the kit's
* Rparasitic as a device.

* wells of core i
xcouple_ip qp drive_ip cap_cmim w=6.3u l=6.3u
xseries_ip drive_ip tap_ip vss rppd w=1u l=6u
xbias_ip vbias tap_ip vss rppd w=0.5u l=38u
rspread_ip tap_ip well_ip {100*spread} tc1=3e-3
xwell_ip well_ip vss cparasitic c=8f
xcouple_in qn drive_in cap_cmim w=6.3u l=6.3u
xseries_in drive_in tap_in vss rppd w=1u l=6u
xbias_in vbias tap_in vss rppd w=0.5u l=38u
rspread_in tap_in well_in {100*spread} tc1=3e-3
xwell_in well_in vss cparasitic c=8f

* wells of core q
xcouple_qp in drive_qp cap_cmim w=6.3u l=6.3u
xseries_qp drive_qp tap_qp vss rppd w=1u l=6u
xbias_qp vbias tap_qp vss rppd w=0.5u l=38u
rspread_qp tap_qp well_qp {100*spread} tc1=3e-3
xwell_qp well_qp vss cparasitic c=8f
xcouple_qn ip drive_qn cap_cmim w=6.3u l=6.3u
xseries_qn drive_qn tap_qn vss rppd w=1u l=6u
xbias_qn vbias tap_qn vss rppd w=0.5u l=38u
rspread_qn tap_qn well_qn {100*spread} tc1=3e-3
xwell_qn well_qn vss cparasitic c=8f

* centre taps
* about 300 ohm: 2.6 mA a core and a tank level near 0.55 V at typical,
* so the gate-source peak stays at 1.46 V at ff_cold and code 7
xtail_i cti vss vss rppd w=5u l=5.4u
xtail_q ctq vss vss rppd w=5u l=5.4u
* 0.94 pF holds the tap at ground for the second harmonic
xtaildecap_i cti vss cap_cmim w=25u l=25u
xtaildecap_q ctq vss cap_cmim w=25u l=25u

* varactors
* inversion mode, 14/0.5 um: a large-signal span of about 1.3 bank steps,
* so adjacent bands overlap by 59 MHz or more at typical
xvar_ip vtune ip vtune vtune sg13_lv_pmos w=14u l=0.5u ng=14
xvar_in vtune in vtune vtune sg13_lv_pmos w=14u l=0.5u ng=14
xvar_qp vtune qp vtune vtune sg13_lv_pmos w=14u l=0.5u ng=14
xvar_qn vtune qn vtune vtune sg13_lv_pmos w=14u l=0.5u ng=14

* fixed tank capacitance
* 127 fF a side puts code 0 at 6.08 GHz and code 7 at 4.99 GHz
xfixed_ip ip vss cap_cmim w=9.2u l=9.2u
xfixed_in in vss cap_cmim w=9.2u l=9.2u
xfixed_qp qp vss cap_cmim w=9.2u l=9.2u
xfixed_qn qn vss cap_cmim w=9.2u l=9.2u

* banks
xbank_i ip in code2 code1 code0 cti vss gusq_bank
xbank_q qp qn code2 code1 code0 ctq vss gusq_bank

* wire loads
xwire_ip ip vss cparasitic c=12f
xwire_in in vss cparasitic c=12f
xwire_qp qp vss cparasitic c=12f
xwire_qn qn vss cparasitic c=12f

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
xcap_plus plus side_plus cap_cmim w=3.8u l=3.8u
xcap_minus minus side_minus cap_cmim w=3.8u l=3.8u

* 4.8/0.13 um: about 90 ohm on, a unit Q near 40 at 5.5 GHz
xswitch side_plus code side_minus vss sg13_lv_nmos w=4.8u l=0.13u ng=4

* dc path of the switch nodes when on; minimum size to add little
* capacitance when off
xground_plus side_plus code vss vss sg13_lv_nmos w=0.5u l=0.13u
xground_minus side_minus code vss vss sg13_lv_nmos w=0.5u l=0.13u

* 10 kohm to the off-state bias
xbias_plus side_plus code_b vss rppd w=0.5u l=20u
xbias_minus side_minus code_b vss rppd w=0.5u l=20u

.ends gusq_bank_unit

.subckt gusq_header vdd vss pwr_on vcore vbias

* enable inverter
* nmos under 150 ohm on at ss_hot, a quarter of the gate resistor, so
* the resistor sets the soft-start time; the pmos only turns the header
* off, where speed does not matter
xpinvert sleep pwr_on vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xninvert sleep pwr_on vss vss sg13_lv_nmos w=8u l=0.13u ng=4

* soft start
* 550 ohm into the header's gate (about 3 pF) gives a 1.8 ns time
* constant: inrush stays under 16 mA at ff_cold, and vcore is within 2 %
* of its final value 3.3 ns after pwr_on at ss_hot
xrgate sleep gate vss rppd w=2u l=4u

* header
* l=0.3u has the lowest on-resistance x leakage of 0.13 to 0.5 um;
* 800 um drops 50 mV at 6 mA at ss_hot and leaks 0.34 uA at ff_hot
xpheader vcore gate vdd vdd sg13_lv_pmos w=800u l=0.3u ng=80

* sleep clamps
* the vcore clamp is weak on purpose: it discharges vcore in tens of ns,
* and its crowbar with the header, which turns off slowly, stays small
xnclamp vcore sleep vss vss sg13_lv_nmos w=1u l=0.5u
* the wells are held at vdd in sleep, so no core source forward-biases
* its well while vcore rises
xpclamp vbias pwr_on vdd vdd sg13_lv_pmos w=2u l=0.3u

* vcore decoupling
* The cores' supply current carries about 5 mA at 11 GHz. It must close
* on vcore, not through the header and the bond wire: 2 pF here and 2 pF
* in gusq_core beside the pair rows.
xcdecouple1 vcore vss cap_cmim w=36.5u l=36.5u

.ends

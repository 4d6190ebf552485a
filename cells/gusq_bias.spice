.subckt gusq_bias vdd vss pwr_on vbias

* divider
* 230 ohm over 11 kohm and the switch: vbias at 0.98 of vdd, 0.1 mA in
* all, 0.23 kohm at vbias. An rppd of w=1u is 260 ohm a square plus
* 70 ohm of contacts.
xrtop vdd vbias vss rppd w=1u l=0.615u
xrbottom vbias foot vss rppd w=1u l=42.04u

* enable switch
* a few hundred ohms on, so the ratio stays within 0.2 % of 0.98 across
* corners; leaks 4 nA at ff_hot
xnswitch foot pwr_on vss vss sg13_lv_nmos w=2u l=0.13u

* vbias decoupling
* to vss, as vcore is, so a supply bounce moves neither against the other
xcdecouple vbias vss cap_cmim w=25.8u l=25.8u

.ends

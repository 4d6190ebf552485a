.subckt gusq_bias vdd vss pwr_on vbias rtop=600 rbottom=11k

* divider
* vbias = vdd x (rbottom + switch) / (rtop + rbottom + switch): 0.95 at
* the defaults, 0.1 mA in all, 0.57 kohm at vbias. An rppd of w=1u is
* 260 ohm a square plus 70 ohm of contacts.
xrtop vdd vbias vss rppd w=1u l={(rtop-70)/260*1u}
xrbottom vbias foot vss rppd w=1u l={(rbottom-70)/260*1u}

* enable switch
* a few hundred ohms on, so the ratio stays within 0.2 % of 0.95 across
* corners; leaks 4 nA at ff_hot
xnswitch foot pwr_on vss vss sg13_lv_nmos w=2u l=0.13u

* vbias decoupling
* to vss, as vcore is, so a supply bounce moves neither against the other
xcdecouple vbias vss cap_cmim w=25.8u l=25.8u

.ends

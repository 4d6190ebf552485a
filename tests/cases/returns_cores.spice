* two cores' centre taps returning to vss, in the form of Magic's rc extraction
.subckt cell vss cti ctq code0
Rw0 vss vss__label1xn0 1
Rw1 vss__label1xn0 vss__label1xt0 2
Rw2 vss__label1xn0 vss__label1xt0 2
Rw3 vss vss__label1xt1 3.5
Rw4 vss__label1xt0 vss__label1xt2 4
Rw5 vss__label1xt1 vss__label1xt3 1
Rw6 vss__label1xt3 vss__label1xn1 1e14
Rw7 cti cti__label2xt0 0.5
X0 cti__label2xt0 vss__label1xt0 cap_cmim l=25u w=25u
X1 ctq vss__label1xt1 cap_cmim l=25u w=25u
X2 cti vss__label1xt2 vss__label1xt2 rppd l=4.4u w=5u b=0
X3 vss__label1xt3 ctq
+ vss__label1xt3 rppd l=4.4u w=5u b=0
X4 xbank_i_code0_b code0 vss__label1xt0 vss__label1xt0 sg13_lv_nmos w=0.3u l=0.5u
X5 vss__label1xt1 code0 xbank_q_code0_b vss__label1xt1 sg13_lv_nmos w=0.3u l=0.5u
X6 vss__label1xt3 vss__label1xt2 cap_cmim l=4u w=4u
.ends cell

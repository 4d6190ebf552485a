* three fingers of one device, the middle one written source first
.subckt cell vdd vss gate out
X0 vdd gate out vdd sg13_lv_pmos ad=1p pd=4u as=3p ps=8u w=1u l=0.3u pre_layout=0
X1 out gate vdd vdd sg13_lv_pmos ad=2p pd=5u as=1p ps=4u w=1u l=0.3u pre_layout=0
X2 vdd gate out vdd sg13_lv_pmos ad=1p pd=4u
+ as=3p ps=8u w=1u l=0.3u pre_layout=0
X3 vdd gate out vdd sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=1u l=0.5u pre_layout=0
X4 vdd vdd vdd vdd sg13_lv_pmos ad=1p pd=4u as=0 ps=0 w=1u l=0.3u pre_layout=0
X5 out gate vss vss sg13_lv_nmos ad=0.5p pd=3u as=0.5p ps=3u w=0.5u l=0.13u pre_layout=0
X6 gate out vss rppd l=4u w=2u b=0
Cw0 out vss 1.5e-15
Cw1 gate out 2e-16
.ends cell

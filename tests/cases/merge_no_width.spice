.subckt cell vdd vss gate out
X0 vdd gate out vdd sg13_lv_pmos ad=1p pd=4u as=3p ps=8u l=0.3u
.ends cell

* a decap whose vss terminal has no wire resistor to the port
.subckt cell vss cti
Rw0 vss vss__label1xt0 1
X0 cti vss__label1xt1 cap_cmim l=25u w=25u
.ends cell

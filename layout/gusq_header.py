import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import ly, box, label, vias, stack, mos, gate_strap, strap, rppd, cmim, plates, ring, write  # noqa: E402

# device sizes in um, as in cells/gusq_header.spice
HEADER_W, HEADER_L, HEADER_NG = 800.0, 0.3, 80
INV_L = 0.13
INV_P_W, INV_P_NG = 4.0, 2
INV_N_W, INV_N_NG = 8.0, 4
PCLAMP_W, PCLAMP_L = 2.0, 0.3
NCLAMP_W, NCLAMP_L = 1.0, 0.5
GATE_R_W, GATE_R_L = 2.0, 4.0
DECAP_C = 36.5

OUT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "build", "layout", "gusq_header.gds")

top = ly.create_cell("gusq_header")

WF = HEADER_W / HEADER_NG
TAP = 0.6


def row_width(ng, l):
    return ng * (l + 0.38) + 0.3


def centre(strip):
    return strip + 0.08


# one finger's drain: Metal1 as wide as a Via1 over the whole finger
def drain_vias(cell, c, y, wf):
    box(cell, "m1", c - 0.145, y, c + 0.145, y + wf)
    vias(cell, 1, c - 0.145, y, c + 0.145, y + wf)


# floor plan, y upward: p-tap ring with the nmos and the gate resistor; the
# n-well in its n-tap ring with the small pmos and the header, whose sources
# go up to the vdd rail (the ring's upper side); x: the wells, the vcore
# trunk, the decap
RING_N = (0.0, 0.0, 12.0, 7.5)                 # p-tap ring, outer box
YN = 1.4                                       # nmos row
YR = 11.6                                      # header row
YS = YR + WF - 2.0                             # small pmos, tops level with the header's
RAIL = (YR + WF + 1.0, YR + WF + 1.6)          # vdd rail's n-tap, the ring's upper side
WELL_BOTTOM = 9.14                             # n-tap ring, lower edge
XPC = 1.2                                      # pmos clamp
XPI = XPC + row_width(1, PCLAMP_L) + 1.0       # inverter pmos
XR = XPI + row_width(INV_P_NG, INV_L) + 0.8    # header, a dummy gate at each end
RW = row_width(HEADER_NG + 2, HEADER_L)
WELL_RIGHT = XR + RW + 0.5 + TAP
XT = WELL_RIGHT + 1.5                          # vcore trunk
TRUNK_W = 3.0
XM = XT + TRUNK_W + 2.5                        # decap, clear of the trunk's TopMetal1 (TM1.b)
PLATES = (RAIL[0] - 0.2, RAIL[1] + 1.2)        # vdd on Metal1 to Metal4

# header row: fingers 1..80 between two dummies, sources up to the rail
strips, gates, _ = mos(top, "pmos", WF * (HEADER_NG + 2), HEADER_L, HEADER_NG + 2, XR, YR)
for j in list(range(1, HEADER_NG + 2, 2)) + [0, HEADER_NG + 2]:
    box(top, "m1", strips[j], YR + WF, strips[j] + 0.16, PLATES[0] + 0.3)
for k in (0, HEADER_NG + 1):
    # dummy gate tied to its two strips, both vdd, above the row
    g = gates[k]
    box(top, "poly", g, YR + WF, g + HEADER_L, YR + WF + 0.55)
    gc = g + HEADER_L / 2
    box(top, "cont", gc - 0.08, YR + WF + 0.32, gc + 0.08, YR + WF + 0.48)
    box(top, "m1", strips[k], YR + WF + 0.25, strips[k + 1] + 0.16, YR + WF + 0.55)
drains = [centre(strips[j]) for j in range(2, HEADER_NG + 1, 2)]
for c in drains:
    drain_vias(top, c, YR, WF)
gate_m1 = strap(top, gates[1:-1], HEADER_L, YR, -1)

# vcore from the drains: a Metal2 and Metal3 band over the row, out to the
# trunk on both
band = (drains[0] - 0.145, YR, XT, YR + WF)
for layer in ("m2", "m3"):
    box(top, layer, *band)
vias(top, 2, round(band[0], 2), band[1], band[2] - 0.3, band[3])    # centred on the grid, so that no cut rounds to 0.185 um

# vdd to vcore at the kit's typical, from the vdd label at the rail's left
# end to the farthest finger and on to the vcore label, the channel left out:
# the rail on Metal1 to Metal4 in parallel (2 um, 0.023 ohm/sq) over 62 um,
# 0.72 ohm; 41 source strips of Metal1 (0.8 um to the row, half a finger),
# 0.10; about 1,250 source and 1,160 drain contacts, 0.03; 840 drain Via1,
# 0.01; the band on Metal2 and Metal3 (10 um, 0.044 ohm/sq) over 60 um to the
# trunk, 0.26; the trunk's 126 Via3 and 126 Via4, 0.14, 33 TopVia1, 0.07,
# and 5 TopVia2, 0.22; TopMetal2 over the decap, 0.02: 1.6 ohm in all, less
# with the current spread along the rail and the band
plates(top, 1, 4, 0.0, PLATES[0], WELL_RIGHT, PLATES[1])

# small pmos: clamp on vbias, inverter from pwr_on to sleep; gates below
pc_strips, pc_gates, _ = mos(top, "pmos", PCLAMP_W, PCLAMP_L, 1, XPC, YS)
pi_strips, pi_gates, _ = mos(top, "pmos", INV_P_W, INV_L, INV_P_NG, XPI, YS)
for s in (pc_strips[0], pi_strips[0], pi_strips[2]):
    box(top, "m1", s, YS + 2.0, s + 0.16, PLATES[0] + 0.3)
pc_gate = gate_strap(top, pc_gates, PCLAMP_L, YS)
pi_gate = gate_strap(top, pi_gates, INV_L, YS)
box(top, "m1", pc_gate[0], pc_gate[1], pi_gate[2], pc_gate[3])          # pwr_on
drain_vias(top, centre(pc_strips[1]), YS, PCLAMP_W)
drain_vias(top, centre(pi_strips[1]), YS, INV_P_W / INV_P_NG)

# n-well and its n-tap ring, the rail its upper side
ring(top, "ntap1", 0.0, WELL_BOTTOM, WELL_RIGHT, RAIL[1], TAP)
box(top, "nwell", -0.24, WELL_BOTTOM - 0.24, WELL_RIGHT + 0.24, RAIL[1] + 0.24)

# nmos: inverter and vcore clamp, sources down to the ring; gates above
XNI, XG, XNC = 1.4, 4.6, 7.6
ni_strips, ni_gates, _ = mos(top, "nmos", INV_N_W, INV_L, INV_N_NG, XNI, YN)
nc_strips, nc_gates, _ = mos(top, "nmos", NCLAMP_W, NCLAMP_L, 1, XNC, YN)
for s in ni_strips[0::2] + [nc_strips[0]]:
    box(top, "m1", s, TAP - 0.1, s + 0.16, YN)
wn = INV_N_W / INV_N_NG
ni_gate = strap(top, ni_gates, INV_L, YN + wn, 1, rows=1)
nc_gate = strap(top, nc_gates, NCLAMP_L, YN + NCLAMP_W, 1, rows=1)
for j in (1, 3):
    drain_vias(top, centre(ni_strips[j]), YN, wn)
drain_vias(top, centre(nc_strips[1]), YN, NCLAMP_W)
ring(top, "ptap1", *RING_N, TAP)

# gate resistor, sleep on its lower head, the header's gate on its upper
low, high = rppd(top, GATE_R_W, GATE_R_L, XG, YN + 0.4)

# sleep on Metal2: inverter drains, clamp gate, resistor
ni_d = (centre(ni_strips[1]) - 0.145, YN, centre(ni_strips[3]) + 0.145, YN + wn)
box(top, "m2", *ni_d)
pi_d = centre(pi_strips[1])
box(top, "m2", pi_d - 0.145, ni_d[3] - 0.3, pi_d + 0.145, YS + 2.0)
box(top, "m2", ni_d[0], ni_d[3] - 0.3, pi_d + 0.145, ni_d[3])
box(top, "m1", *low)
vias(top, 1, *low)
box(top, "m2", ni_d[0], low[1], low[2] + 0.4, low[3])
ncg = ((nc_gate[0] + nc_gate[2]) / 2, (nc_gate[1] + nc_gate[3]) / 2)
stack(top, ncg[0], ncg[1], 1, 2)
box(top, "m2", low[2], low[1], low[2] + 0.4, ncg[1] + 0.2)
box(top, "m2", low[2], ncg[1] - 0.2, ncg[0] + 0.2, ncg[1] + 0.2)

# header gate on Metal2, from the strap's left end down to the resistor
box(top, "m1", *high)
vias(top, 1, *high)
gx = gate_m1[0] + 0.2
box(top, "m2", high[0], high[1], high[2], high[3])
box(top, "m2", XG + 0.02, high[1], gx + 0.3, high[3])
box(top, "m2", gx - 0.3, high[1], gx + 0.3, gate_m1[3])
vias(top, 1, gx - 0.3, gate_m1[1], gx + 0.3, gate_m1[3])

# pwr_on on Metal3: the pmos gates' strap, the nmos gates' strap
pg = (pc_gate[0] + 0.3, (pc_gate[1] + pc_gate[3]) / 2)
ng_ = ((ni_gate[0] + ni_gate[2]) / 2, (ni_gate[1] + ni_gate[3]) / 2)
stack(top, pg[0], pg[1], 1, 3)
stack(top, ng_[0], ng_[1], 1, 3)
box(top, "m3", pg[0] - 0.2, ng_[1] - 0.2, pg[0] + 0.2, pg[1] + 0.2)
box(top, "m3", ng_[0] - 0.2, ng_[1] - 0.2, pg[0] + 0.2, ng_[1] + 0.2)

# vbias on Metal2 from the clamp's drain
vb = centre(pc_strips[1])
box(top, "m2", vb - 0.145, YS, vb + 0.145, YS + PCLAMP_W)

# vcore trunk: Metal2 to TopMetal2 beside the band, Metal2 to Metal4 down to the clamp's route
plates(top, 2, 4, XT, 2.0, XT + TRUNK_W, YR + WF)
vias(top, 4, XT, YR, XT + TRUNK_W, YR + WF)
plates(top, 5, 7, XT, YR, XT + TRUNK_W, YR + WF)
ncd = centre(nc_strips[1])
stack(top, ncd, YN + NCLAMP_W / 2, 2, 4, 0.29, 0.8)
box(top, "m4", ncd - 0.2, 2.0, XT + TRUNK_W, 2.6)

# decap: vcore on its top plate through TopMetal2, vss on its Metal5 plate
plate, tm1 = cmim(top, DECAP_C, XM, 0.6)
# TopMetal2 in three bands across the top plate, each under the 30 um that needs slits (Slt.c)
bands = [(tm1[0], tm1[1] + k * (tm1[3] - tm1[1] + 2.0) / 3, tm1[2], tm1[1] + (k + 1) * (tm1[3] - tm1[1] + 2.0) / 3 - 2.0)
         for k in range(3)]
for b in bands:
    box(top, "tm2", *b)
    vias(top, 6, *b)
box(top, "tm2", XT, YR, tm1[0] + 3.0, YR + WF)
box(top, "tm2", tm1[0], tm1[1], tm1[0] + 3.0, tm1[3])
box(top, "m5", 8.0, 0.0, plate[0] + 0.5, 1.2)
stack(top, 10.8, 0.3, 1, 5, 2.0, 0.6)

# ports
label(top, "vdd", "m4", 0.5, sum(PLATES) / 2)
label(top, "vss", "m1", 0.3, 3.0)
label(top, "pwr_on", "m3", pg[0], (pg[1] + ng_[1]) / 2)
label(top, "vbias", "m2", vb, YS + PCLAMP_W / 2)
label(top, "vcore", "tm2", (tm1[0] + tm1[2]) / 2, (tm1[1] + tm1[3]) / 2)

write(OUT)

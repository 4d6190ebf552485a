import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import ly, box, label, vias, stack, mos, rppd, rppd_even, cmim, plates, ring, write  # noqa: E402

# device sizes in um, as in cells/gusq_bias.spice
RES_W = 1.0
TOP_L, BOTTOM_L = 0.615, 42.04
SWITCH_W, SWITCH_L = 2.0, 0.13
DECAP_C = 25.8

OUT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "build", "layout", "gusq_bias.gds")

top = ly.create_cell("gusq_bias")

TAP = 0.6
PITCH = 1.9                    # segment pitch, the same within and between instances: SalBlocks 0.5 apart (Sal.b)
SEGMENT_L = round(BOTTOM_L / 4, 2)
assert abs(4 * SEGMENT_L - BOTTOM_L) < 1e-9

# floor plan: one row of vertical rppd strips of one width, current along y
# in each, heads below: a dummy, the lower resistor's first half (two
# segments), the upper resistor, its second half, a dummy; so the upper
# resistor sits at the lower one's centroid. The switch to the right, all in
# a p-tap ring; the decap beside it.
YB = 2.0
X_DUMMY1 = 1.6
X_FIRST = X_DUMMY1 + PITCH
X_TOP = X_FIRST + 2 * PITCH
X_SECOND = X_TOP + PITCH
X_DUMMY2 = X_SECOND + 2 * PITCH
XS = X_DUMMY2 + RES_W + 1.2                    # switch
RING = (0.0, 0.0, XS + 0.81 + 1.0 + TAP, YB + SEGMENT_L + 2.0 + TAP)
XM = RING[2] + 3.0                             # decap

# resistors
first_a, first_b = rppd_even(top, RES_W, 2 * SEGMENT_L, 2, X_FIRST, YB, PITCH)
second_a, second_b = rppd_even(top, RES_W, 2 * SEGMENT_L, 2, X_SECOND, YB, PITCH)
top_low, top_high = rppd(top, RES_W, TOP_L, X_TOP, YB)
dummies = [rppd(top, RES_W, SEGMENT_L, x, YB) for x in (X_DUMMY1, X_DUMMY2)]
for low, high in dummies:
    box(top, "m1", low[0], TAP - 0.1, low[2], low[3])
    box(top, "m1", high[0], high[1], high[2], RING[3] - TAP + 0.1)

# vbias: the upper resistor's lower head joined to the first half's right one
box(top, "m1", first_b[0], first_b[1], top_low[2], top_low[3])
xv = (top_low[0] + top_low[2]) / 2
stack(top, xv, (top_low[1] + top_low[3]) / 2, 1, 3)

# the halves in series on Metal2 below the row
y_link = (YB - 1.3, YB - 0.9)
for head in (first_a, second_a):
    box(top, "m1", *head)
    box(top, "m2", head[0], y_link[0], head[2], head[3])
    vias(top, 1, *head)
box(top, "m2", first_a[0], y_link[0], second_a[2], y_link[1])

# vdd up the column over the upper resistor, out on Metal2
y_vdd = RING[3] - TAP - 1.0
box(top, "m1", top_high[0], top_high[1], top_high[2], y_vdd + 0.4)
vias(top, 1, top_high[0], y_vdd, top_high[2], y_vdd + 0.4)
box(top, "m2", top_high[0], y_vdd, RING[2] + 1.0, y_vdd + 0.4)

# switch: source down to the ring, drain to the second half's right head (foot), gate above
strips, gates, _ = mos(top, "nmos", SWITCH_W, SWITCH_L, 1, XS, YB)
box(top, "m1", strips[0], TAP - 0.1, strips[0] + 0.16, YB)
drain = strips[1] + 0.08
box(top, "m1", drain - 0.145, YB, drain + 0.145, YB + SWITCH_W)
vias(top, 1, drain - 0.145, YB, drain + 0.145, YB + SWITCH_W)
box(top, "m1", *second_b)
vias(top, 1, *second_b)
box(top, "m2", second_b[0], second_b[1], drain + 0.145, second_b[3])
box(top, "m2", drain - 0.145, second_b[1], drain + 0.145, YB + SWITCH_W)
gx = gates[0] + SWITCH_L / 2
pwr_on = (gx, YB + SWITCH_W + 0.5)
box(top, "poly", gates[0], YB + SWITCH_W, gates[0] + SWITCH_L, pwr_on[1])
box(top, "poly", gx - 0.15, pwr_on[1] - 0.15, gx + 0.15, pwr_on[1] + 0.15)
box(top, "cont", gx - 0.08, pwr_on[1] - 0.08, gx + 0.08, pwr_on[1] + 0.08)
box(top, "m1", gx - 0.2, pwr_on[1] - 0.2, gx + 0.2, pwr_on[1] + 0.2)
stack(top, pwr_on[0], pwr_on[1], 1, 3)
ring(top, "ptap1", *RING, TAP)

# decap: vbias on its top plate through TopMetal2, vss on its Metal5 plate
plate, tm1 = cmim(top, DECAP_C, XM, 0.6)
box(top, "tm2", *tm1)
vias(top, 6, *tm1)
yv = (top_low[1] + top_low[3]) / 2
box(top, "m3", xv - 0.2, yv - 0.2, XM - 2.5, yv + 0.2)
riser = (XM - 4.5, yv - 0.2, XM - 2.5, yv + 2.6)
box(top, "m3", *riser)
vias(top, 3, *riser)
plates(top, 4, 7, *riser)
box(top, "tm2", riser[0], riser[1], tm1[0] + 1.0, riser[3])
box(top, "m5", RING[2] - 1.0, plate[1], plate[0] + 0.5, plate[1] + 1.2)
stack(top, RING[2] - TAP / 2, plate[1] + 0.6, 1, 5, 0.3, 1.2)

# ports
label(top, "vdd", "m2", RING[2] + 0.5, y_vdd + 0.2)
label(top, "vss", "m1", TAP / 2, RING[3] / 2)
label(top, "pwr_on", "m3", *pwr_on)
label(top, "vbias", "tm2", (tm1[0] + tm1[2]) / 2, (tm1[1] + tm1[3]) / 2)

write(OUT)

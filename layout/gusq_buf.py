import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import ly, box, label, vias, stack, cont, device, mos, gate_strap, rppd_across, cmim, write  # noqa: E402

# device sizes in um, as in cells/gusq_buf.spice; finger counts even, so that
# both ends of a row are sources beside its dummy gates
STAGE_L = 0.13
STAGE_P_W, STAGE_P_NG = 10.0, 4
STAGE_N_W, STAGE_N_NG = 5.0, 4
HEADER_W, HEADER_L, HEADER_NG = 16.0, 0.13, 2
SMALL_W, SMALL_L = 0.5, 0.13                 # switch, pull-down, enable inverter
COUPLE_C = 16.3
DECOUPLE_C = 16.0
FEEDBACK_W, FEEDBACK_L, FEEDBACK_FOLDS = 0.5, 17.25, 3   # rhigh
GATE_PAD_W, GATE_PAD_H = 2.0, 2.9            # the gate's via stack

for w, ng in ((STAGE_P_W, STAGE_P_NG), (STAGE_N_W, STAGE_N_NG), (HEADER_W, HEADER_NG)):
    finger = w / ng
    assert ng % 2 == 0 and finger >= 0.3 and abs(finger * 100 - round(finger * 100)) < 1e-6, (w, ng)
assert FEEDBACK_FOLDS % 2 == 1

OUT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "build", "layout", "gusq_buf.gds")

top = ly.create_cell("gusq_buf")

WF_P, WF_N, WF_H = STAGE_P_W / STAGE_P_NG, STAGE_N_W / STAGE_N_NG, HEADER_W / HEADER_NG


def row_width(ng, l=STAGE_L):
    return ng * (l + 0.38) + 0.3


# floor plan, y upward: vss rail, nmos row, gate bar, pmos row in its own well
# on psrc, psrc tap, p-tap strip, header well on vdd, vdd tap
RAIL = (0.0, 0.6)
YN = 1.8
# the contacted poly bar between the rows, three contacts high; with unequal
# rows it must clear the dummies' end caps
BAR_CLEAR = 0.11 if STAGE_N_NG == STAGE_P_NG else 0.36
BAR = (YN + WF_N + BAR_CLEAR, YN + WF_N + BAR_CLEAR + 0.98)
YP = BAR[1] + BAR_CLEAR
PSRC_TAP = (YP + WF_P + 0.9, YP + WF_P + 1.5)
P_WELL_TOP = PSRC_TAP[1] + 0.24
MID_TAP = (P_WELL_TOP + 0.77, P_WELL_TOP + 1.37)
H_WELL = P_WELL_TOP + 2.25                           # NBL.d: 2.2 um from the psrc tap's buried layer
YH = H_WELL + 1.25
VDD_TAP = (YH + WF_H + 0.5, YH + WF_H + 1.1)
TOP = VDD_TAP[1] + 0.24
BAR_Y = sum(BAR) / 2
GATE_M1 = (YN + WF_N + 0.18, YP - 0.18)

# x: coupling cap over the feedback resistor, switch and the gate's stacks,
# stage, enable logic, decoupling cap
CC_X = 0.6
CC_PLATE = (CC_X - 0.6, CC_X + COUPLE_C + 0.6)
LEFT_TIE = (CC_PLATE[1] + 0.5, CC_PLATE[1] + 1.0)
IN_STACK = (CC_X + COUPLE_C + 0.04 + 1.64 + 0.95 + 0.05, 1.55)   # TM1.b from the cap's top metal
SWITCH = (IN_STACK[0] + 0.35, 1.55)
GATE_STACK = (SWITCH[0] + 0.66 + GATE_PAD_W / 2 - 0.3, BAR_Y)
XS = GATE_STACK[0] + GATE_PAD_W / 2 + 0.5
STAGE_RIGHT = XS + max(row_width(STAGE_P_NG + 2), row_width(STAGE_N_NG + 2))
HEADER_RIGHT = XS + row_width(HEADER_NG, HEADER_L)
PULL_X = STAGE_RIGHT + 0.65
INV_X = PULL_X + 1.35
PINV = (max(HEADER_RIGHT, STAGE_RIGHT - 0.6) + 0.45, YH + 1.5)
BUF_ON_X = INV_X + 0.405
TRUNK_X = INV_X + 1.7                                # buf_off, Metal3
PSRC_STACK_X = TRUNK_X + 1.7
DC_X = PSRC_STACK_X + 2.7
RIGHT = DC_X + DECOUPLE_C + 0.6


def strip_centre(strips, j):
    return strips[j] + 0.08


# one finger's drain: Metal1 as wide as a Via1 over the whole finger, a cut every 0.48 um
def drain_vias(cell, c, y, wf):
    box(cell, "m1", c - 0.145, y, c + 0.145, y + wf)
    vias(cell, 1, c - 0.145, y, c + 0.145, y + wf)


# a dummy gate on the field at gate_x, 0.09 off the active so that no device is drawn (a shorted dummy finger is
# a device that ngspice evaluates at every step), tied through a poly pad outside the row to the source strip
# beside it (strips holds the row's strips with the dummies' places at both ends)
def dummy_tie(cell, strips, k, gate_x, y, wf, below):
    y_edge = y if below else y + wf
    y0, y1 = (y_edge - 0.55, y_edge - 0.25) if below else (y_edge + 0.25, y_edge + 0.55)
    box(cell, "poly", gate_x, min(y - 0.18, y1), gate_x + STAGE_L, max(y + wf + 0.18, y0))
    gc = gate_x + STAGE_L / 2
    box(cell, "poly", gc - 0.15, y0, gc + 0.15, y1)
    box(cell, "cont", gc - 0.08, (y0 + y1) / 2 - 0.08, gc + 0.08, (y0 + y1) / 2 + 0.08)
    box(cell, "m1", strips[k], y0, strips[k + 1] + 0.16, y1)


# a stage row with a dummy gate at each end; strips and gates of the row's own fingers
def stage_row(cell, kind, w, ng, y, source_to):
    wf = w / ng
    pitch = STAGE_L + 0.38
    strips, gates, _ = mos(cell, kind, w, STAGE_L, ng, XS + pitch, y)
    strips = [strips[0] - pitch] + strips + [strips[-1] + pitch]
    below = source_to < y
    edge = y if below else y + wf
    dummy_tie(cell, strips, 0, gates[0] - pitch - 0.05, y, wf, below)
    dummy_tie(cell, strips, ng + 1, gates[-1] + pitch + 0.05, y, wf, below)
    for j in list(range(1, ng + 2, 2)) + [0, ng + 2]:
        box(cell, "m1", strips[j], min(source_to, edge), strips[j] + 0.16, max(source_to, edge))
    drains = [strip_centre(strips, j) for j in range(2, ng + 1, 2)]
    for c in drains:
        drain_vias(cell, c, y, wf)
    return drains, gates


# a 0.5 um device, its gate contacted on a poly pad above or below it
def small(cell, kind, x, y, above):
    strips, gates, _ = mos(cell, kind, SMALL_W, SMALL_L, 1, x, y)
    g = gates[0]
    if above:
        y0, y1, edge = y + SMALL_W + 0.35, y + SMALL_W + 0.65, y + SMALL_W
    else:
        y0, y1, edge = y - 0.7, y - 0.4, y
    box(cell, "poly", g, min(edge, y0), g + SMALL_L, max(edge, y1))
    px = g + SMALL_L / 2
    box(cell, "poly", px - 0.15, y0, px + 0.15, y1)
    yc = (y0 + y1) / 2
    box(cell, "cont", px - 0.08, yc - 0.08, px + 0.08, yc + 0.08)
    box(cell, "m1", px - 0.15, yc - 0.18, px + 0.15, yc + 0.18)
    return strip_centre(strips, 0), strip_centre(strips, 1), (px, yc)


# coupling capacitor: in on its top plate (TopMetal2 above), the gate on its Metal5 plate
cc_plate, cc_tm1 = cmim(top, COUPLE_C, CC_X, 0.6)
box(top, "tm2", cc_tm1[0], 0.4, cc_tm1[2], cc_tm1[3])
vias(top, 6, *cc_tm1)
box(top, "tm2", cc_tm1[2] - 1.0, 0.4, IN_STACK[0] + 1.0, IN_STACK[1] + 1.0)

# stage
n_drains, n_gates = stage_row(top, "nmos", STAGE_N_W, STAGE_N_NG, YN, RAIL[1] - 0.1)
p_drains, p_gates = stage_row(top, "pmos", STAGE_P_W, STAGE_P_NG, YP, PSRC_TAP[0] + 0.1)
for g in n_gates:
    box(top, "poly", g, YN + WF_N, g + STAGE_L, BAR[1])
for g in p_gates:
    box(top, "poly", g, BAR[0], g + STAGE_L, YP)
bar_x = (min(n_gates[0], p_gates[0]), max(n_gates[-1], p_gates[-1]) + STAGE_L)
box(top, "poly", bar_x[0], BAR[0], bar_x[1], BAR[1])
cont(top, bar_x[0] + 0.07, BAR[0] + 0.07, bar_x[1] - 0.07, BAR[1] - 0.07)
out_x = (min(n_drains[0], p_drains[0]) - 0.2, max(n_drains[-1], p_drains[-1]) + 0.2)
box(top, "m2", out_x[0], YN, out_x[1], YP + WF_P)             # out

# gate path at the kit's typical: in's 64 TopVia2s and the cap's 169 TopVia1s,
# 0.03 ohm; the Metal5 plate and arm, 0.25; Via4 to Via1, 4 x 24 cuts at
# 9 ohm, 1.5; the Metal1 bar to the row, 0.2; 15 contacts on the poly bar at
# 15 ohm, 1.0; 0.11 um of 7 ohm/sq poly from the bar to each finger, four in
# parallel, 1.5: 4.5 ohm
gs = GATE_STACK
box(top, "m1", gs[0] - GATE_PAD_W / 2, GATE_M1[0], bar_x[1], GATE_M1[1])
stack(top, gs[0], gs[1], 1, 5, GATE_PAD_W, GATE_PAD_H)
box(top, "m5", cc_plate[2] - 0.5, gs[1] - GATE_PAD_H / 2, gs[0] + GATE_PAD_W / 2, gs[1] + GATE_PAD_H / 2)

# out path from the nmos drains: two strips, each 3 contacts at 17 ohm and 3
# Via1s at 9 ohm, 4.3 ohm; the Metal2 plate, 0.1: 4.4 ohm (from the pmos
# drains, 7 contacts and 5 Via1s a strip, 2.2 ohm)

# rails and taps
device(top, "ptap1", {"w": RIGHT - LEFT_TIE[0], "l": RAIL[1] - RAIL[0]}, LEFT_TIE[0], RAIL[0])
box(top, "m1", LEFT_TIE[0], RAIL[0], RIGHT, RAIL[1])
device(top, "ptap1", {"w": PINV[0] + 1.5 - LEFT_TIE[0], "l": MID_TAP[1] - MID_TAP[0]}, LEFT_TIE[0], MID_TAP[0])
box(top, "m1", LEFT_TIE[0], MID_TAP[0], PINV[0] + 1.5, MID_TAP[1])
box(top, "m1", LEFT_TIE[0], RAIL[0], LEFT_TIE[1], MID_TAP[1])

p_right = XS + row_width(STAGE_P_NG + 2)
device(top, "ntap1", {"w": p_right - XS, "l": PSRC_TAP[1] - PSRC_TAP[0]}, XS, PSRC_TAP[0])
box(top, "nwell", XS - 0.31, YP - 0.31, p_right + 0.31, P_WELL_TOP)
box(top, "m1", XS, PSRC_TAP[0], PSRC_STACK_X + 0.6, PSRC_TAP[1])     # psrc
h_right = PINV[0] + row_width(1, SMALL_L)
device(top, "ntap1", {"w": h_right - XS, "l": VDD_TAP[1] - VDD_TAP[0]}, XS, VDD_TAP[0])
box(top, "nwell", XS - 0.31, H_WELL, h_right + 0.31, TOP)
box(top, "m1", XS, VDD_TAP[0], DC_X + 1.5, VDD_TAP[1])               # vdd

# header, drains down to psrc on Metal2
h_strips, h_gates, _ = mos(top, "pmos", HEADER_W, HEADER_L, HEADER_NG, XS, YH)
strap = gate_strap(top, h_gates, HEADER_L, YH)
for j in range(0, HEADER_NG + 1, 2):
    box(top, "m1", h_strips[j], YH + WF_H, h_strips[j] + 0.16, VDD_TAP[0] + 0.1)
h_drains = [strip_centre(h_strips, j) for j in range(1, HEADER_NG, 2)]
for c in h_drains:
    drain_vias(top, c, YH, WF_H)
hd = (h_drains[0] - 0.2, PSRC_TAP[0], h_drains[-1] + 0.2, YH + WF_H)
box(top, "m2", *hd)
box(top, "m2", hd[0], PSRC_TAP[0], PSRC_STACK_X, PSRC_TAP[1])
vias(top, 1, hd[0], PSRC_TAP[0], PSRC_STACK_X - 0.6, PSRC_TAP[1])

# off-state switch, between in and the gate
stack(top, IN_STACK[0], IN_STACK[1], 1, 7)
sw_source, sw_drain, sw_gate = small(top, "nmos", SWITCH[0], SWITCH[1], above=False)
box(top, "m1", IN_STACK[0] - 0.2, SWITCH[1] + 0.05, sw_source + 0.08, SWITCH[1] + 0.35)
box(top, "m1", sw_drain - 0.08, SWITCH[1] + SMALL_W, sw_drain + 0.08, gs[1] - GATE_PAD_H / 2 + 0.1)
stack(top, sw_gate[0], sw_gate[1], 1, 3)

# pull-down, enable inverter
pd_source, pd_drain, pd_gate = small(top, "nmos", PULL_X, YN, above=True)
box(top, "m1", pd_source - 0.08, RAIL[1] - 0.1, pd_source + 0.08, YN)
drain_vias(top, pd_drain, YN, SMALL_W)
box(top, "m2", out_x[1] - 0.5, YN - 0.05, pd_drain + 0.2, YN + SMALL_W + 0.05)
stack(top, pd_gate[0], pd_gate[1], 1, 3)

ni_source, ni_drain, ni_gate = small(top, "nmos", INV_X, YN, above=True)
box(top, "m1", ni_source - 0.08, RAIL[1] - 0.1, ni_source + 0.08, YN)
drain_vias(top, ni_drain, YN, SMALL_W)
stack(top, ni_drain, YN + SMALL_W / 2, 2, 3)
stack(top, ni_gate[0], ni_gate[1], 1, 4)

pi_source, pi_drain, pi_gate = small(top, "pmos", PINV[0], PINV[1], above=False)
box(top, "m1", pi_source - 0.08, PINV[1] + SMALL_W, pi_source + 0.08, VDD_TAP[0] + 0.1)
drain_vias(top, pi_drain, PINV[1], SMALL_W)
stack(top, pi_drain, PINV[1] + SMALL_W / 2, 2, 3)
stack(top, pi_gate[0], pi_gate[1], 1, 4)

# buf_on, Metal4
box(top, "m4", BUF_ON_X - 0.2, ni_gate[1] - 0.2, BUF_ON_X + 0.2, pi_gate[1] + 0.2)
box(top, "m4", pi_gate[0] - 0.2, pi_gate[1] - 0.2, BUF_ON_X + 0.2, pi_gate[1] + 0.2)

# buf_off, Metal3: a trunk beside the inverter, a line along the vss rail to the switch
box(top, "m3", TRUNK_X - 0.15, 0.1, TRUNK_X + 0.15, PINV[1] + SMALL_W / 2 + 0.2)
box(top, "m3", sw_gate[0] - 0.2, 0.1, TRUNK_X + 0.15, 0.4)
box(top, "m3", sw_gate[0] - 0.2, 0.1, sw_gate[0] + 0.2, sw_gate[1])
box(top, "m3", ni_drain - 0.2, YN + SMALL_W / 2 - 0.2, TRUNK_X + 0.15, YN + SMALL_W / 2 + 0.2)
box(top, "m3", pi_drain - 0.2, PINV[1] + SMALL_W / 2 - 0.2, TRUNK_X + 0.15, PINV[1] + SMALL_W / 2 + 0.2)
pd_route = GATE_M1[1] - 0.3
box(top, "m3", pd_gate[0] - 0.2, pd_gate[1], pd_gate[0] + 0.2, pd_route + 0.3)
box(top, "m3", pd_gate[0] - 0.2, pd_route, TRUNK_X + 0.15, pd_route + 0.3)
sy = (strap[1] + strap[3]) / 2
box(top, "m1", strap[2] - 0.1, strap[1], TRUNK_X - 1.0, strap[3])
stack(top, TRUNK_X - 1.2, sy, 1, 3)
box(top, "m3", TRUNK_X - 1.4, sy - 0.2, TRUNK_X + 0.15, sy + 0.2)

# feedback resistor under the coupling cap: out on its lower right head,
# next to the stage; the gate on its upper left one, up into the cap's plate
OUT_ROUTE = (YP + WF_P - 1.0, YP + WF_P - 0.5)
fb_length = round(FEEDBACK_L / FEEDBACK_FOLDS, 2)
fb_out, fb_gate = rppd_across(top, FEEDBACK_W, FEEDBACK_L, FEEDBACK_FOLDS,
                              CC_PLATE[1] - 1.6 - fb_length, OUT_ROUTE[0] - 0.02, kind="rhigh")
box(top, "m2", fb_out[0] - 0.05, OUT_ROUTE[0], out_x[1], OUT_ROUTE[1])
vias(top, 1, *fb_out)
stack(top, (fb_gate[0] + fb_gate[2]) / 2, (fb_gate[1] + fb_gate[3]) / 2, 1, 5)

# decoupling cap: psrc on its top plate through TopMetal2, vdd on its Metal5 plate
dc_plate, dc_tm1 = cmim(top, DECOUPLE_C, DC_X, 0.6)
vias(top, 6, *dc_tm1)
psrc_y = sum(PSRC_TAP) / 2
stack(top, PSRC_STACK_X, psrc_y, 1, 7, 1.0, 1.0)
box(top, "tm2", PSRC_STACK_X - 1.0, psrc_y - 1.0, dc_tm1[2], psrc_y + 1.0)
box(top, "tm2", dc_tm1[0], dc_tm1[1], dc_tm1[2], dc_tm1[3])
vdd_y = sum(VDD_TAP) / 2
stack(top, DC_X + 0.6, vdd_y, 1, 5, 1.6, 0.6)
if vdd_y > dc_plate[3] - 1.0:
    box(top, "m5", DC_X - 0.2, dc_plate[3] - 1.0, DC_X + 1.4, vdd_y)   # the tap lies above the plate: down to it

# ports
label(top, "in", "tm2", CC_X + COUPLE_C / 2, CC_X + COUPLE_C / 2)
label(top, "out", "m2", sum(out_x) / 2, YP + WF_P / 2)
label(top, "vdd", "m1", XS + 0.5, vdd_y)
label(top, "vss", "m1", LEFT_TIE[0] + 0.25, sum(RAIL) / 2)
label(top, "buf_on", "m4", BUF_ON_X, (ni_gate[1] + pi_gate[1]) / 2)

write(OUT)

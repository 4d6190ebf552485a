import os
import sys
import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import ly, box, label, array, vias, stack, device, mos, rppd, rppd_folded, rppd_across, cmim, cmim_rect, write, plates, strap  # noqa: E402

# device sizes in um, as in cells/gusq_core.spice
PAIR_W, PAIR_L, PAIR_NG = 16.0, 0.13, 8      # each half of a pair device
VAR_W, VAR_L, VAR_NG = 15.4, 0.5, 14
FIXED_C = 4.45                               # cap_cmim side
COUPLE_C = 6.3
SERIES_W, SERIES_L = 1.0, 6.0                # rppd
BIAS_W, BIAS_L = 0.5, 38.0
BIAS_FOLDS = 3                               # drawn in three series segments, an odd number
TAIL_W, TAIL_L = 5.0, 4.4
DECAP_C = 25.0
VCORE_W, VCORE_L = 31.5, 21.1                # vcore decap, one a core
UNIT_C = 4.0
SWITCH_W, SWITCH_L, SWITCH_NG = 4.8, 0.13, 2
UNIT_R_W, UNIT_R_L = 0.5, 3.5               # rhigh, one segment lying across under its plate
INV_W, INV_L = 0.3, 0.5

# bank rows from the bottom up: bits interleaved about the middle unit
BANK_ORDER = [2, 1, 2, 0, 2, 1, 2]

OUT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "build", "layout", "gusq_core.gds")

top = ly.create_cell("gusq_core")
core = ly.create_cell("gusq_core_q")   # core q; core i is its mirror image


# floor plan of core q (x from the axis outward, y upward); core i is its mirror about x = 0
BUS = 3.0                      # TopMetal2 tank buses, the width
PLATE_U = UNIT_C + 1.2
BP = max(7.0, (PLATE_U + 9.0) / 2, COUPLE_C / 2 + 3.5)   # plus bus (qp) centre
BM = 3 * BP                    # minus bus (qn)
NET_B, NET_A = (BP + BM) / 2, BM + (BM - BP) / 2          # coupling networks fed from in and from ip
# a dummy gate on the field at each end of every pair half and varactor; VAR_ACT spans them
PAIR_ACT = PAIR_NG * (PAIR_L + 0.38) + 0.3
PAIR_PITCH = PAIR_ACT + 4.5    # n-wells 2.35 um apart, past the taps' buried layer (NBL.d)
PAIR_X0 = 1.5
RING_X = PAIR_X0 + 3 * PAIR_PITCH + PAIR_ACT + 0.6 + 1.24 + 0.5   # ring's outer strip, 0.5 from the buried layer
SPINE = RING_X                 # vss spine, Metal4, 2 um
VAR_ACT = (VAR_NG + 2) * (VAR_L + 0.38) + 0.3
CODE_X = [0.8, 1.4, 2.0]       # code2, code1, code0 lines, Metal2
CODEB_X = [2.6, 3.2, 3.8]      # their inverses in this bank

TY = 0.0                                    # centre-tap decap
IY = TY + DECAP_C + 5.0                     # inverters and tail
UNIT_H = 7.8
BY = IY + 8.5 + UNIT_H                      # bank, above its lower dummy row
FY = BY + 8 * UNIT_H + 1.0                  # fixed caps, above the upper dummy row
VY = FY + FIXED_C + 4.5                     # varactors
DY = VY + 3.64                              # vcore decap
PY = DY + VCORE_L + 2.0                     # pair, sources down
LINE_P, LINE_M = PY + 5.0, PY + 9.0         # tank lines, Metal4 and Metal5, 2 um
WELL_P, WELL_M = PY + 12.6, PY + 13.9       # well lines, Metal1, clear of the minus line's stack
NY = PY + 15.2                              # coupling networks' resistors
# tank nodes carried across: TopMetal1 tracks between TopMetal1 vss shields on a Metal5 vss floor
COL_W, TRACK_H, SHIELD_H, BAND_GAP = 2.0, 2.0, 1.64, 1.64
BAND_PITCH = TRACK_H + SHIELD_H + 2 * BAND_GAP
BAND = PY + 13.64                           # lowest shield
TRACK_Y = [BAND + SHIELD_H + BAND_GAP + k * BAND_PITCH for k in range(4)]
CAP_Y = BAND + 4 * BAND_PITCH + SHIELD_H + 1.64    # coupling caps
TOP = CAP_Y + COUPLE_C + 1.0


def plate_vias(cell, plate):
    # TopMetal1 and TopMetal2 over the whole MIM, TopVia2 across it: the PCell insets its top plate on some
    # sizes (3.78 um on 4 and 4.5 um caps, room for one cut)
    mim = (plate[0] + 0.6, plate[1] + 0.6, plate[2] - 0.6, plate[3] - 0.6)
    box(cell, "tm1", *mim)
    box(cell, "tm2", *mim)
    vias(cell, 6, *mim)


def ptap(cell, x1, y1, x2, y2):
    device(cell, "ptap1", {"w": round(x2 - x1, 3), "l": round(y2 - y1, 3)}, x1, y1)


# One pair half: eight fingers, sources down to the vcore planes, gate strap above, a dummy gate on the field at
# each end tied to vcore. Drain path: 24 contacts 0.7 + 16 Via1 0.6 + 28 Via2 0.3 + Metal3 tail 0.4 + 12 Via3
# 0.8 = 2.8 ohm to its line, 4.0 ohm to the bus with the line and its stack. Gate path: 22 contacts 0.7 + 16
# Via1 0.6 + Metal2/3 tail with Via2 along it 0.3 + 12 Via3 0.8 = 2.4 ohm, 3.6 ohm to the bus.
def pair_half(cell, x0, own, other):
    strips, gates, wf = mos(cell, "pmos", PAIR_W, PAIR_L, PAIR_NG, x0, PY)
    act = PAIR_ACT
    # sources down to the bar
    for s in strips[0::2]:
        box(cell, "m1", s, PY - 0.5, s + 0.16, PY)
    # dummy gates 0.09 off the active, so that no device is drawn: the extraction gives a shorted dummy
    # finger's zero-area terminal the whole vcore diffusion, a junction to its well that is not there
    pitch = PAIR_L + 0.38
    for g in (gates[0] - pitch - 0.05, gates[-1] + pitch + 0.05):
        c = g + PAIR_L / 2
        box(cell, "poly", g, PY - 0.25, g + PAIR_L, PY + wf + 0.18)
        box(cell, "poly", c - 0.15, PY - 0.5, c + 0.15, PY - 0.2)
        array(cell, "cont", 0.16, 0.18, c - 0.08, PY - 0.43, c + 0.08, PY - 0.27)
        box(cell, "m1", c - 0.13, PY - 0.5, c + 0.13, PY - 0.22)
    # the bar's Metal2 stops 0.24 um below the drain band, the space beside a line wider than 0.39 um (M2.e)
    bar = (x0 + 0.07, PY - 0.5, x0 + act - 0.07, PY - 0.19)
    box(cell, "m1", x0 - 0.3, bar[1], x0 + act + 0.3, PY - 0.18)
    box(cell, "m2", *bar)
    vias(cell, 1, *bar)
    # drains
    for d in strips[1::2]:
        c = d + 0.08
        box(cell, "m1", c - 0.145, PY + 0.05, c + 0.145, PY + wf - 0.05)
        vias(cell, 1, c - 0.145, PY + 0.05, c + 0.145, PY + wf - 0.05)
    band = (strips[1] + 0.08 - 0.145, PY + 0.05, strips[-2] + 0.08 + 0.145, PY + wf - 0.05)
    box(cell, "m2", *band)
    box(cell, "m3", *band)
    vias(cell, 2, *band)
    # gate strap, two contact rows, its Metal1 widened for two rows of Via1
    m1 = strap(cell, gates, PAIR_L, PY + wf, 1)
    gbar = (m1[0], m1[1], m1[2], m1[3] + 0.1)
    box(cell, "m1", *gbar)
    box(cell, "m2", *gbar)
    vias(cell, 1, *gbar)
    # tails up to the tank lines
    lines = {"p": LINE_P, "m": LINE_M}
    dt = (x0 + 2.4, band[1], x0 + 3.8, lines[own] + 2.0)
    box(cell, "m3", *dt)
    vias(cell, 3, dt[0], lines[own], dt[2], lines[own] + 2.0)
    gt = (gbar[0], gbar[1], gbar[0] + 1.4, lines[other] + 2.0)
    box(cell, "m2", *gt)
    box(cell, "m3", gt[0], PY + 3.7, gt[2], gt[3])
    vias(cell, 2, gt[0], PY + 3.7, gt[2], gt[3])
    vias(cell, 3, gt[0], lines[other], gt[2], lines[other] + 2.0)
    # own n-well and tap; every riser alike, up to the upper well line
    tx = x0 + act + 0.6
    device(cell, "ntap1", {"w": 1.0, "l": wf}, tx, PY)
    box(cell, "nwell", x0 - 0.31, PY - 0.31, tx + 1.24, PY + wf + 0.31)
    vias(cell, 1, tx + 0.35, PY + 0.3, tx + 0.65, PY + wf - 0.3)
    box(cell, "m2", tx + 0.35, PY + 0.3, tx + 0.65, WELL_M + 0.3)
    line = WELL_P if own == "p" else WELL_M
    vias(cell, 1, tx + 0.35, line, tx + 0.65, line + 0.3)
    return tx + 0.5


# the four halves a b b a, the tank lines, the well lines and a ptap ring; vcore and the wells' ports
def pair_row(cell):
    taps = []
    for k, side in enumerate("pmmp"):    # qp_a qn_a qn_b qp_b
        other = "m" if side == "p" else "p"
        taps.append(pair_half(cell, PAIR_X0 + k * PAIR_PITCH, side, other))
    right = PAIR_X0 + 3 * PAIR_PITCH + PAIR_ACT
    # tank lines on Metal4 and Metal5; the buses land on them through 4 um stacks:
    # 36 Via4 0.25 + 16 TopVia1 0.15 + 4 TopVia2 0.3 = 0.7 ohm, the line 0.5 ohm to the farthest half
    for y in (LINE_P, LINE_M):
        plates(cell, 4, 5, PAIR_X0, y, right, y + 2.0)
    for bus, y in ((BP, LINE_P), (BM, LINE_M)):
        plates(cell, 5, 7, bus - 2.0, y - 1.0, bus + 2.0, y + 3.0)
    # well lines, both across the row
    for y in (WELL_P, WELL_M):
        box(cell, "m1", taps[0] - 0.15, y, taps[-1] + 0.15, y + 0.3)
    # vcore: the sources' bars through planes of Metal2 to Metal5 into the decap's bottom plate
    plates(cell, 2, 5, 0.3, PY - 2.2, right + 1.4, PY - 0.5)
    for k in range(2, 6):
        box(cell, f"m{k}", 0.0, PY - 2.2, 0.3, PY - 0.5)       # joined to core i's on the axis
    # ptap ring: outer sides, one strip between halves, the outer end on the spine; the axis strip is the top cell's
    for y in (PY - 1.35, PY + 3.9):
        ptap(cell, 0.95, y, RING_X + 0.6, y + 0.6)
        box(cell, "m1", 0.5, y + 0.15, RING_X + 0.6, y + 0.45)
    for k in range(3):
        x = PAIR_X0 + k * PAIR_PITCH + PAIR_ACT + 0.6 + 1.24 + 0.5
        ptap(cell, x, PY - 0.75, x + 1.6, PY + 3.9)
        box(cell, "m1", x + 0.15, PY - 1.2, x + 1.45, PY + 4.35)
    ptap(cell, RING_X, PY - 0.75, RING_X + 0.6, PY + 3.9)
    box(cell, "m1", RING_X + 0.15, PY - 1.2, RING_X + 0.45, PY + 4.35)
    stack(cell, RING_X + 0.3, PY + 1.6, 1, 4, 0.3, 3.0)
    return {"vcore": (0.0, PY - 1.35), "well_p": (NET_B - 0.7, WELL_P + 0.15), "well_m": (NET_A - 0.4, WELL_M + 0.15)}


# Varactors of fourteen fingers, a dummy gate on the field at each end tied to vtune (0.09 off the active, so
# that no device is drawn: a shorted dummy finger is a device that ngspice evaluates at every step). Gate
# path: 68 contacts 0.2 + 50 cuts of each of Via1 to Via4 0.7 + 13 TopVia1 0.2 + 6 TopVia2 0.2 = 1.3 ohm to the bus.
def varactor_row(cell):
    wf = VAR_W / VAR_NG
    pitch = VAR_L + 0.38
    xs = (0.8, 0.8 + VAR_ACT + 0.8)
    for bus, x in zip((BP, BM), xs):
        strips, gates, _ = mos(cell, "pmos", VAR_W, VAR_L, VAR_NG, x + pitch, VY)
        for s in strips:
            box(cell, "m1", s, VY + wf, s + 0.16, VY + wf + 0.6)
        for g in (gates[0] - pitch - 0.05, gates[-1] + pitch + 0.05):
            box(cell, "poly", g, VY - 0.25, g + VAR_L, VY + wf + 0.5)
            array(cell, "cont", 0.16, 0.18, g + 0.17, VY + wf + 0.26, g + 0.33, VY + wf + 0.42)
            box(cell, "m1", g + 0.12, VY + wf + 0.21, g + 0.38, VY + wf + 0.6)
        m1 = strap(cell, gates, VAR_L, VY, -1)
        low = (m1[0], m1[1] - 0.24, m1[2], m1[3])
        plates(cell, 1, 4, *low)
        high = (m1[0], VY - 2.5, m1[2], VY - 0.5)
        plates(cell, 5, 7, *high)
        vias(cell, 4, *low)
    right = xs[1] + VAR_ACT
    # a tap strip along the row, within reach of every finger (LU.a)
    device(cell, "ntap1", {"w": right, "l": 0.6}, 0.0, VY + wf + 1.1)
    box(cell, "nwell", 0.0, VY - 0.31, right + 0.31, VY + wf + 1.94)
    box(cell, "m1", 0.0, VY + wf + 0.4, right, VY + wf + 1.5)    # vtune
    # substrate strip below the row
    ptap(cell, 0.5, VY - 3.4, SPINE - 0.4, VY - 2.8)
    box(cell, "m1", 0.5, VY - 3.25, SPINE + 2.0, VY - 2.95)
    stack(cell, SPINE + 1.0, VY - 3.1, 1, 4, 1.6, 0.3)
    return (0.25, VY + wf + 0.65)


# Fixed caps: 4 TopVia2 0.3 ohm to the bus; the two bottom plates are one Metal5 plate, 0.1 ohm between them.
def fixed_row(cell):
    for bus in (BP, BM):
        plate, tm1 = cmim(cell, FIXED_C, bus - FIXED_C / 2, FY)
        plate_vias(cell, plate)
    box(cell, "m5", 0.0, FY - 0.6, BM + FIXED_C / 2 + 0.6, FY + FIXED_C + 0.6)
    strip = (BM + FIXED_C / 2 + 0.6, FY + 2.0, SPINE + 2.0, FY + 4.0)
    box(cell, "m5", *strip)
    box(cell, "m4", SPINE, strip[1], SPINE + 2.0, strip[3])
    vias(cell, 4, SPINE, strip[1], SPINE + 2.0, strip[3])


# One bank unit; a dummy has its caps and rail with every net on vss, and no switch or resistors. Each unit plate
# is reached from its bus through 4 TopVia2 (0.3 ohm). Side plus: 14 contacts 1.2 + 12 Via1 0.7 + Metal2 run 0.3 + 3 x 18 cuts
# under the plate 1.5 = 3.7 ohm. Side minus: 7 contacts 2.4 + 7 Via1 1.2 + Metal2 run 0.2 + 3 x 36 cuts 0.8 = 4.6 ohm; the
# switch's one middle strip bounds it.
def unit(cell, y0, bit, dummy=False):
    yr = y0 + 0.67                                  # resistor bodies' lower edge, under the plates
    plus, plus_tm1 = cmim(cell, UNIT_C, BP - UNIT_C / 2, y0 + 1.6)
    minus, minus_tm1 = cmim(cell, UNIT_C, BM - UNIT_C / 2, y0 + 1.6)
    rail = (plus[0], y0 + 7.25, SPINE + 2.0, y0 + 7.65)
    if not dummy:
        # the switch, its two outer strips side plus and its middle one side minus
        act_s = SWITCH_NG * (SWITCH_L + 0.38) + 0.3
        xc = (plus[2] + minus[0]) / 2 - act_s / 2
        yc = y0 + 2.8
        strips, gates, wfs = mos(cell, "nmos", SWITCH_W, SWITCH_L, SWITCH_NG, xc, yc)
        m1 = strap(cell, gates, SWITCH_L, yc, -1, rows=1)
        # side plus: even strips up to a bar reaching left over the field, Metal2 to the plate
        for s in strips[0::2]:
            box(cell, "m1", s, yc + wfs, s + 0.16, yc + wfs + 0.2)
        bar = (xc - 1.9, yc + wfs + 0.18, strips[-1] + 0.16, yc + wfs + 1.18)
        box(cell, "m1", *bar)
        vias(cell, 1, *bar)
        box(cell, "m2", plus[0] + 0.5, bar[1], bar[2], bar[3])
        plates(cell, 2, 5, plus[0] + 0.5, bar[1], plus[2] - 0.2, bar[3])
        # side minus: odd strips, Metal2 over them to the plate
        for s in strips[1::2]:
            c = s + 0.08
            box(cell, "m1", c - 0.145, m1[3] + 0.18, c + 0.145, yc + wfs - 0.05)
            vias(cell, 1, c - 0.145, m1[3] + 0.18, c + 0.145, yc + wfs - 0.05)
        run = (strips[1] + 0.08 - 0.195, m1[3] + 0.18, minus[2] - 0.8, yc + wfs - 0.05)
        box(cell, "m2", *run)
        plates(cell, 2, 5, minus[0] + 0.2, run[1], run[2], run[3])
    # bias resistors, each lying across under its own plate, code_b on the left and the side node on the right;
    # a dummy has none, since a bias resistor matches nothing and would be a device evaluated at every step
    heads = {}
    for name, centre in (() if dummy else (("plus", BP), ("minus", BM))):
        right, left = rppd_across(cell, UNIT_R_W, UNIT_R_L, 1, centre - UNIT_R_L / 2, yr, kind="rhigh")
        heads[name] = (left, right)
        stack(cell, (right[0] + right[2]) / 2, (right[1] + right[3]) / 2, 1, 5, 0.5, 0.5)
    if dummy:
        # no switch: its devices would be evaluated at every step of every run, and its share of the phase
        # error is the least of the bank's; both plates of each cap on the bottom plates, those to the spine
        for plate, tm1 in ((plus, plus_tm1), (minus, minus_tm1)):
            tab = (plate[2] - 0.1, y0 + 3.0, plate[2] + 1.6, y0 + 4.7)
            box(cell, "m5", *tab)
            box(cell, "tm1", tm1[2] - 1.0, tab[1], tab[2], tab[3])
            vias(cell, 5, plate[2] + 0.1, tab[1], tab[2], tab[3])
        box(cell, "m5", plus[2], y0 + 1.0, minus[0], y0 + 1.6)
        box(cell, "m5", minus[2], y0 + 1.0, SPINE + 2.0, y0 + 1.6)
        box(cell, "m4", SPINE, y0 + 1.0, SPINE + 2.0, y0 + 1.6)
        vias(cell, 4, SPINE, y0 + 1.0, SPINE + 2.0, y0 + 1.6)
    else:
        code, code_b = CODE_X[2 - bit], CODEB_X[2 - bit]
        plate_vias(cell, plus)
        plate_vias(cell, minus)
        # code to the gates, Metal3
        gx = gates[0] + SWITCH_L / 2
        gy = (m1[1] + m1[3]) / 2 - 0.1     # its Metal2 pad clear of side minus's run above
        stack(cell, gx, gy, 1, 3, 0.4, 0.4)
        box(cell, "m3", code - 0.15, gy - 0.2, gx + 0.2, gy + 0.2)
        vias(cell, 2, code - 0.15, gy - 0.2, code + 0.15, gy + 0.2)
        left = heads["plus"][0]
        box(cell, "m1", code_b - 0.15, left[1], left[2], left[3])
        vias(cell, 1, code_b - 0.15, left[1], code_b + 0.15, left[3])
        left = heads["minus"][0]
        lx = (left[0] + left[2]) / 2
        sy = (y0 - 0.1, y0 + 0.2)
        box(cell, "m2", lx - 0.15, sy[0], lx + 0.15, left[3])
        vias(cell, 1, lx - 0.15, left[1], lx + 0.15, left[3])
        box(cell, "m3", code_b - 0.15, sy[0], lx + 0.15, sy[1])
        for vx in (code_b, lx):
            array(cell, "v2", 0.19, 0.29, vx - 0.095, sum(sy) / 2 - 0.095, vx + 0.095, sum(sy) / 2 + 0.095)
    # vss rail on a p-tap strip, to the spine
    ptap(cell, plus[0], y0 + 7.15, minus[2], y0 + 7.75)
    box(cell, "m1", *rail)
    stack(cell, SPINE + 1.0, (rail[1] + rail[3]) / 2, 1, 4, 1.6, 0.4)


# three inverters from the centre tap; the supply's metal2 point
def inverters(cell):
    x0 = 6.0
    for n in range(3):
        code, code_b = CODE_X[n], CODEB_X[n]
        x = x0 + 3.0 * n
        ns, ng_, _ = mos(cell, "nmos", INV_W, INV_L, 1, x, IY)
        ps, pg, _ = mos(cell, "pmos", INV_W, INV_L, 1, x, IY + 2.2)
        box(cell, "poly", ng_[0], IY + INV_W + 0.18, ng_[0] + INV_L, IY + 2.2 - 0.18)
        array(cell, "cont", 0.16, 0.18, ng_[0] + INV_L / 2 - 0.08, IY + 0.92, ng_[0] + INV_L / 2 + 0.08, IY + 1.08)
        pad = (x + 0.42, IY + 0.78, x + 0.80, IY + 1.18)
        box(cell, "m1", *pad)
        stack(cell, (pad[0] + pad[2]) / 2, (pad[1] + pad[3]) / 2, 1, 2, 0.38, 0.4)
        box(cell, "m1", x + 0.02, IY, x + 0.23, IY + 2.2 + INV_W)     # output
        oy = IY + 1.7
        stack(cell, x + 0.15, oy, 1, 2, 0.3, 0.4)
        # risers to a level of their own, then Metal3 to the lines
        for line, rx, y_from, level in ((code, x + 0.72, pad[1], IY + 4.2 + 1.1 * n),
                                        (code_b, x + 0.15, oy, IY + 4.75 + 1.1 * n)):
            box(cell, "m2", rx - 0.1, y_from, rx + 0.1, level + 0.3)
            box(cell, "m3", line - 0.15, level, rx + 0.15, level + 0.3)
            for vx in (line, rx):
                array(cell, "v2", 0.19, 0.29, vx - 0.095, level + 0.055, vx + 0.095, level + 0.245)
        # supply above, vss below
        box(cell, "m1", ps[1], IY + 2.2 + INV_W, ps[1] + 0.16, IY + 3.3)
        box(cell, "m1", ns[1], IY - 0.95, ns[1] + 0.16, IY)
    xr = x0 + 6.0 + 1.18
    device(cell, "ntap1", {"w": 1.0, "l": 1.0}, xr + 0.6, IY + 2.2)
    box(cell, "nwell", x0 - 0.31, IY + 2.2 - 0.31, xr + 1.84, IY + 3.9)
    box(cell, "m1", x0, IY + 2.9, xr + 2.6, IY + 3.3)
    box(cell, "m1", xr + 0.68, IY + 2.5, xr + 1.52, IY + 3.3)
    device(cell, "ptap1", {"w": xr - x0 + 1.0, "l": 0.6}, x0 - 0.5, IY - 1.0)
    box(cell, "m1", x0 - 0.5, IY - 0.95, SPINE + 2.0, IY - 0.45)
    stack(cell, SPINE + 1.0, IY - 0.7, 1, 4, 1.6, 0.5)
    return (xr + 2.2, IY + 3.1)


# tail resistor and decap of the centre tap; the top plate's centre
def centre_tap(cell, supply):
    dx = 4.0
    plate, _ = cmim(cell, DECAP_C, dx, TY)
    box(cell, "m5", plate[2] - 0.5, TY + 2.0, SPINE + 2.0, TY + 4.0)
    box(cell, "m4", SPINE, TY + 2.0, SPINE + 2.0, TY + 4.0)
    vias(cell, 4, SPINE, TY + 2.0, SPINE + 2.0, TY + 4.0)
    sx = supply[0]
    py = TY + DECAP_C + 2.2
    box(cell, "tm1", sx - 0.95, TY + DECAP_C - 1.0, sx + 0.95, py + 0.95)
    stack(cell, sx, py, 2, 6, 0.8, 0.8)
    box(cell, "m2", sx - 0.4, py, sx + 0.4, supply[1] + 0.2)
    stack(cell, sx, supply[1], 1, 2, 0.4, 0.4)
    # tail beside the inverters
    tx = sx + 2.0
    low, high = rppd(cell, TAIL_W, TAIL_L, tx, IY + 0.5)
    box(cell, "m1", low[0], IY - 0.95, low[0] + 0.5, low[3])
    box(cell, "m2", sx - 0.4, supply[1] - 0.2, sx + 0.4, high[3] + 0.3)
    box(cell, "m2", sx - 0.4, high[1], high[2], high[3] + 0.3)
    vias(cell, 1, high[0], high[1], high[2], high[3] + 0.3)
    box(cell, "m1", high[0], high[1], high[2], high[3] + 0.3)
    return (dx + DECAP_C / 2, TY + DECAP_C / 2)


# vcore decap beside the pair row: bottom plate vcore, top plate vss to the spine
def vcore_decap(cell):
    plate, tm1 = cmim_rect(cell, VCORE_W, VCORE_L, 1.1, DY)
    y1, y2 = DY + VCORE_L / 2 - 2.0, DY + VCORE_L / 2 + 2.0
    box(cell, "tm1", tm1[2] - 1.0, y1, SPINE + 1.8, y2)
    plates(cell, 4, 5, plate[2] + 0.8, y1, SPINE + 2.0, y2)
    vias(cell, 5, plate[2] + 0.8, y1, SPINE + 1.8, y2)


# coupling network of one well: bias resistor on the left, series resistor on the right, tap between them at
# the bottom beside the well lines; the drive point under its coupling cap
def network(cell, c):
    b_low, b_high = rppd_folded(cell, BIAS_W, BIAS_L, BIAS_FOLDS, c - 4.75, NY)
    s_low, s_high = rppd(cell, SERIES_W, SERIES_L, c + 0.5, NY)
    box(cell, "m1", b_low[0], s_low[1], s_low[2], s_low[3])          # tap
    stack(cell, (b_high[0] + b_high[2]) / 2, (b_high[1] + b_high[3]) / 2, 1, 3, 0.4, 0.3)
    box(cell, "m3", 0.0, b_high[1], b_high[2], b_high[3])            # vbias
    plate, tm1 = cmim(cell, COUPLE_C, c - COUPLE_C / 2, CAP_Y)
    plate_vias(cell, plate)
    dx = c + 1.0
    box(cell, "m2", dx - 0.15, s_high[1], dx + 0.15, CAP_Y + 1.0)
    vias(cell, 1, dx - 0.15, s_high[1], dx + 0.15, s_high[3])
    return (b_low[0] + s_low[2]) / 2, (s_low[1] + s_low[3]) / 2


def draw_core(cell):
    ports = pair_row(cell)
    ports["vtune"] = varactor_row(cell)
    fixed_row(cell)
    unit(cell, BY - UNIT_H, 2, dummy=True)
    for n, bit in enumerate(BANK_ORDER):
        unit(cell, BY + n * UNIT_H, bit)
    unit(cell, BY + 7 * UNIT_H, 2, dummy=True)
    supply = inverters(cell)
    ports["ct"] = centre_tap(cell, supply)
    vcore_decap(cell)
    ports["tap_b"] = network(cell, NET_B)
    ports["tap_a"] = network(cell, NET_A)
    ptap(cell, 0.5, NY + 14.2, SPINE - 0.4, NY + 14.7)
    box(cell, "m1", 0.5, NY + 14.3, SPINE + 2.0, NY + 14.6)
    stack(cell, SPINE + 1.0, NY + 14.45, 1, 4, 1.6, 0.3)
    for x in CODE_X + CODEB_X:
        box(cell, "m2", x - 0.15, IY - 3.2, x + 0.15, BY + 7 * UNIT_H)
    box(cell, "m4", SPINE, TY, SPINE + 2.0, TOP)
    # buses from the bank's lower dummy to their stacks on the tank lines
    box(cell, "tm2", BP - BUS / 2, BY - UNIT_H, BP + BUS / 2, LINE_P + 3.0)
    box(cell, "tm2", BM - BUS / 2, BY - UNIT_H, BM + BUS / 2, LINE_M + 3.0)
    return ports


# the drive point up to its coupling capacitor's bottom plate
def drive_via(point, upto=5):
    stack(top, point[0], point[1], 2, upto, 1.0, 1.0)


ports = draw_core(core)
top.insert(db.DCellInstArray(core.cell_index(), db.DTrans()))
top.insert(db.DCellInstArray(core.cell_index(), db.DTrans(db.DTrans.M90)))

# Each tank node is carried from its bus to the coupling cap of the well it drives, in the other core: TopMetal2
# up from the bus, a TopMetal1 track across, TopMetal2 up to the cap. Every route has the same lengths and the
# same shields, and the four crossings (qp over ip, in over qp, qn over ip, in over qn) are two of each sign and
# two over each core, so the cores' loads and the crossings' coupling stay balanced. 1 TopVia2 at each end of a
# track, 2.4 ohm in all.
BUS_X = {"ip": -BP, "in": -BM, "qp": BP, "qn": BM}
CAP_X = {"ip": NET_A, "in": NET_B, "qp": -NET_A, "qn": -NET_B}
STACK_TOP = {"ip": LINE_P + 3.0, "qp": LINE_P + 3.0, "in": LINE_M + 3.0, "qn": LINE_M + 3.0}
for k, node in enumerate(("ip", "qp", "in", "qn")):   # tracks from the bottom up
    y = TRACK_Y[k]
    bx, cx = BUS_X[node], CAP_X[node]
    box(top, "tm1", min(bx, cx) - COL_W / 2, y, max(bx, cx) + COL_W / 2, y + TRACK_H)
    box(top, "tm2", bx - COL_W / 2, STACK_TOP[node] - 1.0, bx + COL_W / 2, y + TRACK_H)
    box(top, "tm2", cx - COL_W / 2, y, cx + COL_W / 2, CAP_Y + 1.0)
    for x in (bx, cx):
        vias(top, 6, x - COL_W / 2, y, x + COL_W / 2, y + TRACK_H)
floor = (-SPINE - 2.0, PY + 13.6, SPINE + 2.0, CAP_Y - 1.2)   # under 30 um, the widest Metal5 without slits
box(top, "m5", *floor)
for x in (-SPINE - 2.0, SPINE):
    vias(top, 4, x, floor[1], x + 2.0, floor[3])
for k in range(5):
    y = BAND + k * BAND_PITCH
    box(top, "tm1", -SPINE, y, SPINE, y + SHIELD_H)
    vias(top, 5, -SPINE, y, SPINE, y + SHIELD_H)

NETWORKS = {"qp": NET_B, "qn": NET_A, "in": -NET_B, "ip": -NET_A}    # each beside the well that it drives
drives = {name: (x + (1.0 if x > 0 else -1.0), CAP_Y + 0.5) for name, x in NETWORKS.items()}
for name in NETWORKS:
    drive_via(drives[name])

# the pair rings' shared strip on the axis
device(top, "ptap1", {"w": 1.9, "l": 5.85}, -0.95, PY - 1.35)
box(top, "m1", -0.95, PY - 1.2, 0.95, PY + 4.35)

# vss fed on the axis: a Metal4 and Metal5 bar under both cores, each spine on its ends and the centre-tap
# decaps' bottom plates along it, so that core I's returns are the mirror of core Q's. From the port, solved on
# the net of the extraction with wire resistance (scripts/returns.py): centre-tap decap 0.10 ohm, fixed caps
# 3.0, bank switches' bulks 6.1 to 6.3, the tail's end 15.5 (its own Metal1 rail, in series with the tail);
# I and Q within 0.1 %
FEED = (-SPINE - 2.0, TY - 6.0, SPINE + 2.0, TY - 0.3)
plates(top, 4, 5, *FEED)
for x in (-SPINE - 2.0, SPINE):
    box(top, "m4", x, FEED[1], x + 2.0, TY)
# code lines across the axis
for n, x in enumerate(CODE_X):
    y = IY - 3.0 + 0.6 * n
    box(top, "m3", -x - 0.15, y, x + 0.15, y + 0.3)
    for s in (-x, x):
        array(top, "v2", 0.19, 0.29, s - 0.095, y + 0.055, s + 0.095, y + 0.245)

well_y = {"p": ports["well_p"], "m": ports["well_m"]}
for sign, plus, minus, side in ((1, "qp", "qn", "q"), (-1, "ip", "in", "i")):
    label(top, plus, "tm2", sign * BP, BY + 3.0)
    label(top, minus, "tm2", sign * BM, BY + 3.0)
    label(top, f"ct{side}", "tm1", sign * ports["ct"][0], ports["ct"][1])
for name, x in NETWORKS.items():
    sign = 1 if x > 0 else -1
    tap = ports["tap_b"] if abs(x) == NET_B else ports["tap_a"]
    label(top, f"tap_{name}", "m1", sign * tap[0], tap[1])
    line = well_y["p" if name[1] == "p" else "m"]
    label(top, f"well_{name}", "m1", x - sign * 0.7, line[1])
# vcore where the two cores' planes meet: every pair source 4.7 to 5.3 ohm from it, I and Q alike
label(top, "vcore", "m3", *ports["vcore"])
label(top, "vtune", "m1", *ports["vtune"])
label(top, "vbias", "m3", 0.0, NY + round(BIAS_L / BIAS_FOLDS, 2) + 0.28)
label(top, "vss", "m5", 0.0, (FEED[1] + FEED[3]) / 2)
for n, x in enumerate(CODE_X):
    label(top, f"code{2 - n}", "m2", x, BY - 1.0)

write(OUT)

import os
import sys
import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import ly, snap, box, label, array, vias, stack, cont, device, mos, gate_strap, rppd, rppd_folded, rppd_even, cmim, write  # noqa: E402

# device sizes in um, as in cells/gusq_core.spice
PAIR_W, PAIR_L, PAIR_NG = 16.0, 0.13, 8      # each half of a pair device
VAR_W, VAR_L, VAR_NG = 15.4, 0.5, 14
FIXED_C = 7.2                                # cap_cmim side
COUPLE_C = 6.3
SERIES_W, SERIES_L = 1.0, 6.0                # rppd
BIAS_W, BIAS_L = 0.5, 38.0
BIAS_FOLDS = 3                               # drawn in three series segments, an odd number
TAIL_W, TAIL_L = 5.0, 4.4
DECAP_C = 25.0
UNIT_C = 4.0
SWITCH_W, SWITCH_L, SWITCH_NG = 4.8, 0.13, 4
GROUND_W, GROUND_L = 0.5, 0.13
UNIT_R_W, UNIT_R_L = 0.5, 20.0
UNIT_R_FOLDS = 4                             # drawn in four series segments, under its plate
INV_W, INV_L = 0.3, 0.5

# bank rows from the bottom up: bits interleaved about the middle unit
BANK_ORDER = [2, 1, 2, 0, 2, 1, 2]

OUT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "build", "layout", "gusq_core.gds")

top = ly.create_cell("gusq_core")
core = ly.create_cell("gusq_core_q")   # core q; core i is its mirror image


def bus_vias(cell, bus_x, plate):
    x1, y1, x2, y2 = plate
    vias(cell, 6, max(x1 + 0.02, bus_x - BUS / 2), y1 + 0.02, min(x2 - 0.02, bus_x + BUS / 2), y2 - 0.02)


# floor plan of core q (x from the axis outward, y upward); core i is its mirror about x = 0
BUS = 3.0                      # TopMetal2 tank buses, the width
PLATE_U = UNIT_C + 1.2
BP = max(7.0, (PLATE_U + 9.0) / 2, COUPLE_C / 2 + 3.5)   # plus bus (qp) centre
BM = 3 * BP                    # minus bus (qn): the four coupling networks at one pitch
PAIR_ACT = PAIR_NG * (PAIR_L + 0.38) + 0.3
PAIR_PITCH = PAIR_ACT + 4.5    # n-wells 2.3 um apart, past the taps' buried layer (NBL.d)
SPINE = max(BM + PLATE_U / 2 + 2.0, 4.0 + DECAP_C + 2.0, 1.5 + 3 * PAIR_PITCH + PAIR_ACT + 3.0,
            BM + FIXED_C / 2 + 2.0, BM + COUPLE_C / 2 + 2.0)   # vss spine, Metal4, 2 um
CODE_X = [0.8, 1.4, 2.0]       # code2, code1, code0 lines, Metal2
CODEB_X = [2.6, 3.2, 3.8]      # their inverses in this bank

TY = 0.0                                    # decap
IY = TY + DECAP_C + 5.0                     # inverters and tail
UNIT_H = max(PLATE_U, round(UNIT_R_L / UNIT_R_FOLDS, 2) + 0.2) + 2.6
assert (UNIT_R_FOLDS - 1) * 1.5 + UNIT_R_W <= PLATE_U and UNIT_R_FOLDS % 2 == 0
CYB = IY + max(8.0, TAIL_L + 2.6)           # coupling networks (top cell), resistors below their caps
CYT = CYB + 3.1 + round(BIAS_L / BIAS_FOLDS, 2) + SERIES_L + COUPLE_C   # top of the coupling caps, where the tank buses end
BY = CYT + 2.0                              # bank
FY = BY + 7 * UNIT_H + 1.0                  # fixed caps
VY = FY + FIXED_C + 3.6                     # varactors
PY = VY + 7.0                               # pair


def pair_half(cell, x0, y0, drain_line, gate_line, well_y, riser_top):
    strips, gates, wf = mos(cell, "pmos", PAIR_W, PAIR_L, PAIR_NG, x0, y0)
    act = PAIR_NG * (PAIR_L + 0.38) + 0.3
    strap = gate_strap(cell, gates, PAIR_L, y0)
    sources, drains = strips[0::2], strips[1::2]
    for s in sources:
        box(cell, "m1", s, y0 + wf, s + 0.16, y0 + wf + 0.6)
    bar = (x0 + 0.07, y0 + wf + 0.4, x0 + act - 0.07, y0 + wf + 0.9)
    box(cell, "m1", *bar)
    box(cell, "m2", *bar)
    vias(cell, 1, *bar)
    vias(cell, 2, *bar)
    for d in drains:
        c = d + 0.08
        box(cell, "m1", c - 0.145, y0 + 0.2, c + 0.145, y0 + wf - 0.2)
        vias(cell, 1, c - 0.145, y0 + 0.2, c + 0.145, y0 + wf - 0.2)
    box(cell, "m2", drains[0] + 0.08 - 0.145, y0 + 0.2, drains[-1] + 0.08 + 0.145, y0 + wf - 0.2)
    # tails down to the tank lines, Metal2
    bottom = y0 - 4.6
    dt = (x0 + act / 2 - 0.3, bottom, x0 + act / 2 + 0.3, y0 + 0.2)
    gt = (x0 + 0.4, bottom, x0 + 0.8, strap[3])
    box(cell, "m2", *dt)
    box(cell, "m2", *gt)
    vias(cell, 1, gt[0], strap[1], gt[2], strap[3])
    vias(cell, 2, dt[0], drain_line[0], dt[2], drain_line[1])
    vias(cell, 2, gt[0], gate_line[0], gt[2], gate_line[1])
    # own n-well and tap
    tx = x0 + act + 0.6
    device(cell, "ntap1", {"w": 1.0, "l": wf}, tx, y0)
    box(cell, "nwell", x0 - 0.31, y0 - 0.31, tx + 1.24, y0 + wf + 0.31)
    box(cell, "m1", tx + 0.2, y0 + wf - 0.1, tx + 0.8, riser_top)     # every riser alike
    vias(cell, 1, tx + 0.2, well_y[0], tx + 0.8, well_y[1])
    return tx + 0.5


def pair_row(cell):
    wf = PAIR_W / PAIR_NG
    act, pitch = PAIR_ACT, PAIR_PITCH
    plus, minus = (PY - 2.7, PY - 1.7), (PY - 4.5, PY - 3.5)
    # both well lines span the row, clear of vcore, so the two wells of a core see the same wiring
    wells = {"p": (PY + wf + 4.3, PY + wf + 4.6), "m": (PY + wf + 6.6, PY + wf + 6.9)}
    x0 = 1.5
    taps = {"p": [], "m": []}
    for k, side in enumerate("pmmp"):    # qp_a qn_a qn_b qp_b: a b b a
        own, other = (plus, minus) if side == "p" else (minus, plus)
        taps[side].append(pair_half(cell, x0 + k * pitch, PY, own, other, wells[side], wells["m"][1]))
    right = x0 + 3 * pitch + act + 1.0
    box(cell, "m3", 1.0, plus[0], right, plus[1])
    box(cell, "m3", 1.0, minus[0], right, minus[1])
    box(cell, "m3", 0.0, PY + wf + 0.3, right, PY + wf + 2.3)        # vcore
    for side in "pm":
        box(cell, "m2", min(taps["p"]) - 0.4, wells[side][0], max(taps["p"]) + 0.4, wells[side][1])
    stack(cell, BP, sum(plus) / 2, 3, 7, 1.0, 1.0)
    stack(cell, BM, sum(minus) / 2, 3, 7, 1.0, 1.0)
    return {"vcore": (0.5, PY + wf + 1.3), "well_p": (min(taps["p"]), sum(wells["p"]) / 2),
            "well_m": (min(taps["m"]), sum(wells["m"]) / 2)}


def varactor_row(cell):
    act = VAR_NG * (VAR_L + 0.38) + 0.3
    right = 0
    for bus in (BP, BM):
        x = bus - act / 2
        strips, gates, wf = mos(cell, "pmos", VAR_W, VAR_L, VAR_NG, x, VY)
        strap = gate_strap(cell, gates, VAR_L, VY)
        for s in strips:
            box(cell, "m1", s, VY + wf, s + 0.16, VY + wf + 0.6)
        stack(cell, bus, (strap[1] + strap[3]) / 2 - 0.1, 1, 7, 0.6, 0.6)
        right = x + act
    wf = VAR_W / VAR_NG
    # a tap strip along the row, within reach of every finger (LU.a)
    device(cell, "ntap1", {"w": right, "l": 0.6}, 0.0, VY + wf + 1.1)
    box(cell, "nwell", 0.0, VY - 0.31, right + 0.31, VY + wf + 1.94)
    box(cell, "m1", 0.0, VY + wf + 0.4, right, VY + wf + 1.5)    # vtune
    return (0.25, VY + wf + 0.65)


def fixed_row(cell):
    for bus in (BP, BM):
        x = bus - FIXED_C / 2
        plate, tm1 = cmim(cell, FIXED_C, x, FY)
        bus_vias(cell, bus, tm1)
    strip = (0.0, FY - 0.6, SPINE + 2.0, FY + 0.4)
    box(cell, "m5", *strip)
    box(cell, "m4", SPINE, strip[1], SPINE + 2.0, strip[3])
    vias(cell, 4, SPINE, strip[1], SPINE + 2.0, strip[3])


def unit(cell, y0, bit):
    code, code_b = CODE_X[2 - bit], CODEB_X[2 - bit]
    yr = y0 + 1.8                                   # resistor bodies, folded under the plates
    pb = yr - 0.1                                   # plates' bottom
    plus, plus_tm1 = cmim(cell, UNIT_C, BP - UNIT_C / 2, pb + 0.6)
    minus, minus_tm1 = cmim(cell, UNIT_C, BM - UNIT_C / 2, pb + 0.6)
    bus_vias(cell, BP, plus_tm1)
    bus_vias(cell, BM, minus_tm1)
    # the switch between its two grounding devices
    act_s = SWITCH_NG * (SWITCH_L + 0.38) + 0.3
    act_g = GROUND_L + 0.38 + 0.3
    xc = (plus[2] + minus[0]) / 2 - act_s / 2
    yc = yr + 1.6
    strips, gates, wfs = mos(cell, "nmos", SWITCH_W, SWITCH_L, SWITCH_NG, xc, yc)
    gp_strips, gp_gates, wfg = mos(cell, "nmos", GROUND_W, GROUND_L, 1, xc - 0.79 - act_g, yc)
    gm_strips, gm_gates, _ = mos(cell, "nmos", GROUND_W, GROUND_L, 1, xc + act_s + 0.91, yc)
    strap = gate_strap(cell, gp_gates + gates + gm_gates, SWITCH_L, yc)
    # side_plus: even strips and the left ground's drain, Metal1 above
    for s in strips[0::2]:
        box(cell, "m1", s, yc + wfs, s + 0.16, yc + wfs + 0.8)
    box(cell, "m1", gp_strips[1], yc + wfg, gp_strips[1] + 0.16, yc + wfs + 0.8)
    box(cell, "m1", gp_strips[1], yc + wfs + 0.4, strips[-1] + 0.16, yc + wfs + 0.8)
    sp = (gp_strips[1] - 0.1, yc + wfs + 0.3, gp_strips[1] + 0.5, yc + wfs + 0.9)
    stack(cell, (sp[0] + sp[2]) / 2, (sp[1] + sp[3]) / 2, 1, 5, 0.6, 0.6)
    box(cell, "m5", plus[2] - 0.5, sp[1], sp[2], sp[3])
    # side_minus: odd strips and the right ground's drain, Metal2 below
    for s in strips[1::2]:
        c = s + 0.08
        box(cell, "m1", c - 0.145, yc + 0.15, c + 0.145, yc + wfs - 0.15)
        vias(cell, 1, c - 0.145, yc + 0.15, c + 0.145, yc + wfs - 0.15)
    c = gm_strips[0] + 0.08
    box(cell, "m1", c - 0.145, yc, c + 0.145, yc + wfg)
    array(cell, "v1", 0.19, 0.29, c - 0.095, yc + wfg / 2 - 0.095, c + 0.095, yc + wfg / 2 + 0.095)
    box(cell, "m2", strips[1] + 0.08 - 0.195, yc + 0.1, c + 0.145, yc + max(wfs - 0.1, wfg - 0.05))
    sm = ((strips[1] + strips[3]) / 2 + 0.08, yc + wfs / 2)
    stack(cell, sm[0], sm[1], 2, 5, 0.6, 0.6)
    box(cell, "m5", sm[0] - 0.3, sm[1] - 0.3, minus[0] + 0.5, sm[1] + 0.3)
    # grounds' sources down to the vss rail, Metal2
    rail = (plus[0], y0 + 0.2, SPINE + 2.0, y0 + 0.8)
    for s in (gp_strips[0], gm_strips[1]):
        c = s + 0.08
        box(cell, "m1", c - 0.105, yc, c + 0.105, yc + wfg)
        array(cell, "v1", 0.19, 0.29, c - 0.095, yc + wfg / 2 - 0.095, c + 0.095, yc + wfg / 2 + 0.095)
        box(cell, "m2", c - 0.1, rail[1] + 0.05, c + 0.1, yc + wfg / 2 + 0.145)
        box(cell, "m1", c - 0.15, rail[1], c + 0.15, rail[3])
        array(cell, "v1", 0.19, 0.29, c - 0.095, (rail[1] + rail[3]) / 2 - 0.095, c + 0.095, (rail[1] + rail[3]) / 2 + 0.095)
    # code to the gates, Metal3
    gx = xc + act_s / 2
    gy = (strap[1] + strap[3]) / 2
    stack(cell, gx, gy, 1, 3, 0.4, 0.4)
    box(cell, "m3", code - 0.15, gy - 0.2, gx + 0.2, gy + 0.2)
    vias(cell, 2, code - 0.15, gy - 0.2, code + 0.15, gy + 0.2)
    # bias resistors, each folded under its own plate, code_b on the left and the side node on the right
    span = (UNIT_R_FOLDS - 1) * 1.5 + UNIT_R_W
    heads = {}
    for name, centre in (("plus", BP), ("minus", BM)):
        heads[name] = rppd_even(cell, UNIT_R_W, UNIT_R_L, UNIT_R_FOLDS, centre - span / 2, yr)
        right = heads[name][1]
        stack(cell, (right[0] + right[2]) / 2, (right[1] + right[3]) / 2, 1, 5, 0.5, 0.5)
    left = heads["plus"][0]
    box(cell, "m1", code_b - 0.15, left[1], left[2], left[3])
    vias(cell, 1, code_b - 0.15, left[1], code_b + 0.15, left[3])
    left = heads["minus"][0]
    lx = (left[0] + left[2]) / 2
    sy = (gy + 0.5, gy + 0.8)
    box(cell, "m2", lx - 0.15, left[1], lx + 0.15, sy[1] + 0.05)
    vias(cell, 1, lx - 0.15, left[1], lx + 0.15, left[3])
    box(cell, "m3", code_b - 0.15, sy[0], lx + 0.15, sy[1])
    for vx in (code_b, lx):
        array(cell, "v2", 0.19, 0.29, vx - 0.095, sum(sy) / 2 - 0.095, vx + 0.095, sum(sy) / 2 + 0.095)
    # vss rail on a p-tap strip, to the spine
    device(cell, "ptap1", {"w": minus[2] - plus[0], "l": 0.6}, plus[0], rail[1])
    box(cell, "m1", *rail)
    stack(cell, SPINE + 1.0, (rail[1] + rail[3]) / 2, 1, 4, 1.6, 0.6)


# three inverters from the centre tap; the supply's metal2 point
def inverters(cell):
    x0 = 6.0
    for n in range(3):
        code, code_b = CODE_X[n], CODEB_X[n]
        x = x0 + 3.0 * n
        ns, ng_, _ = mos(cell, "nmos", INV_W, INV_L, 1, x, IY)
        ps, pg, _ = mos(cell, "pmos", INV_W, INV_L, 1, x, IY + 2.2)
        box(cell, "poly", ng_[0], IY + INV_W + 0.18, ng_[0] + INV_L, IY + 2.2 - 0.18)
        cont(cell, ng_[0] + INV_L / 2 - 0.08, IY + 0.92, ng_[0] + INV_L / 2 + 0.08, IY + 1.08)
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


def draw_core(cell):
    ports = pair_row(cell)
    ports["vtune"] = varactor_row(cell)
    fixed_row(cell)
    for n, bit in enumerate(BANK_ORDER):
        unit(cell, BY + n * UNIT_H, bit)
    supply = inverters(cell)
    ports["ct"] = centre_tap(cell, supply)
    for x in CODE_X + CODEB_X:
        box(cell, "m2", x - 0.15, IY - 3.2, x + 0.15, BY + 7 * UNIT_H)
    box(cell, "m4", SPINE, TY, SPINE + 2.0, FY + 1.0)
    for bus in (BP, BM):
        box(cell, "tm2", bus - BUS / 2, CYT - COUPLE_C - 0.5, bus + BUS / 2, PY - 1.2)
    return ports


# coupling capacitor, series and bias resistors of one well, on its tank bus
def network(x, name):
    cap_y = CYT - COUPLE_C
    plate, tm1 = cmim(top, COUPLE_C, x - COUPLE_C / 2, cap_y)
    bus_vias(top, x, tm1)
    sx = x - 1.5 - SERIES_W / 2
    drive_y = cap_y - 0.3
    st = drive_y - 0.25 - 0.43 - 0.3
    s_low, s_high = rppd(top, SERIES_W, SERIES_L, sx, st - SERIES_L)
    box(top, "m1", s_high[0], s_high[1], s_high[2], drive_y + 0.25)
    bt = st - SERIES_L - 0.56
    b_low, b_high = rppd_folded(top, BIAS_W, BIAS_L, BIAS_FOLDS, x + 1.5 - BIAS_W / 2, bt - round(BIAS_L / BIAS_FOLDS, 2))
    box(top, "m1", s_low[0], s_low[1], b_high[2], s_low[3])             # tap
    box(top, "m1", b_low[0], CYB, b_low[2], b_low[3])
    label(top, f"tap_{name}", "m1", (s_low[0] + b_high[2]) / 2, (s_low[1] + s_low[3]) / 2)
    return (x - 1.5, drive_y)


# the series resistor's head up to its coupling capacitor's bottom plate
def drive_via(point, upto=5):
    stack(top, point[0], point[1], 1, upto, SERIES_W - 0.04, 0.5)


ports = draw_core(core)
top.insert(db.DCellInstArray(core.cell_index(), db.DTrans()))
top.insert(db.DCellInstArray(core.cell_index(), db.DTrans(db.DTrans.M90)))

NETWORKS = {"qp": -BM, "qn": -BP, "ip": BP, "in": BM}    # each on the node that drives it
drives = {name: network(x, name) for name, x in NETWORKS.items()}
for name in NETWORKS:
    drive_via(drives[name])
box(top, "m1", -BM - 3.0, CYB, BM + 1.5 + (BIAS_FOLDS - 1) * 1.5 + BIAS_W, CYB + 0.5)
label(top, "vbias", "m1", 0.0, CYB + 0.25)

# cores joined: vss below, code lines across the axis
box(top, "m4", -SPINE - 2.0, TY - 3.0, SPINE + 2.0, TY - 1.0)
box(top, "m4", -SPINE - 2.0, TY - 3.0, -SPINE, TY)
box(top, "m4", SPINE, TY - 3.0, SPINE + 2.0, TY)
for n, x in enumerate(CODE_X):
    y = IY - 3.0 + 0.6 * n
    box(top, "m3", -x - 0.15, y, x + 0.15, y + 0.3)
    for s in (-x, x):
        array(top, "v2", 0.19, 0.29, s - 0.095, y + 0.055, s + 0.095, y + 0.245)

for sign, plus, minus, side in ((1, "qp", "qn", "q"), (-1, "ip", "in", "i")):
    label(top, plus, "tm2", sign * BP, BY + 3.0)
    label(top, minus, "tm2", sign * BM, BY + 3.0)
    label(top, f"well_{plus}", "m2", sign * ports["well_p"][0], ports["well_p"][1])
    label(top, f"well_{minus}", "m2", sign * ports["well_m"][0], ports["well_m"][1])
    label(top, f"ct{side}", "tm1", sign * ports["ct"][0], ports["ct"][1])
label(top, "vcore", "m3", *ports["vcore"])
label(top, "vtune", "m1", *ports["vtune"])
label(top, "vss", "m4", SPINE + 1.0, TY - 2.0)
for n, x in enumerate(CODE_X):
    label(top, f"code{2 - n}", "m2", x, BY - 1.0)

write(OUT)

import os
import klayout.db as db

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "nwell": (31, 0),
    "m1": (8, 0), "m2": (10, 0), "m3": (30, 0), "m4": (50, 0), "m5": (67, 0), "tm1": (126, 0), "tm2": (134, 0),
    "v1": (19, 0), "v2": (29, 0), "v3": (49, 0), "v4": (66, 0), "tv1": (125, 0), "tv2": (133, 0),
}
METAL = [None, "m1", "m2", "m3", "m4", "m5", "tm1", "tm2"]
# via above metal k: layer, size, space, enclosure below, enclosure above
VIA = [None, ("v1", 0.19, 0.29, 0.05, 0.05), ("v2", 0.19, 0.29, 0.05, 0.05), ("v3", 0.19, 0.29, 0.05, 0.05),
       ("v4", 0.19, 0.29, 0.05, 0.05), ("tv1", 0.42, 0.42, 0.1, 0.42), ("tv2", 0.9, 1.06, 0.5, 0.5)]
PAD = [None, 0.3, 0.4, 0.4, 0.4, 0.62, 1.9, 2.0]   # smallest pad on each metal

ly = db.Layout()
ly.dbu = 0.001
ly.technology_name = "sg13g2"


def snap(v):
    return round(v / 0.005) * 0.005


def box(cell, layer, x1, y1, x2, y2):
    cell.shapes(ly.layer(*LAYERS[layer])).insert(
        db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2))))


def label(cell, text, layer, x, y):
    number = LAYERS[layer][0]
    cell.shapes(ly.layer(number, 25)).insert(db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))


# cuts of one size filling a box, centred
def array(cell, layer, size, space, x1, y1, x2, y2):
    pitch = size + space
    nx, ny = int((x2 - x1 + space) / pitch + 1e-6), int((y2 - y1 + space) / pitch + 1e-6)
    assert nx > 0 and ny > 0, (layer, x1, y1, x2, y2)
    x0 = (x1 + x2) / 2 - (nx * pitch - space) / 2
    y0 = (y1 + y2) / 2 - (ny * pitch - space) / 2
    for i in range(nx):
        for j in range(ny):
            box(cell, layer, x0 + i * pitch, y0 + j * pitch, x0 + i * pitch + size, y0 + j * pitch + size)


# vias from metal k to k+1 inside a box both metals cover
def vias(cell, k, x1, y1, x2, y2):
    layer, size, space, below, above = VIA[k]
    e = max(below, above)
    array(cell, layer, size, space, x1 + e, y1 + e, x2 - e, y2 - e)


# pads on metals lo..hi centred on x, y, with the vias between
def stack(cell, x, y, lo, hi, w=0.4, h=0.4):
    pads = {}
    for k in range(lo, hi + 1):
        pw, ph = max(w, PAD[k]), max(h, PAD[k])
        if k == 6 and hi == 6:
            pw, ph = max(w, 1.64), max(h, 1.64)
        pads[k] = (x - pw / 2, y - ph / 2, x + pw / 2, y + ph / 2)
        box(cell, METAL[k], *pads[k])
    for k in range(lo, hi):
        layer, size, space, below, above = VIA[k]
        a, b = pads[k], pads[k + 1]
        array(cell, layer, size, space, max(a[0] + below, b[0] + above), max(a[1] + below, b[1] + above),
              min(a[2] - below, b[2] - above), min(a[3] - below, b[3] - above))


def cont(cell, x1, y1, x2, y2):
    array(cell, "cont", 0.16, 0.18, x1, y1, x2, y2)


def device(cell, name, params, x, y, rot=0, mirror=False):
    pcell = ly.create_cell(name, "SG13_dev", {k: (f"{v:g}u" if isinstance(v, float) else v) for k, v in params.items()})
    assert pcell is not None, name
    cell.insert(db.DCellInstArray(pcell.cell_index(), db.DCplxTrans(1, rot, mirror, snap(x), snap(y))))
    return pcell


# origin at the active's lower left; strips' and gates' left edges, finger width
def mos(cell, kind, w, l, ng, x, y):
    device(cell, kind, {"w": w, "l": l, "ng": ng}, x, y)
    pitch = l + 0.38
    strips = [x + 0.07 + j * pitch for j in range(ng + 1)]      # left edges, 0.16 wide
    gates = [x + 0.34 + k * pitch for k in range(ng)]           # left edges, l wide
    return strips, gates, w / ng


# fingers joined below the active, contacted along a strap; its metal1
def gate_strap(cell, gates, l, y, drop=0.75):
    for g in gates:
        box(cell, "poly", g, y - drop, g + l, y - 0.18)
    x1, x2 = gates[0], gates[-1] + l
    box(cell, "poly", x1, y - drop - 0.4, x2, y - drop)
    cont(cell, x1 + 0.07, y - drop - 0.28, x2 - 0.07, y - drop - 0.12)
    m1 = (x1, y - drop - 0.38, x2, y - drop - 0.02)
    box(cell, "m1", *m1)
    return m1


# body from x, y; heads (lower, upper)
def rppd(cell, w, l, x, y):
    device(cell, "rppd", {"w": w, "l": l}, x, y)
    return (x + 0.02, y - 0.43, x + w - 0.02, y - 0.13), (x + 0.02, y + l + 0.13, x + w - 0.02, y + l + 0.43)


# n series segments, the first on the right; heads (first's lower, last's upper)
def rppd_folded(cell, w, l, n, x, y, spacing=1.5):
    ls = round(l / n, 2)
    span = (n - 1) * spacing + w                # the PCell spaces segments by pitch
    device(cell, "rppd", {"w": w, "l": ls, "NumberOfSegments": n, "SegmentConnection": "Serial",
                          "SegmentSpacing": spacing}, x + span, y, rot=180, mirror=True)
    return ((x + span - w + 0.02, y - 0.43, x + span - 0.02, y - 0.13),
            (x + 0.02, y + ls + 0.13, x + w - 0.02, y + ls + 0.43))


# an even number of series segments; heads, both below (left, right)
def rppd_even(cell, w, l, n, x, y, spacing=1.5):
    ls = round(l / n, 2)
    span = (n - 1) * spacing + w
    device(cell, "rppd", {"w": w, "l": ls, "NumberOfSegments": n, "SegmentConnection": "Serial",
                          "SegmentSpacing": spacing}, x, y)
    return ((x + 0.02, y - 0.43, x + w - 0.02, y - 0.13), (x + span - w + 0.02, y - 0.43, x + span - 0.02, y - 0.13))


# an odd number of series segments lying across from x, y, the first at the
# bottom; heads (first's, at the right end; last's, at the left end); kind is
# the kit's rppd or rhigh, whose PCells draw alike
def rppd_across(cell, w, l, n, x, y, spacing=1.5, kind="rppd"):
    ls = round(l / n, 2)
    span = (n - 1) * spacing + w
    device(cell, kind, {"w": w, "l": ls, "NumberOfSegments": n, "SegmentConnection": "Serial",
                        "SegmentSpacing": spacing}, x + ls, y, rot=90)
    return ((x + ls + 0.13, y + 0.02, x + ls + 0.43, y + w - 0.02),
            (x - 0.43, y + span - w + 0.02, x - 0.13, y + span - 0.02))


# mim from x, y; metal5 bottom plate and top plate
def cmim(cell, c, x, y):
    pcell = device(cell, "cmim", {"w": c, "l": c}, x, y)
    tm1 = pcell.dbbox_per_layer(ly.layer(*LAYERS["tm1"])).moved(snap(x), snap(y))
    return (x - 0.6, y - 0.6, x + c + 0.6, y + c + 0.6), (tm1.left, tm1.bottom, tm1.right, tm1.top)


def write(path):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    ly.write(path)


# one box on metals lo..hi with full via arrays between each pair
def plates(cell, lo, hi, x1, y1, x2, y2):
    for k in range(lo, hi + 1):
        box(cell, METAL[k], x1, y1, x2, y2)
    for k in range(lo, hi):
        vias(cell, k, x1, y1, x2, y2)


# fingers joined beyond the active's edge (side -1 below, +1 above) on a strap of one or two contact rows; its metal1
def strap(cell, gates, l, edge, side, drop=0.75, rows=2):
    height = 0.4 if rows == 1 else 0.78
    near, far = edge + side * drop, edge + side * (drop + height)
    for g in gates:
        box(cell, "poly", g, edge + side * 0.18, g + l, near)
    x1, x2 = gates[0], gates[-1] + l
    box(cell, "poly", x1, near, x2, far)
    lo, hi = min(near, far), max(near, far)
    cont(cell, x1 + 0.07, lo + 0.12, x2 - 0.07, hi - 0.12)
    m1 = (x1, lo + 0.02, x2, hi - 0.02)
    box(cell, "m1", *m1)
    return m1


# mim of w x l from x, y; metal5 bottom plate and top plate
def cmim_rect(cell, w, l, x, y):
    pcell = device(cell, "cmim", {"w": w, "l": l}, x, y)
    tm1 = pcell.dbbox_per_layer(ly.layer(*LAYERS["tm1"])).moved(snap(x), snap(y))
    return (x - 0.6, y - 0.6, x + w + 0.6, y + l + 0.6), (tm1.left, tm1.bottom, tm1.right, tm1.top)


# a tap ring (ntap1 or ptap1) of strips w wide inside the box, Metal1 over each strip
def ring(cell, kind, x1, y1, x2, y2, w):
    for a in ((x1, y1, x2, y1 + w), (x1, y2 - w, x2, y2), (x1, y1 + w, x1 + w, y2 - w), (x2 - w, y1 + w, x2, y2 - w)):
        device(cell, kind, {"w": round(a[2] - a[0], 3), "l": round(a[3] - a[1], 3)}, a[0], a[1])
        box(cell, "m1", *a)

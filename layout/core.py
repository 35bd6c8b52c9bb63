import math
import os
import sys

import gdstk

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
WORK = os.path.join(ROOT, "build", "layout_work")
GDS = os.path.join(ROOT, "build", "gds", "snesense_core.gds")
PNG = os.path.join(ROOT, "doc", "layout_core.png")

ACTIV, POLY, CONT, NWELL, PSD = (1, 0), (5, 0), (6, 0), (31, 0), (14, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0)}
TEXT = 25

GRID = 0.005
TRACK = 0.3
LEVEL = 0.65
TAP_GAP, TAP_H = 0.8, 0.5

lib = gdstk.Library("snesense_core", unit=1e-6, precision=1e-9)
top = gdstk.Cell("snesense_core")
lib.add(top)
kit = {}


def snap(v):
    return round(v / GRID) * GRID


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
                             (snap(max(x0, x1)), snap(max(y0, y1))),
                             layer=layer[0], datatype=layer[1]))


def label(net, level, x, y):
    top.add(gdstk.Label(net, (snap(x), snap(y)), layer=METAL[level][0], texttype=TEXT))


def via(cell, level, x, y, pad_lo=0.3, pad_hi=0.3):
    size = 0.42 if level == 5 else 0.19
    rect(cell, VIA[level], x - size / 2, y - size / 2, x + size / 2, y + size / 2)
    for lvl, pad in ((level, pad_lo), (level + 1, pad_hi)):
        if pad:
            rect(cell, METAL[lvl], x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)


def stack(cell, x, y, lo, hi):
    """Vias from metal lo to metal hi with pads of legal area between."""
    pads = {1: 0.29, 2: 0.4, 3: 0.4, 4: 0.4, 5: 0.4, 6: 1.64}
    if hi == 6:
        pads[5] = 0.62
    for level in range(lo, hi):
        via(cell, level, x, y, pads[level], pads[level + 1])


# kit devices

def kit_device(name, **params):
    """One kit PCell, drawn by the klayout module and read into gdstk."""
    key = name + "_" + "_".join(f"{k}{v}" for k, v in sorted(params.items()))
    key = key.replace(".", "p")
    if key in kit:
        return kit[key]
    tech = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
    sys.path[:0] = [tech, os.path.join(tech, "pycell4klayout-api", "source", "python")]
    import klayout.db as db
    import sg13g2_pycell_lib  # noqa: F401
    layout = db.Layout()
    layout.dbu = 0.001
    device = layout.create_cell(name, "SG13_dev", params)
    holder = layout.create_cell(key)
    holder.insert(db.CellInstArray(device.cell_index(), db.Trans()))
    holder.flatten(True)
    options = db.SaveLayoutOptions()
    options.add_cell(holder.cell_index())
    path = os.path.join(WORK, key + ".gds")
    layout.write(path, options)
    cell = [c for c in gdstk.read_gds(path).cells if c.name == key][0]
    lib.add(cell)
    kit[key] = cell
    return cell


def mos(kind, wf, l, ng):
    return kit_device(kind, w=f"{snap(wf * ng):g}u", l=f"{l:g}u", ng=ng)


def pitch(l):
    return l + 0.38


def width(l, ng):
    return ng * pitch(l) + 0.3


class Track:
    """A horizontal Metal2 line of one net, as long as its vias need."""

    def __init__(self, net, y, cell=None):
        self.net, self.y, self.xs, self.cell = net, y, [], cell or top

    def draw(self):
        if self.xs:
            rect(self.cell, METAL[2], min(self.xs) - 0.25, self.y - TRACK / 2,
                 max(self.xs) + 0.25, self.y + TRACK / 2)


tracks = []


def track(net, y, cell=None):
    t = Track(net, y, cell)
    tracks.append(t)
    return t


def draw_tap(cell, kind, x0, x1, y0, y1):
    rect(cell, ACTIV, x0, y0, x1, y1)
    rect(cell, METAL[1], x0, y0, x1, y1)
    n = int((x1 - x0 - 0.3) / 0.36) + 1
    start = (x0 + x1) / 2 - (n - 1) * 0.18
    yc = (y0 + y1) / 2
    for i in range(n):
        xc = start + i * 0.36
        rect(cell, CONT, xc - 0.08, yc - 0.08, xc + 0.08, yc + 0.08)
    if kind == "ptap":
        rect(cell, PSD, x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1)


def draw_row(cell, units, base, s, strip_tracks, gate_tracks, rail=None):
    """Place units along one row and wire strips and gates.

    base is the edge of the active area on the strip side, s = +1 when the active area lies
    above it. strip_tracks maps a net to its Track; a track inside the active area takes a via
    on each strip of its net, one outside it (beyond base) is reached by the strip's Metal1.
    gate_tracks is a list of Tracks, level 0 first, beyond the gate side. rail is the net of the
    tap along base; its strips run to the tap in Metal1.
    """
    wf_max = max(u["wf"] for u in units)
    gate_y = [base + s * (wf_max + 0.37 + LEVEL * k) for k in range(len(gate_tracks))]
    tap_edge = base - s * TAP_GAP
    for u in units:
        x, wf, l, ng = u["x"], u["wf"], u["l"], u["ng"]
        p = pitch(l)
        y0 = base if s > 0 else base - wf
        cell.add(gdstk.Reference(mos(u["kind"], wf, l, ng), (snap(x), snap(y0))))
        edge = base + s * wf

        # strips
        for j, net in enumerate(u["nets"]):
            xs = x + j * p + 0.15
            if net == rail:
                rect(cell, METAL[1], xs - 0.08, base, xs + 0.08, tap_edge)
                continue
            t = strip_tracks[net]
            inside = (t.y - base) * s > 0
            if not inside:
                rect(cell, METAL[1], xs - 0.08, base, xs + 0.08, t.y)
            rect(cell, METAL[1], xs - 0.145, t.y - 0.145, xs + 0.145, t.y + 0.145)
            via(cell, 1, xs, t.y, 0, 0)
            t.xs.append(xs)

        # gate strap
        centers = [x + 0.34 + i * p + l / 2 for i in range(ng)]
        px0 = min(centers[0] - 0.15, x + 0.34)
        px1 = max(centers[-1] + 0.15, x + 0.34 + (ng - 1) * p + l)
        rect(cell, POLY, px0, edge + s * 0.18, px1, edge + s * 0.56)
        for i in range(ng):
            px = x + 0.34 + i * p
            rect(cell, POLY, px, edge, px + l, edge + s * 0.18)
        bar_y = edge + s * 0.37
        for c in centers:
            rect(cell, CONT, c - 0.08, bar_y - 0.08, c + 0.08, bar_y + 0.08)
        bx0, bx1 = centers[0] - 0.13, centers[-1] + 0.13
        if bx1 - bx0 < 0.36:
            mid = (bx0 + bx1) / 2
            bx0, bx1 = mid - 0.18, mid + 0.18
        gate = u.get("gate")
        if gate is None:
            j = u.get("jumper", 0)
            xs = x + j * p + 0.15
            bx0, bx1 = min(bx0, xs - 0.08), max(bx1, xs + 0.08)
            rect(cell, METAL[1], xs - 0.08, edge, xs + 0.08, bar_y)
        rect(cell, METAL[1], bx0, bar_y - 0.15, bx1, bar_y + 0.15)
        if gate is None:
            continue
        level = [t.net for t in gate_tracks].index(gate)
        gx = (bx0 + bx1) / 2 + u.get("stub_dx", 0.0)
        gy = gate_y[level]
        if abs(gy - bar_y) > 1e-6:
            rect(cell, METAL[1], gx - 0.15, bar_y, gx + 0.15, gy)
            rect(cell, METAL[1], gx - 0.15, gy - 0.15, gx + 0.15, gy + 0.15)
        via(cell, 1, gx, gy, 0, 0)
        gate_tracks[level].xs.append(gx)
    return gate_y, tap_edge


def riser(net, x, ys, taps=()):
    """A vertical Metal3 line of one net: vias onto its Tracks and stacks onto tap Metal1."""
    points = []
    for t in ys:
        via(top, 2, x, t.y, 0, 0)
        t.xs.append(x)
        points.append(t.y)
    for y in taps:
        stack(top, x, y, 1, 3)
        points.append(y)
    rect(top, METAL[3], x - 0.15, min(points) - 0.2, x + 0.15, max(points) + 0.2)


def mirrored(units, flip_n_p=True):
    """The right half of a row: the left half reflected about x = 0, with n and p swapped."""
    swap = {"foldn": "foldp", "foldp": "foldn", "OUTN": "OUTP", "OUTP": "OUTN", "srcn": "srcp",
            "srcp": "srcn", "gcn": "gcp", "gcp": "gcn", "crn_a": "crp_a", "crn_b": "crp_b",
            "SENN": "SENP", "SENP": "SENN"}
    right = []
    for u in units:
        v = dict(u)
        v["x"] = -u["x"] - width(u["l"], u["ng"])
        v["nets"] = [swap.get(n, n) for n in reversed(u["nets"])]
        if u.get("gate") is not None:
            v["gate"] = swap.get(u["gate"], u["gate"])
        if "jumper" in u:
            v["jumper"] = u["ng"] - u["jumper"]
        right.append(v)
    return units + right


# rows (y of each base, top to bottom)

Y_VBP = 0.0
Y_VBPC = Y_VBP - 2 * TAP_GAP - TAP_H
Y_CASC = Y_VBPC - 5.86 - 1.0 - 6.17
Y_VBN = Y_CASC - 2 * TAP_GAP - TAP_H
Y_CMFB = Y_VBN - 4 - 0.37 - 1.0 - 4 - 0.37
Y_PAIR = Y_CMFB - 3.6
Y_SW = Y_VBP + 10 + 0.56 + 2.6 + 2.67

X_SRC, X_FOLD, X_TAIL, X_OUT, X_CMFB, X_VDD, X_VSS, X_GC = 6.0, 8.0, 9.0, 12.0, 14.0, 20.0, 22.0, 34.2


def draw_pmos_sources():
    """VBP row: the tail, the branch sources (common centroid) and the regulator loads."""
    p = pitch(1.5)
    names = ["dummy"] + ["tail"] * 4 + ["srcn", "srcp", "tail", "tail", "srcp", "srcn"] + ["tail"] * 4 + ["dummy"]
    x0 = -(len(names) * 2 * p + 0.3) / 2
    units = []
    for k, net in enumerate(names):
        u = dict(kind="pmos", wf=10, l=1.5, ng=2, x=x0 + k * 2 * p, gate="VBP")
        if net == "dummy":
            u["nets"] = ["VDD"] * 3
            u["gate"] = None
            u["jumper"] = 0 if k == 0 else 2
        else:
            u["nets"] = ["VDD", net, "VDD"]
        units.append(u)
    xl = x0 - 0.8 - width(1.5, 1)
    units += mirrored([dict(kind="pmos", wf=5, l=1.5, ng=1, x=xl, nets=["gcn", "VDD"], gate="VBP")])
    t = {n: track(n, Y_VBP + y) for n, y in (("tail", 8.5), ("srcn", 6.5), ("srcp", 5.5))}
    t["gcn"] = track("gcn", Y_VBP + 2.5)
    t["gcp"] = track("gcp", Y_VBP + 2.5)
    gates = [track("VBP", 0)]
    gate_y, tap = draw_row(top, units, Y_VBP, +1, t, gates, rail="VDD")
    gates[0].y = gate_y[0]
    draw_tap(top, "ntap", -33.6, 33.6, tap - TAP_H, tap)
    rect(top, NWELL, -34.0, tap - TAP_H - 0.3, 34.0, Y_VBP + 10 + 0.56 + 0.3)
    label("VBP", 2, -29.0, gate_y[0])
    return t, gates[0], tap - TAP_H / 2


def _fix_gates(units, base, s, gates):
    wf_max = max(u["wf"] for u in units)
    for k, g in enumerate(gates):
        g.y = base + s * (wf_max + 0.37 + LEVEL * k)


def draw_pmos_cascodes():
    """VBPC row: XMQN and XMQP mirrored about the axis, dummies outside."""
    half = [dict(kind="pmos", wf=5, l=0.5, ng=1, x=-4.42 - 0.8 - width(0.5, 1), nets=["VDD", "VDD"],
                 gate=None, jumper=0),
            dict(kind="pmos", wf=5, l=0.5, ng=4, x=-4.42, nets=["srcn", "OUTN"] * 2 + ["srcn"], gate="VBPC")]
    units = mirrored(half)
    t = {}
    for a, b, y in (("srcn", "srcp", 1.2), ("OUTN", "OUTP", 3.6)):
        t[a] = track(a, Y_VBPC - y)
        t[b] = track(b, Y_VBPC - y)
    gates = [track("VBPC", 0)]
    _fix_gates(units, Y_VBPC, -1, gates)
    draw_row(top, units, Y_VBPC, -1, t, gates, rail="VDD")
    rect(top, NWELL, -6.8, Y_VBPC - 5 - 0.56 - 0.3, 6.8, Y_VBPC + 0.5)
    label("VBPC", 2, -3.0, gates[0].y)
    return t


def draw_nmos_cascodes():
    """Regulated cascodes and their regulators, mirrored about the axis."""
    half = [dict(kind="nmos", wf=5, l=1, ng=1, x=-8.9 - 0.8 - width(1, 1), nets=["VSS", "VSS"], gate=None,
                 jumper=0),
            dict(kind="nmos", wf=4, l=1, ng=1, x=-8.9, nets=["VSS", "gcn"], gate="foldn"),
            dict(kind="nmos", wf=5, l=1, ng=4, x=-6.42, nets=["foldn", "OUTN"] * 2 + ["foldn"], gate="gcn")]
    units = mirrored(half)
    t = {}
    for a, b, y in (("gcn", "gcp", 1.0), ("foldn", "foldp", 2.2), ("OUTN", "OUTP", 3.4)):
        t[a] = track(a, Y_CASC + y)
        t[b] = track(b, Y_CASC + y)
    near = [track("gcn", 0), track("gcp", 0)]
    far = [track("foldn", 0), track("foldp", 0)]
    _fix_gates(units, Y_CASC, +1, [near[0], far[0]])
    _fix_gates(units, Y_CASC, +1, [near[1], far[1]])
    left = [u for u in units if u["x"] < 0]
    right = [u for u in units if u["x"] > 0]
    _, tap = draw_row(top, left, Y_CASC, +1, t, [near[0], far[0]], rail="VSS")
    draw_row(top, right, Y_CASC, +1, t, [near[1], far[1]], rail="VSS")
    draw_tap(top, "ptap", -26.6, 26.6, tap - TAP_H, tap)
    return t, near, far, tap - TAP_H / 2


def draw_sinks(base, s, gate, first_p):
    """One row of folding sinks: foldn and foldp units interdigitated, dummies at both ends."""
    step = width(2, 1) + 0.6
    x0 = -(16 * step - 0.6) / 2
    units = []
    for k in range(16):
        u = dict(kind="nmos", wf=4, l=2, ng=1, x=x0 + k * step, gate=gate)
        if k in (0, 15):
            u.update(nets=["VSS", "VSS"], gate=None, jumper=0 if k == 0 else 1)
        else:
            side = "foldp" if ((k - 1) % 2 == 0) == first_p else "foldn"
            u["nets"] = ["VSS", side] if k < 8 else [side, "VSS"]
        units.append(u)
    t = {"foldn": track("foldn", base + s * 1.3), "foldp": track("foldp", base + s * 2.7)}
    gates = [track(gate, 0)]
    _fix_gates(units, base, s, gates)
    _, tap = draw_row(top, units, base, s, t, gates, rail="VSS")
    return t, gates[0], tap - s * TAP_H / 2


def draw_input_pair():
    """Cross-coupled common-centroid pair in its own well on the tail.

    The half cell holds the upper row and the INP line; its copy turned by 180 degrees about the
    centre of the channel is the lower row and the INN line, so INP and INN are drawn alike.
    """
    half = gdstk.Cell("snesense_pair_half")
    lib.add(half)
    p = pitch(0.3)
    pattern = ["A", "B", "B", "A", "A", "B", "B", "A"]
    x0 = -(10 * 2 * p + 0.3) / 2
    base = 0.0
    units = []
    for k in range(10):
        u = dict(kind="pmos", wf=10, l=0.3, ng=2, x=x0 + k * 2 * p)
        if k in (0, 9):
            u.update(nets=["tail"] * 3, gate=None, jumper=0 if k == 0 else 2)
        else:
            a = pattern[k - 1] == "A"
            u.update(nets=["tail", "foldn" if a else "foldp", "tail"], gate="INP" if a else "INN",
                     stub_dx=-0.4)
        units.append(u)
    t = {"foldn": track("foldn", base - 3.0, half), "foldp": track("foldp", base - 5.0, half)}
    t["foldn"].xs.append(-X_FOLD)
    t["foldp"].xs.append(X_FOLD)
    inp = track("INP", 0, half)
    inn = Track("INN", 0, half)
    _fix_gates(units, base, -1, [inp, inn])
    gate_y, tap = draw_row(half, units, base, -1, t, [inp, inn], rail="tail")
    draw_tap(half, "ntap", -X_TAIL - 0.5, X_TAIL + 0.5, tap, tap + TAP_H)
    centre = (gate_y[0] + gate_y[1]) / 2
    rect(half, NWELL, -X_TAIL - 0.8, centre, X_TAIL + 0.8, tap + TAP_H + 0.3)
    for tr in (t["foldn"], t["foldp"], inp):
        tr.draw()
        tracks.remove(tr)

    dy = Y_PAIR - (tap + TAP_H / 2)
    top.add(gdstk.Reference(half, (0, snap(dy))))
    top.add(gdstk.Reference(half, (0, snap(2 * centre + dy)), rotation=math.pi))
    rows = {"foldn_upper": Track("foldn", t["foldn"].y + dy), "foldn_lower": Track("foldn", 2 * centre + dy - t["foldp"].y),
            "foldp_upper": Track("foldp", t["foldp"].y + dy), "foldp_lower": Track("foldp", 2 * centre + dy - t["foldn"].y)}
    label("INP", 2, x0 + 0.6, gate_y[0] + dy)
    label("INN", 2, -x0 - 0.6, 2 * centre + dy - gate_y[0])
    taps = (Y_PAIR, 2 * (centre + dy) - Y_PAIR)
    return rows, taps


def draw_switches():
    """CMFB transmission gates: PMOS above, NMOS below, joined strip by strip over the channel."""
    nbase = Y_SW
    pbase = nbase + 4.2
    names = ["VBREF", "VCMREF", "CMFB", "crn_b", "crn_a", "SENN"]
    t = {}
    for i, n in enumerate(names):
        t[n] = track(n, nbase + 0.6 * (i + 1))
        if n.startswith("crn") or n == "SENN":
            m = n.replace("crn", "crp").replace("SENN", "SENP")
            t[m] = track(m, nbase + 0.6 * (i + 1))
    columns = [(["crn_b", "CMFB"], "PH2"), (["VBREF", "crn_b"], "PH1"), (["crn_a", "VCMREF"], "PH1"),
               (["SENN", "crn_a"], "PH2")]
    nhalf, phalf = [], []
    for c, (nets, phase) in enumerate(columns):
        x = -(0.6 + 1.6 * c) - width(0.13, 1)
        nhalf.append(dict(kind="nmos", wf=0.5, l=0.13, ng=1, x=x, nets=nets, gate=phase))
        phalf.append(dict(kind="pmos", wf=1.0, l=0.13, ng=1, x=x, nets=nets, gate=phase + "B"))
    nunits, punits = mirrored(nhalf), mirrored(phalf)
    ngates = [track("PH2", 0), track("PH1", 0)]
    pgates = [track("PH2B", 0), track("PH1B", 0)]
    _fix_gates(nunits, nbase, -1, ngates)
    _fix_gates(punits, pbase, +1, pgates)
    draw_row(top, nunits, nbase, -1, t, ngates)
    draw_row(top, punits, pbase, +1, t, pgates)
    ptap = ngates[1].y - 0.15 - 0.5
    draw_tap(top, "ptap", -X_VSS - 0.6, X_VSS + 0.6, ptap - TAP_H, ptap)
    ntap = pgates[1].y + 0.15 + 0.5
    draw_tap(top, "ntap", -X_VSS - 0.6, X_VSS + 0.6, ntap, ntap + TAP_H)
    rect(top, NWELL, -X_VSS - 0.9, pbase - 0.6, X_VSS + 0.9, ntap + TAP_H + 0.3)
    for n, x in (("PH2", -6.6), ("PH1", -6.6), ("PH2B", -6.6), ("PH1B", -6.6)):
        g = (ngates + pgates)[["PH2", "PH1", "PH2B", "PH1B"].index(n)]
        g.xs.append(x)
        label(n, 2, x, g.y)
    for n in ("VBREF", "VCMREF"):
        t[n].xs += [-6.6, 6.6]
        label(n, 2, -6.6, t[n].y)
    return t, ptap - TAP_H / 2, ntap + TAP_H / 2


def draw_cmfb_caps(sw, y_floor):
    """Sense and refresh cap_cmim, mirrored; top plates on TopMetal1."""
    ym = y_floor + 3.0
    for side in (-1, 1):
        n = "n" if side < 0 else "p"
        cc = kit_device("cmim", w="5.72u", l="5.72u")
        cr = kit_device("cmim", w="11.5u", l="11.5u")
        xcc = 1.5 if side > 0 else -1.5 - 5.72
        xcr = 9.72 if side > 0 else -9.72 - 11.5
        top.add(gdstk.Reference(cc, (snap(xcc), snap(ym))))
        top.add(gdstk.Reference(cr, (snap(xcr), snap(ym))))

        # sense cap lower plate: SENP, SENN
        x = side * 4.36
        stack(top, x, ym - 0.3, 3, 5)
        riser("SEN" + n.upper(), x, [sw["SEN" + n.upper()]], ())
        rect(top, METAL[3], x - 0.15, sw["SEN" + n.upper()].y, x + 0.15, ym - 0.3)
        label("SEN" + n.upper(), 3, x, ym - 1.5)

        # refresh cap lower plate: crp_a, crn_a
        x = side * 15.47
        stack(top, x, ym - 0.3, 3, 5)
        riser(f"cr{n}_a", x, [sw[f"cr{n}_a"]], ())
        rect(top, METAL[3], x - 0.15, sw[f"cr{n}_a"].y, x + 0.15, ym - 0.3)

        # refresh cap upper plate: crp_b, crn_b
        x = side * 11.68
        yi = ym - 2.0
        rect(top, METAL[6], x - 0.82, yi - 0.82, x + 0.82, ym + 1.5)
        stack(top, x, yi, 3, 6)
        riser(f"cr{n}_b", x, [sw[f"cr{n}_b"]], ())
        rect(top, METAL[3], x - 0.15, sw[f"cr{n}_b"].y, x + 0.15, yi)

    # sense cap upper plates: CMFB
    yc = ym + 2.86
    rect(top, METAL[6], -2.2, yc - 0.82, 2.2, yc + 0.82)
    stack(top, 0, yc, 3, 6)
    riser("CMFB", 0, [sw["CMFB"]], ())
    rect(top, METAL[3], -0.15, sw["CMFB"].y, 0.15, yc)
    return ym + 11.5 + 0.6


def draw_core():
    os.makedirs(WORK, exist_ok=True)
    vbp, vbp_gate, ntap_vdd = draw_pmos_sources()
    vbpc = draw_pmos_cascodes()
    casc, near, far, ptap1 = draw_nmos_cascodes()
    vbn, vbn_gate, _ = draw_sinks(Y_VBN, -1, "VBN", first_p=False)
    cmfb, cmfb_gate, ptap2 = draw_sinks(Y_CMFB, +1, "CMFB", first_p=True)
    cmfb_tap = ptap2
    draw_tap(top, "ptap", -26.6, 26.6, cmfb_tap - TAP_H / 2, cmfb_tap + TAP_H / 2)
    pair, pair_taps = draw_input_pair()
    sw, sw_ptap, sw_ntap = draw_switches()
    y_top = draw_cmfb_caps(sw, sw_ntap + TAP_H / 2)
    label("VBN", 2, -20.0, vbn_gate.y)

    for side in (-1, 1):
        n = "n" if side < 0 else "p"
        N = n.upper()
        riser("src" + n, side * X_SRC, [vbp["src" + n], vbpc["src" + n]])
        fold = "fold" + n
        lower, upper = pair[fold + "_lower"], pair[fold + "_upper"]
        for tr in (lower, upper):
            tr.xs.append(side * X_FOLD)
        via(top, 2, side * X_FOLD, lower.y, 0, 0)
        via(top, 2, side * X_FOLD, upper.y, 0, 0)
        riser(fold, side * X_FOLD, [cmfb[fold], vbn[fold], casc[fold], far[0 if side < 0 else 1]])
        rect(top, METAL[3], side * X_FOLD - 0.15, min(lower.y, upper.y) - 0.2, side * X_FOLD + 0.15,
             cmfb[fold].y)
        riser("tail", side * X_TAIL, [vbp["tail"]], pair_taps)
        riser("OUT" + N, side * X_OUT, [vbpc["OUT" + N], casc["OUT" + N]])
        label("OUT" + N, 3, side * X_OUT, (vbpc["OUT" + N].y + casc["OUT" + N].y) / 2)
        riser("CMFB", side * X_CMFB, [sw["CMFB"], cmfb_gate])
        riser("VDD", side * X_VDD, [], (sw_ntap, ntap_vdd))
        riser("VSS", side * X_VSS, [], (sw_ptap, ptap1, cmfb_tap))
        riser("gc" + n, side * X_GC, [vbp["gc" + n], casc["gc" + n], near[0 if side < 0 else 1]])
    label("CMFB", 3, -X_CMFB, (sw["CMFB"].y + cmfb_gate.y) / 2)
    label("VDD", 3, -X_VDD, (sw_ntap + ntap_vdd) / 2)
    label("VSS", 3, -X_VSS, (sw_ptap + ptap1) / 2)

    for tr in tracks:
        tr.draw()

    os.makedirs(os.path.dirname(GDS), exist_ok=True)
    lib.write_gds(GDS)
    return top


def draw_png(cell):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    colours = {ACTIV: "#2e8b57", POLY: "#d62728", NWELL: "#dddddd", METAL[1]: "#1f77b4",
               METAL[2]: "#ff7f0e", METAL[3]: "#9467bd", METAL[5]: "#8c564b", METAL[6]: "#e377c2"}
    flat = cell.copy("flat").flatten()
    fig, ax = plt.subplots(figsize=(5, 7), dpi=110)
    for layer in colours:
        for poly in flat.polygons:
            if (poly.layer, poly.datatype) == layer:
                ax.fill(*poly.points.T, color=colours[layer], alpha=0.45, lw=0)
    for lab in cell.labels:
        ax.text(lab.origin[0], lab.origin[1], lab.text, fontsize=5)
    ax.set_aspect("equal")
    ax.set_xlabel("x (um)")
    ax.set_ylabel("y (um)")
    ax.set_title("snesense_core")
    fig.tight_layout()
    fig.savefig(PNG)


if __name__ == "__main__":
    core = draw_core()
    (x0, y0), (x1, y1) = core.bounding_box()
    print(f"wrote {os.path.relpath(GDS, ROOT)}: {x1 - x0:.2f} x {y1 - y0:.2f} um")
    if "--png" in sys.argv:
        draw_png(core)
        print(f"wrote {os.path.relpath(PNG, ROOT)}")

import math
import os
import sys

import gdstk

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
WORK = os.path.join(ROOT, "build", "layout_work")
GDS = os.path.join(ROOT, "build", "gds", "snesense_core.gds")
PNG = os.path.join(ROOT, "doc", "layout_core.png")
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")

ACTIV, POLY, CONT, NWELL, PSD = (1, 0), (5, 0), (6, 0), (31, 0), (14, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0)}
TEXT = 25

GRID = 0.005
TRACK = 0.3
LEVEL = 0.65
TAP_GAP, TAP_H = 0.8, 0.5

# row bases (the active edge on the tap side), top to bottom
Y_VBP = 0.0
Y_VBPC = Y_VBP - 2 * TAP_GAP - TAP_H
Y_CASC = Y_VBPC - (5 + 0.56 + 0.3) - 1.0 - (5 + 0.37 + LEVEL + 0.15)
Y_VBN = Y_CASC - 2 * TAP_GAP - TAP_H
Y_CMFB = Y_VBN - (4 + 0.37) - 1.0 - (4 + 0.37)
Y_PAIR = Y_CMFB - 3.6
Y_SW = Y_VBP + (10 + 0.56 + 0.3) + 2.6 + (0.5 + 0.37 + LEVEL + 0.15 + TAP_H)

# riser columns, mirrored about x = 0
X_SRC, X_FOLD, X_FOLD_FAR, X_TAIL, X_OUT, X_CMFB, X_VDD, X_VSS, X_GC = 6.0, 8.0, 8.6, 9.4, 12.0, 14.0, 20.0, 22.0, 0.5

SWAP = {"foldn": "foldp", "OUTN": "OUTP", "srcn": "srcp", "gcn": "gcp", "crn_a": "crp_a",
        "crn_b": "crp_b", "SENN": "SENP"}
SWAP.update({v: k for k, v in SWAP.items()})

lib = gdstk.Library("snesense_core", unit=1e-6, precision=1e-9)
top = gdstk.Cell("snesense_core")
lib.add(top)
kit = {}
tracks = []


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
    """Vias from metal lo up to metal hi, with pads of legal area between."""
    pads = {1: 0.29, 2: 0.4, 3: 0.4, 4: 0.4, 5: 0.62 if hi == 6 else 0.4, 6: 1.64}
    for level in range(lo, hi):
        via(cell, level, x, y, pads[level], pads[level + 1])


def kit_device(name, **params):
    """One kit PCell, drawn by the klayout module and read into gdstk."""
    key = (name + "_" + "_".join(f"{k}{v}" for k, v in sorted(params.items()))).replace(".", "p")
    if key in kit:
        return kit[key]
    tech = os.path.join(PDK_ROOT, "ihp-sg13g2", "libs.tech", "klayout", "python")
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

    def __init__(self, net, y=0.0, cell=None):
        self.net, self.y, self.xs, self.cell = net, y, [], cell or top

    def draw(self):
        if self.xs:
            rect(self.cell, METAL[2], min(self.xs) - 0.25, self.y - TRACK / 2,
                 max(self.xs) + 0.25, self.y + TRACK / 2)


def track(net, y=0.0, cell=None):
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
    """Place units along one row and wire their strips and gates.

    base is the edge of the active area on the strip side; s = +1 when the active area lies
    above it. strip_tracks maps a net to its Track: one over the active area takes a via on each
    strip of its net, one beyond base is reached by the strip's Metal1. gate_tracks are the
    levels beyond the gate side, level 0 at the gate straps. Strips of the rail net run to the tap
    along base. Returns the y of the tap's inner edge.
    """
    wf_max = max(u["wf"] for u in units)
    for k, t in enumerate(gate_tracks):
        t.y = base + s * (wf_max + 0.37 + LEVEL * k)
    tap_edge = base - s * TAP_GAP
    for u in units:
        x, wf, l, ng = u["x"], u["wf"], u["l"], u["ng"]
        p = pitch(l)
        cell.add(gdstk.Reference(mos(u["kind"], wf, l, ng), (snap(x), snap(base if s > 0 else base - wf))))
        edge = base + s * wf

        # strips
        for j, net in enumerate(u["nets"]):
            xs = x + j * p + 0.15
            if net == rail:
                rect(cell, METAL[1], xs - 0.08, base, xs + 0.08, tap_edge)
                continue
            t = strip_tracks[net]
            if (t.y - base) * s < 0:
                rect(cell, METAL[1], xs - 0.08, base, xs + 0.08, t.y)
            rect(cell, METAL[1], xs - 0.145, t.y - 0.145, xs + 0.145, t.y + 0.145)
            via(cell, 1, xs, t.y, 0, 0)
            t.xs.append(xs)

        # gate strap
        centres = [x + 0.34 + i * p + l / 2 for i in range(ng)]
        px0 = min(centres[0] - 0.15, x + 0.34)
        px1 = max(centres[-1] + 0.15, x + 0.34 + (ng - 1) * p + l)
        rect(cell, POLY, px0, edge + s * 0.18, px1, edge + s * 0.56)
        for i in range(ng):
            rect(cell, POLY, x + 0.34 + i * p, edge, x + 0.34 + i * p + l, edge + s * 0.18)
        bar_y = edge + s * 0.37
        for c in centres:
            rect(cell, CONT, c - 0.08, bar_y - 0.08, c + 0.08, bar_y + 0.08)
        bx0, bx1 = centres[0] - 0.13, centres[-1] + 0.13
        if bx1 - bx0 < 0.36:
            mid = (bx0 + bx1) / 2
            bx0, bx1 = mid - 0.18, mid + 0.18

        # dummy: gate to its outer strip
        gate = u.get("gate")
        if gate is None:
            xs = x + u["jumper"] * p + 0.15
            bx0, bx1 = min(bx0, xs - 0.08), max(bx1, xs + 0.08)
            rect(cell, METAL[1], xs - 0.08, edge, xs + 0.08, bar_y)
        rect(cell, METAL[1], bx0, bar_y - 0.15, bx1, bar_y + 0.15)
        if gate is None:
            continue

        # gate stub up to its level
        t = [g for g in gate_tracks if g.net == gate][0]
        gx = (bx0 + bx1) / 2 + u.get("stub_dx", 0.0)
        if abs(t.y - bar_y) > 1e-6:
            rect(cell, METAL[1], gx - 0.15, bar_y, gx + 0.15, t.y)
            rect(cell, METAL[1], gx - 0.15, t.y - 0.15, gx + 0.15, t.y + 0.15)
        via(cell, 1, gx, t.y, 0, 0)
        t.xs.append(gx)
    return tap_edge


def riser(x, lines, taps=(), reach=()):
    """A vertical Metal3 line: vias onto its Tracks, stacks onto tap Metal1, bare ends at reach."""
    ys = list(reach)
    for t in lines:
        via(top, 2, x, t.y, 0, 0)
        t.xs.append(x)
        ys.append(t.y)
    for y in taps:
        stack(top, x, y, 1, 3)
        ys.append(y)
    rect(top, METAL[3], x - 0.15, min(ys) - 0.2, x + 0.15, max(ys) + 0.2)


def mirrored(units):
    """A row's left half followed by its reflection about x = 0, with n and p nets swapped."""
    right = []
    for u in units:
        v = dict(u)
        v["x"] = -u["x"] - width(u["l"], u["ng"])
        v["nets"] = [SWAP.get(n, n) for n in reversed(u["nets"])]
        if u.get("gate") is not None:
            v["gate"] = SWAP.get(u["gate"], u["gate"])
        if "jumper" in u:
            v["jumper"] = u["ng"] - u["jumper"]
        right.append(v)
    return units + right


def draw_pmos_sources():
    """VBP row: tail and branch sources in common centroid, regulator loads at the axis."""
    p = pitch(1.5)
    loads = [dict(kind="pmos", wf=5, l=1.5, ng=1, x=-0.4 - width(1.5, 1), nets=["VDD", "gcn"], gate="VBP")]
    x = loads[0]["x"] - 0.8 - 8 * 2 * p - 0.3
    half = []
    for k, net in enumerate(["dummy"] + ["tail"] * 4 + ["srcn", "srcp", "tail"]):
        u = dict(kind="pmos", wf=10, l=1.5, ng=2, x=x + k * 2 * p, gate="VBP", nets=["VDD", net, "VDD"])
        if net == "dummy":
            u.update(nets=["VDD"] * 3, gate=None, jumper=0)
        half.append(u)
    units = mirrored(half + loads)
    lines = {n: track(n, Y_VBP + y) for n, y in (("tail", 8.5), ("srcn", 6.5), ("srcp", 5.5), ("gcn", 2.5),
                                                  ("gcp", 2.5))}
    gate = track("VBP")
    tap = draw_row(top, units, Y_VBP, +1, lines, [gate], rail="VDD")
    draw_tap(top, "ntap", x - 0.4, -x + 0.4, tap - TAP_H, tap)
    rect(top, NWELL, x - 0.8, tap - TAP_H - 0.3, -x + 0.8, Y_VBP + 10 + 0.56 + 0.3)
    label("VBP", 2, min(gate.xs), gate.y)
    return lines, tap - TAP_H / 2


def draw_pmos_cascodes():
    """VBPC row: XMQN and XMQP mirrored, dummies outside; shares the VBP row's ntap."""
    x = -0.6 - width(0.5, 12)
    half = [dict(kind="pmos", wf=5, l=0.5, ng=1, x=x - 0.8 - width(0.5, 1), nets=["VDD"] * 2, gate=None, jumper=0),
            dict(kind="pmos", wf=5, l=0.5, ng=12, x=x, nets=["srcn", "OUTN"] * 6 + ["srcn"], gate="VBPC")]
    lines = {n: track(n, Y_VBPC - y) for n, y in (("srcn", 1.2), ("srcp", 1.2), ("OUTN", 3.6), ("OUTP", 3.6))}
    gate = track("VBPC")
    draw_row(top, mirrored(half), Y_VBPC, -1, lines, [gate], rail="VDD")
    rect(top, NWELL, half[0]["x"] - 0.4, Y_VBPC - 5 - 0.56 - 0.3, -half[0]["x"] + 0.4, Y_VBPC + 0.5)
    label("VBPC", 2, 0.0, gate.y)
    return lines


def draw_nmos_cascodes():
    """Regulated cascodes with their regulators at the axis, mirrored."""
    half = [dict(kind="nmos", wf=5, l=1, ng=1, x=-8.9 - 0.8 - width(1, 1), nets=["VSS", "VSS"], gate=None,
                 jumper=0),
            dict(kind="nmos", wf=5, l=1, ng=4, x=-8.9, nets=["foldn", "OUTN"] * 2 + ["foldn"], gate="gcn"),
            dict(kind="nmos", wf=4, l=1, ng=1, x=-0.6 - width(1, 1), nets=["VSS", "gcn"], gate="foldn")]
    units = mirrored(half)
    lines = {}
    for n, y in (("gcn", 1.0), ("foldn", 2.2), ("OUTN", 3.4)):
        lines[n] = track(n, Y_CASC + y)
        lines[SWAP[n]] = track(SWAP[n], Y_CASC + y)
    gates = {}
    for side, n in ((-1, "n"), (1, "p")):
        levels = [track("gc" + n), track("fold" + n)]
        tap = draw_row(top, [u for u in units if u["x"] * side > 0], Y_CASC, +1, lines, levels, rail="VSS")
        gates.update({t.net: t for t in levels})
    draw_tap(top, "ptap", -26.6, 26.6, tap - TAP_H, tap)
    return lines, gates, tap - TAP_H / 2


def draw_sinks(base, s, gate, first_p):
    """One row of folding sinks: foldn and foldp units alternate, dummies at both ends."""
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

    # each half mirrors the other, lines included, so foldn and foldp load alike
    level = track(gate)
    halves = {}
    for side, near, far in ((-1, "foldn", "foldp"), (1, "foldp", "foldn")):
        lines = {near: track(near, base + s * 1.3), far: track(far, base + s * 2.7)}
        tap = draw_row(top, [u for u in units if u["x"] * side > 0], base, s, lines, [level], rail="VSS")
        halves[side] = lines
    return halves, level, tap - s * TAP_H / 2


def draw_input_pair():
    """Cross-coupled common-centroid pair in its own well on the tail.

    The half cell holds the upper row and the INP line; its copy turned by 180 degrees about the
    centre of the gate channel is the lower row and the INN line, so INP and INN are drawn alike.
    Level 0 holds the gate straps only; the copy's straps fall on level 3.
    """
    half = gdstk.Cell("snesense_pair_half")
    lib.add(half)
    p = pitch(0.3)
    pattern = "ABBAABBA"
    x0 = -(10 * 2 * p + 0.3) / 2
    units = []
    for k in range(10):
        u = dict(kind="pmos", wf=10, l=0.3, ng=2, x=x0 + k * 2 * p)
        if k in (0, 9):
            u.update(nets=["tail"] * 3, gate=None, jumper=0 if k == 0 else 2)
        else:
            a = pattern[k - 1] == "A"
            # stubs off centre, so that the copy's stubs never share an x with these
            u.update(nets=["tail", "foldn" if a else "foldp", "tail"], gate="INP" if a else "INN", stub_dx=-0.4)
        units.append(u)
    lines = {"foldn": Track("foldn", -3.0, half), "foldp": Track("foldp", -5.0, half)}
    lines["foldn"].xs += [-X_FOLD, X_FOLD_FAR]
    lines["foldp"].xs += [X_FOLD, -X_FOLD_FAR]
    inp, inn = Track("INP", cell=half), Track("INN", cell=half)
    tap = draw_row(half, units, 0.0, -1, lines, [Track("straps", cell=half), inp, inn], rail="tail")
    draw_tap(half, "ntap", -X_TAIL - 0.5, X_TAIL + 0.5, tap, tap + TAP_H)
    centre = (inp.y + inn.y) / 2
    rect(half, NWELL, -X_TAIL - 0.8, centre, X_TAIL + 0.8, tap + TAP_H + 0.3)
    for t in (lines["foldn"], lines["foldp"], inp):
        t.draw()

    dy = Y_PAIR - (tap + TAP_H / 2)
    top.add(gdstk.Reference(half, (0, snap(dy))))
    top.add(gdstk.Reference(half, (0, snap(2 * centre + dy)), rotation=math.pi))

    def turned(y):
        return 2 * centre + dy - y

    rows = {"foldn": (Track("foldn", lines["foldn"].y + dy), Track("foldn", turned(lines["foldp"].y))),
            "foldp": (Track("foldp", lines["foldp"].y + dy), Track("foldp", turned(lines["foldn"].y)))}
    label("INP", 2, min(inp.xs), inp.y + dy)
    label("INN", 2, -min(inp.xs), turned(inp.y))
    return rows, (Y_PAIR, turned(Y_PAIR - dy))


def draw_switches():
    """CMFB transmission gates: PMOS above, NMOS below, joined strip by strip across the lines."""
    nbase = Y_SW
    pbase = nbase + 4.2
    lines = {}
    for i, n in enumerate(["VBREF", "VCMREF", "CMFB", "crn_b", "crn_a", "SENN"]):
        lines[n] = track(n, nbase + 0.6 * (i + 1))
        if n in SWAP:
            lines[SWAP[n]] = track(SWAP[n], nbase + 0.6 * (i + 1))
    columns = [(["crn_b", "CMFB"], "PH2"), (["VBREF", "crn_b"], "PH1"), (["crn_a", "VCMREF"], "PH1"),
               (["SENN", "crn_a"], "PH2")]
    nhalf, phalf = [], []
    for c, (nets, phase) in enumerate(columns):
        x = -(0.6 + 1.6 * c) - width(0.13, 1)
        nhalf.append(dict(kind="nmos", wf=0.5, l=0.13, ng=1, x=x, nets=nets, gate=phase))
        phalf.append(dict(kind="pmos", wf=1.0, l=0.13, ng=1, x=x, nets=nets, gate=phase + "B"))
    phases = [track("PH2"), track("PH1")], [track("PH2B"), track("PH1B")]
    draw_row(top, mirrored(nhalf), nbase, -1, lines, phases[0])
    draw_row(top, mirrored(phalf), pbase, +1, lines, phases[1])

    # taps beyond the phase lines
    ptap = phases[0][1].y - 0.15 - 0.5
    draw_tap(top, "ptap", -X_VSS - 0.6, X_VSS + 0.6, ptap - TAP_H, ptap)
    ntap = phases[1][1].y + 0.15 + 0.5
    draw_tap(top, "ntap", -X_VSS - 0.6, X_VSS + 0.6, ntap, ntap + TAP_H)
    rect(top, NWELL, -X_VSS - 0.9, pbase - 0.6, X_VSS + 0.9, ntap + TAP_H + 0.3)

    for t in phases[0] + phases[1]:
        t.xs += [-6.6, 6.6]
        label(t.net, 2, -6.6, t.y)
    for n in ("VBREF", "VCMREF"):
        lines[n].xs += [-6.6, 6.6]
        label(n, 2, -6.6, lines[n].y)
    return lines, ptap - TAP_H / 2, ntap + TAP_H / 2


def draw_cmfb_caps(lines, floor):
    """Sense and refresh cap_cmim, mirrored; upper plates leave on TopMetal1."""
    ym = floor + 3.0
    for side, n in ((-1, "n"), (1, "p")):
        cs = kit_device("cmim", w="5.72u", l="5.72u")
        cr = kit_device("cmim", w="11.5u", l="11.5u")
        top.add(gdstk.Reference(cs, (snap(1.5 if side > 0 else -1.5 - 5.72), snap(ym))))
        top.add(gdstk.Reference(cr, (snap(9.72 if side > 0 else -9.72 - 11.5), snap(ym))))

        # lower plates: SENP, SENN and crp_a, crn_a
        for net, x in (("SEN" + n.upper(), 4.36), (f"cr{n}_a", 15.47)):
            stack(top, side * x, ym - 0.3, 3, 5)
            riser(side * x, [lines[net]], reach=[ym - 0.3])
        label("SEN" + n.upper(), 3, side * 4.36, ym - 1.5)

        # refresh cap upper plate: crp_b, crn_b
        x, yi = side * 11.68, ym - 2.0
        rect(top, METAL[6], x - 0.82, yi - 0.82, x + 0.82, ym + 1.5)
        stack(top, x, yi, 3, 6)
        riser(x, [lines[f"cr{n}_b"]], reach=[yi])

    # sense cap upper plates: CMFB
    yc = ym + 2.86
    rect(top, METAL[6], -2.2, yc - 0.82, 2.2, yc + 0.82)
    stack(top, 0, yc, 3, 6)
    riser(0, [lines["CMFB"]], reach=[yc])


def draw_core():
    os.makedirs(WORK, exist_ok=True)
    vbp, ntap_vdd = draw_pmos_sources()
    vbpc = draw_pmos_cascodes()
    casc, casc_gates, ptap_casc = draw_nmos_cascodes()
    vbn, vbn_gate, _ = draw_sinks(Y_VBN, -1, "VBN", first_p=False)
    cmfb, cmfb_gate, ptap_cmfb = draw_sinks(Y_CMFB, +1, "CMFB", first_p=True)
    draw_tap(top, "ptap", -26.6, 26.6, ptap_cmfb - TAP_H / 2, ptap_cmfb + TAP_H / 2)
    pair, pair_taps = draw_input_pair()
    sw, ptap_sw, ntap_sw = draw_switches()
    draw_cmfb_caps(sw, ntap_sw + TAP_H / 2)

    # risers
    for side, n in ((-1, "n"), (1, "p")):
        fold, out, src, gc = "fold" + n, "OUT" + n.upper(), "src" + n, "gc" + n
        riser(side * X_SRC, [vbp[src], vbpc[src]])
        riser(side * X_FOLD, list(pair[fold]) + [cmfb[side][fold], vbn[side][fold], casc[fold], casc_gates[fold]])
        riser(-side * X_FOLD_FAR, [pair[fold][0], cmfb[-side][fold], vbn[-side][fold]])
        riser(side * X_TAIL, [vbp["tail"]], pair_taps)
        riser(side * X_OUT, [vbpc[out], casc[out]])
        riser(side * X_CMFB, [sw["CMFB"], cmfb_gate])
        riser(side * X_VDD, [], (ntap_sw, ntap_vdd))
        riser(side * X_VSS, [], (ptap_sw, ptap_casc, ptap_cmfb))
        riser(side * X_GC, [vbp[gc], casc[gc], casc_gates[gc]])
        label(out, 3, side * X_OUT, (vbpc[out].y + casc[out].y) / 2)
    label("VBN", 2, -20.0, vbn_gate.y)
    label("CMFB", 3, -X_CMFB, (sw["CMFB"].y + cmfb_gate.y) / 2)
    label("VDD", 3, -X_VDD, (ntap_sw + ntap_vdd) / 2)
    label("VSS", 3, -X_VSS, (ptap_sw + ptap_casc) / 2)

    for t in tracks:
        t.draw()
    os.makedirs(os.path.dirname(GDS), exist_ok=True)
    lib.write_gds(GDS)
    return top


def draw_png(cell):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    colours = {NWELL: "#dddddd", ACTIV: "#2e8b57", POLY: "#d62728", METAL[1]: "#1f77b4",
               METAL[2]: "#ff7f0e", METAL[3]: "#9467bd", METAL[5]: "#8c564b", METAL[6]: "#e377c2"}
    flat = cell.copy("flat").flatten()
    fig, ax = plt.subplots(figsize=(5, 7), dpi=110)
    for layer, colour in colours.items():
        for poly in flat.polygons:
            if (poly.layer, poly.datatype) == layer:
                ax.fill(*poly.points.T, color=colour, alpha=0.45, lw=0)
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

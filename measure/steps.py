"""Figures of the steps_cm and steps_vdd benches from their transient, steps.dat.

    python3 measure/steps.py [PATH]     (PATH default: $SIGNOFF_DIR/steps.dat)

The differential input is held while the input common mode or VDD steps (benches steps_cm and
steps_vdd). A step's error is the
worst of the readings it reaches first, minus the reading settled at the new level, as % of FS.
A step that lands in cycle k-1's phi2 reaches two: reading k-1, read at the end of that phi2
(a supply step moves the output there), and reading k, the first to sample after it; a step in
cycle k's phi1 reaches reading k. The settled reading is the last before the next step reaches
any, and it and the one before it, both after the judged ones, agree within SETTLED_PCT.
Cycles and readings are those of measure/channel.py.
"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure import channel  # noqa: E402
from measure.channel import MeasureError  # noqa: E402

FS_V = channel.FS_V
CM_STEP_MIN_V = 0.050       # a common-mode change between two sampled cycles above this is a step
VDD_STEP_MIN_V = 0.025      # likewise for VDD
SETTLED_PCT = 0.02          # settled: two readings in a row within 0.02% of FS (a tenth of the row)
VIN_HELD_V = 1e-3           # the held differential input may not move more than this
AFTER_STEP = 3              # from a step's first sampling cycle to the next step's first reading:
                            # that cycle and two settled ones
ARRIVALS = ("phi1", "phi2")

COLUMNS = dict(channel.COLUMNS)
del COLUMNS["idd"]
COLUMNS["vdd"] = ("v(vdd)",)


def read_dat(path):
    """Columns of steps.dat by name: dict(time, clk, outp, outn, inp, inn, vdd) of arrays."""
    return channel.read_dat(path, COLUMNS)


def per_cycle(d, cyc):
    """Each cycle's reading, sampled input, input common mode and VDD (arrays, one per cycle)."""
    t = np.array([f for _, f, _ in cyc]) - channel.SAMPLE_OFFSET_S
    inp, inn = channel.at(d, "inp", t), channel.at(d, "inn", t)
    return {
        "vout": channel.vout_k(d, cyc),
        "vin": inp - inn,
        "cm": 0.5 * (inp + inn),
        "vdd": channel.at(d, "vdd", t),
    }


def trace(d, kind):
    """The quantity a step of this kind moves, at every sample."""
    return 0.5 * (d["inp"] + d["inn"]) if kind == "cm" else d["vdd"]


def arrival(d, cyc, k, kind, before, after):
    """Where a step between readings k-1 and k lands: ('phi1' or 'phi2', instant).

    The instant is the step's midpoint crossing after cycle k-1 sampled (its f) and before
    cycle k did; 'phi1' is inside cycle k's phi1, 'phi2' inside cycle k-1's phi2.
    """
    t0, t1 = cyc[k - 1][1], cyc[k][1]
    t, v = d["time"], trace(d, kind)
    inside = (t > t0) & (t < t1)
    level = 0.5 * (before + after)
    rise, fall = channel.crossings(t[inside], v[inside], level)
    found = rise if after > before else fall
    if len(found) != 1:
        raise MeasureError(f"{kind} step before cycle {k}: {len(found)} crossings of its midpoint")
    ts = float(found[0])
    return ("phi1" if ts >= cyc[k][0] else "phi2"), ts


def find_steps(d, cyc, v):
    """Steps as dicts(kind, k, before, after, arrival, t), k the first cycle that samples after it."""
    steps = []
    for k in range(1, len(cyc)):
        moved = []
        for kind, key, least in (("cm", "cm", CM_STEP_MIN_V), ("vdd", "vdd", VDD_STEP_MIN_V)):
            if abs(v[key][k] - v[key][k - 1]) > least:
                moved.append((kind, key))
        if len(moved) > 1:
            raise MeasureError(f"cycle {k}: the common mode and VDD both stepped")
        for kind, key in moved:
            before, after = float(v[key][k - 1]), float(v[key][k])
            where, ts = arrival(d, cyc, k, kind, before, after)
            steps.append(dict(kind=kind, k=k, before=before, after=after, arrival=where, t=ts))
    return steps


def settled(vout, k):
    """True when readings k-1 and k agree within SETTLED_PCT of FS."""
    return abs(vout[k] - vout[k - 1]) <= SETTLED_PCT / 100.0 * FS_V


def first_reached(s):
    """The first reading a step can move: k-1 for a step in cycle k-1's phi2, else k."""
    return s["k"] - 1 if s["arrival"] == "phi2" else s["k"]


def step_errors(d):
    """Every step's error (% of FS, signed), with its kind, direction and arrival."""
    cyc = channel.cycles(d, warmup=0)
    v = per_cycle(d, cyc)
    steps = find_steps(d, cyc, v)
    if not steps:
        raise MeasureError("no step found")
    first = first_reached(steps[0])
    if first < 2 or not settled(v["vout"], first - 1):
        raise MeasureError(f"not settled from power-up before the first step (cycle {first})")
    out = []
    for n, s in enumerate(steps):
        k, a = s["k"], first_reached(s)
        end = first_reached(steps[n + 1]) if n + 1 < len(steps) else len(cyc)
        if end - k < AFTER_STEP:
            raise MeasureError(f"{s['kind']} step at cycle {k}: {end - k} cycles before the next "
                               f"reaches a reading, need {AFTER_STEP}")
        ref = end - 1
        if not settled(v["vout"], ref):
            raise MeasureError(f"{s['kind']} step at cycle {k}: not settled by cycle {ref}")
        if np.max(np.abs(v["vin"][a:end] - v["vin"][a])) > VIN_HELD_V:
            raise MeasureError(f"{s['kind']} step at cycle {k}: the differential input moved")
        errors = [v["vout"][j] - v["vout"][ref] for j in range(a, k + 1)]
        error = max(errors, key=abs) / FS_V * 100.0
        direction = "rise" if s["after"] > s["before"] else "fall"
        out.append(dict(s, direction=direction, error_pct=float(error), ref=ref))
    return out


def figures(d):
    """Worst |error| of each kind stepped, and each step's signed error, in the order printed.

    A record may step the common mode, VDD or both (the steps_cm and steps_vdd benches step one
    each); each kind it steps needs both directions with both arrivals.
    """
    errors = step_errors(d)
    fig = {}
    for kind in [k for k in ("cm", "vdd") if any(e["kind"] == k for e in errors)]:
        mine = [e for e in errors if e["kind"] == kind]
        cases = {(e["direction"], e["arrival"]) for e in mine}
        wanted = {(r, a) for r in ("rise", "fall") for a in ARRIVALS}
        if cases != wanted:
            raise MeasureError(f"{kind} steps: found {sorted(cases)}, need each direction with "
                               "each arrival")
        fig[f"{kind}_step_pct"] = max(abs(e["error_pct"]) for e in mine)
    for e in errors:
        name = f"{e['kind']}_{e['direction']}_{e['arrival']}_pct"
        worst = fig.get(name)
        if worst is None or abs(e["error_pct"]) > abs(worst):
            fig[name] = e["error_pct"]
    return fig


def main(argv=None):
    p = argparse.ArgumentParser(description="figures of a steps_cm or steps_vdd transient")
    p.add_argument("path", nargs="?", help="steps.dat (default: $SIGNOFF_DIR/steps.dat)")
    a = p.parse_args(argv)
    path = Path(a.path) if a.path else Path(os.environ.get("SIGNOFF_DIR", ".")) / "steps.dat"
    return channel.report("steps.py", lambda: figures(read_dat(path)))


if __name__ == "__main__":
    sys.exit(main())

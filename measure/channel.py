"""Figures of the channel bench from its transient, channel.dat.

    python3 measure/channel.py [PATH] [--png FILE]     (PATH default: $SIGNOFF_DIR/channel.dat)

Cycle k runs from CLK's rising edge r_k (phi1) through its falling edge f_k (phi2) to r_{k+1};
the first WARMUP_CYCLES are power-up and are dropped.
"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

GAIN_NOMINAL = 8.0          # V/V, Cs/Cf = 16 / 2 identical units: the channel's designed gain
FS_V = 0.400                # V, full-scale differential output, p-p (+-25 mV in x 8)
WARMUP_CYCLES = 4           # complete cycles of start: the SC CMFB leaves a fifth of a CM error a cycle
SAMPLE_OFFSET_S = 1e-9      # s, read 1 ns before a phase ends, clear of the next edge
SETTLE_TOL = 1e-3           # settled: within 0.1% of the cycle's own final value
JUDGE_MIN_V = 0.050         # V, judge settling only on steps >= 25% of the 0.2 V full-scale step
VOCM_TARGET_V = 0.600       # V, the output common mode the CMFB holds (VCMREF)
MIN_CYCLES = 3              # cycles after warm-up: a slope and an offset need more than two points
SETTLED_PCT = 0.05          # settled from power-up: the last two warm-up readings within 0.05% of FS
HELD_V = 1e-3               # those two cycles sample the same input within this

COLUMNS = {                 # figure's name -> names the column may carry in the header
    "time": ("time",),
    "clk": ("v(clk)",),
    "outp": ("v(outp)",),
    "outn": ("v(outn)",),
    "inp": ("v(inp)",),
    "inn": ("v(inn)",),
    "idd": ("i(vdd)", "vdd#branch"),
}


class MeasureError(Exception):
    """Input that cannot give a figure."""


# reading

def read_dat(path, columns=COLUMNS):
    """Columns of a wrdata file by name: dict(time, clk, outp, outn, inp, inn, idd) of arrays.

    `columns` maps each key to the header names its column may carry; every key must be there.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    lines = [(n + 1, s) for n, s in enumerate(lines) if s.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty")
    names = [s.lower() for s in lines[0][1].split()]
    index = {}
    for key, aliases in columns.items():
        found = [names.index(a) for a in aliases if a in names]
        if not found:
            raise MeasureError(f"{path}: no column {aliases[0]} in header {' '.join(names)}")
        index[key] = found[0]
    rows = []
    for n, s in lines[1:]:
        fields = s.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{n}: {len(fields)} fields, header has {len(names)}")
        try:
            row = [float(x) for x in fields]
        except ValueError:
            raise MeasureError(f"{path}:{n}: not numbers: {s.strip()[:80]}") from None
        if not all(np.isfinite(row)):
            raise MeasureError(f"{path}:{n}: not finite: {s.strip()[:80]}")
        rows.append(row)
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two rows of data")
    a = np.array(rows)
    d = {key: a[:, i] for key, i in index.items()}
    if np.any(np.diff(d["time"]) < 0):
        raise MeasureError(f"{path}: time is not increasing")
    return d


def at(d, key, t):
    """Value of column key at time(s) t, linear between samples."""
    return np.interp(t, d["time"], d[key])


def vdiff(d):
    """Differential output v(outp) - v(outn) at every sample."""
    return d["outp"] - d["outn"]


# cycles

def crossings(t, v, level):
    """Instants where v crosses level, linear between samples: (rising, falling) arrays."""
    above = v >= level
    k = np.nonzero(above[1:] != above[:-1])[0]
    tc = t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])
    rising = above[k + 1]
    return tc[rising], tc[~rising]


def cycles(d, warmup=WARMUP_CYCLES):
    """Complete cycles after warm-up: list of (r_k, f_k, r_{k+1}).

    Edges are CLK crossings of 50% of max(v(clk)). A cycle runs from a rising edge to the
    next, with exactly one falling edge between; the first `warmup` of them are dropped.
    """
    level = 0.5 * np.max(d["clk"])
    rise, fall = crossings(d["time"], d["clk"], level)
    out = []
    for r0, r1 in zip(rise[:-1], rise[1:]):
        f = fall[(fall > r0) & (fall < r1)]
        if len(f) != 1:
            raise MeasureError(f"clock: {len(f)} falling edges between rising edges at "
                               f"{r0 * 1e9:.1f} and {r1 * 1e9:.1f} ns")
        out.append((r0, f[0], r1))
    out = out[warmup:]
    if len(out) < MIN_CYCLES:
        raise MeasureError(f"too few cycles: {len(out)} complete after {warmup} of warm-up, "
                           f"need {MIN_CYCLES}")
    return out


def vin_k(d, cyc):
    """Sampled input of each cycle: v(inp) - v(inn) at f_k - 1 ns (end of phi1)."""
    t = np.array([f for _, f, _ in cyc]) - SAMPLE_OFFSET_S
    return at(d, "inp", t) - at(d, "inn", t)


def vout_k(d, cyc):
    """Settled output of each cycle: v(outp) - v(outn) at r_{k+1} - 1 ns (end of phi2)."""
    t = np.array([r1 for _, _, r1 in cyc]) - SAMPLE_OFFSET_S
    return at(d, "outp", t) - at(d, "outn", t)


# figures

def powerup_drift_mv(d):
    """Last warm-up reading minus the one before (mV), both at the same input.

    A larger drift than SETTLED_PCT of FS is a run that has not settled from power-up: an error.
    """
    every = cycles(d, warmup=0)
    if WARMUP_CYCLES < 2:
        raise MeasureError(f"{WARMUP_CYCLES} warm-up cycles: two are needed to show the run settled")
    pair = every[WARMUP_CYCLES - 2:WARMUP_CYCLES]
    vin, vout = vin_k(d, pair), vout_k(d, pair)
    if abs(vin[1] - vin[0]) > HELD_V:
        raise MeasureError("the last two warm-up cycles sample different inputs")
    drift = vout[1] - vout[0]
    if abs(drift) > SETTLED_PCT / 100.0 * FS_V:
        raise MeasureError(f"not settled from power-up: the last two warm-up readings differ by "
                           f"{drift * 1e3:.3f} mV")
    return float(drift * 1e3)


def fs_error_pct(vin, vout):
    """Worst |e_k| / FS_V * 100, e_k = vout_k - 8 vin_k - mean(vout - 8 vin) (offset removed)."""
    r = vout - GAIN_NOMINAL * vin
    e = r - np.mean(r)
    return float(np.max(np.abs(e)) / FS_V * 100.0)


def gain(vin, vout):
    """Least-squares slope of vout_k against vin_k (V/V), sign kept."""
    x = vin - np.mean(vin)
    y = vout - np.mean(vout)
    sxx = float(np.sum(x * x))
    if sxx <= 0.0:
        raise MeasureError("the input does not vary over the judged cycles: no slope")
    return float(np.sum(x * y) / sxx)


def settle_time(t, v, t_start, t_end, v_final, tol):
    """Last instant in [t_start, t_end] with |v - v_final| > tol, minus t_start (0 if none).

    The instant is where |v - v_final| falls through tol, linear between samples.
    """
    inside = (t > t_start) & (t < t_end)
    tt = np.concatenate(([t_start], t[inside], [t_end]))
    e = np.concatenate(([np.interp(t_start, t, v)], v[inside], [np.interp(t_end, t, v)])) - v_final
    out = np.nonzero(np.abs(e) > tol)[0]
    if len(out) == 0:
        return 0.0
    j = out[-1]
    if j == len(tt) - 1:
        return float(t_end - t_start)
    target = np.sign(e[j]) * tol
    s = (target - e[j]) / (e[j + 1] - e[j])
    return float(tt[j] + s * (tt[j + 1] - tt[j]) - t_start)


def settle_ns(d, cyc):
    """Worst settling time over the judged cycles, ns.

    Cycle k, v = v(outp) - v(outn): v_final = vout_k, tol = SETTLE_TOL * |v_final|; the last
    instant in [f_k, r_{k+1} - 1 ns] with |v - v_final| > tol, minus f_k. Judged: cycles with
    |v_final| >= JUDGE_MIN_V; none judged is an error.
    """
    t, v = d["time"], vdiff(d)
    worst = None
    for (_, f, r1), vf in zip(cyc, vout_k(d, cyc)):
        if abs(vf) < JUDGE_MIN_V:
            continue
        ts = settle_time(t, v, f, r1 - SAMPLE_OFFSET_S, vf, SETTLE_TOL * abs(vf))
        worst = ts if worst is None else max(worst, ts)
    if worst is None:
        raise MeasureError(f"no cycle to judge settling: every |vout_k| < {JUDGE_MIN_V} V")
    return worst * 1e9


def vocm(d, cyc):
    """Output common mode (v(outp) + v(outn))/2 at r_{k+1} - 1 ns, the cycle farthest from 0.6 V."""
    t = np.array([r1 for _, _, r1 in cyc]) - SAMPLE_OFFSET_S
    cm = 0.5 * (at(d, "outp", t) + at(d, "outn", t))
    return float(cm[np.argmax(np.abs(cm - VOCM_TARGET_V))])


def integrate(t, y, t0, t1):
    """Trapezoid integral of y(t) from t0 to t1, endpoints interpolated."""
    inside = (t > t0) & (t < t1)
    tt = np.concatenate(([t0], t[inside], [t1]))
    yy = np.concatenate(([np.interp(t0, t, y)], y[inside], [np.interp(t1, t, y)]))
    return float(np.sum(0.5 * (yy[1:] + yy[:-1]) * np.diff(tt)))


def idd_ua(d, cyc):
    """Mean supply current, uA, over whole cycles after warm-up: -(1/T) int i(vdd) dt.

    From the first cycle's r_k to the last cycle's r_{k+1}; ngspice's i(vdd) is negative
    while the source delivers current.
    """
    t0, t1 = cyc[0][0], cyc[-1][2]
    return float(-integrate(d["time"], d["idd"], t0, t1) / (t1 - t0) * 1e6)


def figures(d):
    """Every figure of one transient, in the order printed; refuses a run not settled from power-up."""
    drift = powerup_drift_mv(d)
    cyc = cycles(d)
    vin, vout = vin_k(d, cyc), vout_k(d, cyc)
    return {
        "fs_error_pct": fs_error_pct(vin, vout),
        "gain": gain(vin, vout),
        "settle_ns": settle_ns(d, cyc),
        "vocm": vocm(d, cyc),
        "idd_ua": idd_ua(d, cyc),
        "powerup_drift_mv": drift,
    }


# plot

def plot(d, png, title):
    """Differential output and 8 x input against time; the read instants marked."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    cyc = cycles(d)
    t_us = d["time"] * 1e6
    fig, ax = plt.subplots(figsize=(8.0, 3.6), dpi=90)
    ax.plot(t_us, vdiff(d) * 1e3, lw=1.0, label="v(outp) - v(outn)")
    ax.plot(t_us, GAIN_NOMINAL * (d["inp"] - d["inn"]) * 1e3, lw=1.0, ls="--",
            label=f"{GAIN_NOMINAL:g} x (v(inp) - v(inn))")
    tk = np.array([r1 for _, _, r1 in cyc]) - SAMPLE_OFFSET_S
    ax.plot(tk * 1e6, vout_k(d, cyc) * 1e3, "o", ms=4, label="vout_k (end of phi2)")
    ax.axvspan(t_us[0], cyc[0][0] * 1e6, color="0.9", label="warm-up")
    ax.set_xlabel("time (us)")
    ax.set_ylabel("mV")
    ax.grid(True, alpha=0.3)
    ax.legend(fontsize=7, loc="best")
    ax.set_title(title, fontsize=9)
    fig.tight_layout()
    fig.savefig(png)
    plt.close(fig)


def main(argv=None):
    p = argparse.ArgumentParser(description="figures of the channel bench's transient")
    p.add_argument("path", nargs="?", help="channel.dat (default: $SIGNOFF_DIR/channel.dat)")
    p.add_argument("--png", help="also draw the output and 8 x input against time")
    a = p.parse_args(argv)
    path = Path(a.path) if a.path else Path(os.environ.get("SIGNOFF_DIR", ".")) / "channel.dat"

    def measure():
        d = read_dat(path)
        fig = figures(d)
        if a.png:
            corner = os.environ.get("SIGNOFF_CORNER", "")
            plot(d, a.png, f"channel bench {path.resolve().parent.name} {corner}: "
                           "measure/channel.py")
        return fig
    return report("channel.py", measure)


def report(script, measure):
    """Print measure()'s figures as `name = number`, or its MeasureError on stderr: exit status."""
    try:
        fig = measure()
    except MeasureError as e:
        print(f"{script}: {e}", file=sys.stderr)
        return 1
    for name, value in fig.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

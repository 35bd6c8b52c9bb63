"""Writes doc/crossings.md from the runs of `make crossings` (build/crossings/BENCH/spec)."""

import csv
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RUNS = ROOT / "build" / "crossings"
CROSSINGS = {
    "ss_cold_hv": "ss MOS, 1.32 V, 0 C, wcs passives",
    "ff_hot_lv": "ff MOS, 1.08 V, 100 C, bcs passives",
    "ss_cold_bcs": "ss MOS, 1.08 V, 0 C, bcs passives",
    "ss_hot_bcs": "ss MOS, 1.08 V, 100 C, bcs passives",
    "ff_cold_wcs": "ff MOS, 1.32 V, 0 C, wcs passives",
    "ff_hot_wcs": "ff MOS, 1.32 V, 100 C, wcs passives",
}
BENCHES = ("loop", "buffer", "startup", "phases", "ota", "regloop", "switches", "switches_phi2", "vcmi",
           "channel")
SAME = ("function_tt",)
HEADROOM = ("tail_margin_v", "pair_margin_v", "vcmi_sink_margin_v", "vcmi_src_margin_v", "vcmi_v")


def limits(bench):
    """Row name -> (min, max), read from the table that signoff wrote beside the values."""
    table = (RUNS / bench / "spec" / "table.md").read_text()
    names = [r["row"] for r in values(bench)]
    found = {}
    for line in table.splitlines()[2:]:
        limit = line.split("|")[2]
        low = re.search(r"at least ([-\d.e+]+)", limit)
        high = re.search(r"at most ([-\d.e+]+)", limit)
        found[len(found)] = (float(low.group(1)) if low else None, float(high.group(1)) if high else None)
    rows = list(dict.fromkeys(names))
    if len(rows) != len(found):
        raise SystemExit(f"crossings: {bench}: {len(rows)} rows in values.csv, {len(found)} in table.md")
    return {name: found[k] for k, name in enumerate(rows)}


def values(bench):
    path = RUNS / bench / "spec" / "values.csv"
    if not path.exists():
        raise SystemExit(f"crossings: no runs of {bench} in {path.parent}")
    with open(path) as f:
        return list(csv.DictReader(f))


def worst(name, rows, bound):
    """The row's figure nearest its limit over the input CMs run, or its range for a window."""
    figures = [float(r["value"]) for r in rows]
    unit = rows[0]["unit"]
    low, high = bound
    if low is not None and high is not None:
        text = f"{min(figures):.4g} to {max(figures):.4g}" if len(figures) > 1 else f"{figures[0]:.4g}"
    else:
        text = f"{(min(figures) if low is not None else max(figures)):.4g}"
    return f"{name} {text} {unit}".rstrip()


def met(value, bound):
    low, high = bound
    return (low is None or value >= low) and (high is None or value <= high)


def headroom():
    """Crossing -> {figure: value}, from the headroom bench's printed lines."""
    out = {}
    for line in (RUNS / "headroom.log").read_text().splitlines():
        m = re.match(r"headroom (\S+): (.*)", line)
        if m:
            out[m.group(1)] = {k: float(v) for k, v in re.findall(r"(\w+)=([-\d.e+]+)", m.group(2))}
    return out


def main():
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True, check=True).stdout.strip()
    lines = ["# Crossings", "",
             "The short benches and the channel at the crossings of the specification's ranges that",
             "the five sign-off corners leave out, with the core extracted. Written by crossings/table.py",
             f"from the runs of `make crossings` (crossings/snesense_crossings.toml) at commit {commit};",
             "not run in CI.", "",
             "| crossing | conditions |", "|---|---|"]
    lines += [f"| {c} | {d} |" for c, d in CROSSINGS.items()]
    lines += ["", "Each figure is the worst over the input CMs that its row runs (0.6 and 1.0 V; the channel",
              "at 0.6 V alone), and a window's range.", "",
              "| crossing | bench | figures | status |", "|---|---|---|---|"]
    for crossing in CROSSINGS:
        for bench in BENCHES:
            bounds = limits(bench)
            rows = [r for r in values(bench) if r["where"].split()[0] == crossing]
            if not rows:
                raise SystemExit(f"crossings: {bench} has no value at {crossing}")
            figures = "; ".join(worst(name, [r for r in rows if r["row"] == name], bounds[name])
                                for name in dict.fromkeys(r["row"] for r in rows) if name not in SAME)
            missed = [r["row"] for r in rows if not met(float(r["value"]), bounds[r["row"]])]
            status = "missed: " + ", ".join(sorted(set(missed))) if missed else "met"
            lines.append(f"| {crossing} | {bench} | {figures} | {status} |")
    margins = headroom()
    lines += ["", "Headroom (headroom bench, schematic operating points, V):", "",
              "| corner | " + " | ".join(HEADROOM) + " |", "|---" * (len(HEADROOM) + 1) + "|"]
    for corner, figs in margins.items():
        lines.append(f"| {corner} | " + " | ".join(f"{figs[k]:.3f}" for k in HEADROOM) + " |")
    (ROOT / "doc" / "crossings.md").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    sys.exit(main())

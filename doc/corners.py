"""Writes doc/corners.md from the runs of `make corners` (build/corners/BENCH)."""

import argparse
import csv
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RUNS = ROOT / "build" / "corners"
CONFIG = ROOT / "signoff" / "snesense.toml"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
BENCHES = ("steps_cm", "steps_vdd")
CASES = {           # bench -> signed per-case figures that its runs print, in the order shown
    "steps_cm": ("cm_rise_phi2_pct", "cm_fall_phi2_pct", "cm_rise_phi1_pct", "cm_fall_phi1_pct"),
    "steps_vdd": ("vdd_rise_phi2_pct", "vdd_fall_phi2_pct", "vdd_rise_phi1_pct",
                  "vdd_fall_phi1_pct"),
}
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")


class CornersError(Exception):
    """Runs that cannot give the table."""


def rows_of(bench, config=CONFIG):
    """Rows of the configuration whose figure the bench prints: name -> (min, max, unit)."""
    spec = tomllib.loads(Path(config).read_text())
    out = {}
    for row in spec.get("spec", []):
        if row["figure"].split(".")[0] == bench:
            out[row["name"]] = (row.get("min"), row.get("max"), row.get("unit", ""))
    if not out:
        raise CornersError(f"no row of {config} reads the {bench} bench")
    return out


def values(bench, runs=RUNS):
    """Row values of the bench's runs: list of dict(row, corner, where, value)."""
    path = Path(runs) / bench / "spec" / "values.csv"
    if not path.is_file():
        raise CornersError(f"no runs of {bench}: {path} is missing")
    out = []
    with open(path) as f:
        for r in csv.DictReader(f):
            try:
                value = float(r["value"])
            except (TypeError, ValueError):
                raise CornersError(f"{path}: {r.get('row')} at {r.get('where')}: no number "
                                   f"({r.get('value')!r})") from None
            out.append(dict(row=r["row"], corner=r["where"].split()[0], where=r["where"],
                            value=value))
    return out


def case_figures(log):
    """name -> value of every `name = number` line in a run's post.log (the post script's output); a garbled value is an error."""
    out = {}
    for line in Path(log).read_text().splitlines():
        m = FIGURE_LINE.match(line.strip())
        if m:
            try:
                out[m.group(1)] = float(m.group(2))
            except ValueError:
                raise CornersError(f"{log}: {line.strip()!r} is not a number") from None
    return out


def met(value, low, high):
    return (low is None or value >= low) and (high is None or value <= high)


def limit_text(low, high):
    if low is not None and high is not None:
        return f"{low:g} .. {high:g}"
    return f">= {low:g}" if low is not None else f"<= {high:g}"


def table(bench, runs=RUNS, config=CONFIG):
    """Markdown lines: each row's figure at each corner and input CM, then the per-case figures."""
    rows = rows_of(bench, config)
    got = values(bench, runs)
    lines = ["| row | limit | corner and input CM | figure | status |", "|---|---|---|---|---|"]
    for name, (low, high, unit) in rows.items():
        mine = [v for v in got if v["row"] == name]
        missing = [c for c in CORNERS if c not in {v["corner"] for v in mine}]
        if missing:
            raise CornersError(f"{bench}: row {name} has no value at {', '.join(missing)}")
        for v in sorted(mine, key=lambda v: (CORNERS.index(v["corner"]), v["where"])):
            status = "met" if met(v["value"], low, high) else "missed"
            lines.append(f"| {name} | {limit_text(low, high)} {unit} | {v['where']} | "
                         f"{v['value']:.4g} | {status} |")
    cases = CASES.get(bench)
    if cases:
        lines += ["", f"Each case of the {bench} bench, signed:", "",
                  "| corner and input CM | " + " | ".join(cases) + " |",
                  "|---" * (len(cases) + 1) + "|"]
        folders = sorted((Path(runs) / bench / "spec" / bench).glob("*"))
        for corner in CORNERS:
            for folder in [f for f in folders if f.name.split("_vincm_")[0] == corner]:
                figs = case_figures(folder / "post.log")
                absent = [c for c in cases if c not in figs]
                if absent:
                    raise CornersError(f"{folder}: no {', '.join(absent)} in post.log")
                where = folder.name.replace("_vincm_", " vincm=")
                lines.append(f"| {where} | " + " | ".join(f"{figs[c]:+.4f}" for c in cases) + " |")
    return lines


def main(argv=None):
    p = argparse.ArgumentParser(description="doc/corners.md from the runs of make corners")
    p.add_argument("--out", default=str(ROOT / "doc" / "corners.md"))
    a = p.parse_args(argv)
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True, check=True).stdout.strip()
    lines = ["# Project rows at every corner", "",
             "The project's rows that CI runs at fewer than the five corners, run at all five by",
             f"`make corners` at commit {commit}, with the core extracted. Written by doc/corners.py",
             "from those runs; not run in CI.", ""]
    try:
        for bench in BENCHES:
            lines += [f"## {bench}", ""] + table(bench) + [""]
    except CornersError as e:
        print(f"corners.py: {e}", file=sys.stderr)
        return 1
    Path(a.out).write_text("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())

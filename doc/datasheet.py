"""Writes doc/datasheet.md from doc/datasheet.in.md and the reports of one run of `make test`.

    .venv/bin/python doc/datasheet.py --label "RUN" [--build build] [--out doc]

RUN names the run the figures come from (for example a clean-clone CI run of a commit); the
reports are build/signoff/snesense and build/signoff/snesense_core. The curves are drawn from
the same runs' data files.
"""

import argparse
import csv
import json
import math
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

CONFIGS = {
    "snesense": ROOT / "signoff" / "snesense.toml",
    "snesense_core": ROOT / "signoff" / "snesense_core.toml",
}
SOURCE = {"layout": "extracted core", "schematic": "schematic"}
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
MODEL_COLUMNS = ["gain_error_diff_pct", "gain_model", "gain_transistors", "a0_swing_db", "beta", "cs_cf",
                 "cp_ff", "tau_ns", "settling_error_ppm", "ugf_diff_mhz", "s2_ron_ohm", "noise_uv"]
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


def rows(config):
    """The [[spec]] rows of a configuration and of the files it includes, in order."""
    data = tomllib.loads(config.read_text())
    found = []
    inc = data.get("include")
    for path in ([inc] if isinstance(inc, str) else inc or []):
        found += rows(ROOT / path)
    return found + data.get("spec", [])


def limit_text(row):
    lo, hi = row.get("min"), row.get("max")
    unit = row.get("unit", "")
    if lo is not None and hi is not None:
        text = f"{lo:g} .. {hi:g}"
    elif lo is not None:
        text = f">= {lo:g}"
    elif hi is not None:
        text = f"<= {hi:g}"
    else:
        raise ValueError(f"row {row['name']} has no limit")
    return f"{text} {unit}".strip()


def read_values(run):
    """Row name -> list of (where, value, unit, netlist) from spec/values.csv of a run."""
    path = run / "spec" / "values.csv"
    out = {}
    with path.open(newline="") as f:
        reader = csv.DictReader(f)
        need = {"row", "where", "value", "unit", "netlist"}
        if not need <= set(reader.fieldnames or ()):
            raise ValueError(f"{path}: columns {reader.fieldnames}, need {sorted(need)}")
        for rec in reader:
            out.setdefault(rec["row"], []).append(
                (rec["where"], float(rec["value"]), rec["unit"], rec["netlist"]))
    return out


STRETCH = re.compile(r"^stretch row (\w+), (met|missed)[^:]*: (.*)$")


def read_report(run):
    """Row name -> (status, text) of the spec check in report.json (stretch rows from its notes), and the verdict."""
    report = json.loads((run / "report.json").read_text())
    spec = report["checks"]["spec"]
    items = {}
    for item in spec["items"]:
        items[item["name"]] = (item["status"], item["text"])
    for note in spec.get("notes", []):
        m = STRETCH.match(note)
        if m:
            items[m.group(1)] = (m.group(2), m.group(3))
    return report["verdict"], items


def source_of(row, run):
    """Where a row's figure comes from: the logic tools, the model, or the circuit its bench simulated."""
    bench = row["figure"].split(".")[0]
    if bench == "sequencer":
        return "Icarus, RTL"
    if bench == "flow":
        return "OpenROAD, routed netlist"
    folders = runs_of(run, bench)
    cells = next(iter(folders.values())) / "cells.spice"
    if not cells.is_file():
        raise FileNotFoundError(f"{cells}: no netlist of the run")
    core = "pre_layout=0" in cells.read_text(errors="replace")
    circuit = "extracted core, other cells schematic" if core else "schematic"
    if bench == "model":
        return f"model against the transistors ({circuit})"
    return circuit


def open_rows(name, pending=ROOT / "signoff" / "pending"):
    """Rows of configuration `name` that signoff/pending lists as open (keys NAME:spec:ROW)."""
    if not Path(pending).is_file():
        return set()
    out = set()
    for line in Path(pending).read_text().splitlines():
        parts = line.split()[0].split(":") if line.strip() and not line.startswith("#") else []
        if len(parts) == 3 and parts[0] == name and parts[1] == "spec":
            out.add(parts[2])
    return out


def figure_table(name, run, keep=lambda row: True):
    verdict, items = read_report(run)
    pending = open_rows(name)
    lines = ["| row | what | limit | figure | source | status |", "|---|---|---|---|---|---|"]
    for row in rows(CONFIGS[name]):
        if not keep(row):
            continue
        status, text = items.get(row["name"], ("not run", "-"))
        if row.get("stretch"):
            status += " (stretch)"
        if status == "fail" and row["name"] in pending:
            status = "fail, open in signoff/pending"
        lines.append(f"| {row['name']} | {row.get('about', '')} | {limit_text(row)} | {text} | "
                     f"{source_of(row, run)} | {status} |")
    return verdict, lines


def locked_rows():
    return {r["name"] for r in rows(ROOT / "signoff" / "snesense.limits.toml")}


def printed(log):
    """Every `name = number` line of a run's log."""
    out = {}
    for line in Path(log).read_text(errors="replace").splitlines():
        m = FIGURE.match(line)
        if m:
            out[m.group(1)] = float(m.group(2))
    return out


def runs_of(run, bench):
    """where -> run folder of each run of a bench (spec/BENCH/WHERE)."""
    base = run / "spec" / bench
    if not base.is_dir():
        raise FileNotFoundError(f"{base}: no runs of bench {bench}")
    return {d.name: d for d in sorted(base.iterdir()) if d.is_dir()}


def model_section(run):
    lines = ["## Model", "",
             "The model bench (benches/model.py) simulates the blocks at each corner, feeds "
             "model/snesense_model.py, and runs the short channel transient it is compared with. "
             "Its figures, from the run named above:", ""]
    folders = runs_of(run, "model")
    table = []
    for where in sorted(folders, key=lambda w: CORNERS.index(w) if w in CORNERS else len(CORNERS)):
        d = folders[where]
        logs = [p for p in (d / "command.log", d / "run.log") if p.is_file()]
        if not logs:
            raise FileNotFoundError(f"{d}: no log")
        figs = printed(logs[0])
        missing = [n for n in MODEL_COLUMNS if n not in figs]
        if missing:
            raise ValueError(f"{logs[0]}: no {' '.join(missing)}")
        table.append((where, figs))
    names = MODEL_COLUMNS
    lines.append("| corner | " + " | ".join(names) + " |")
    lines.append("|---" * (len(names) + 1) + "|")
    for where, figs in table:
        lines.append(f"| {where} | " + " | ".join(f"{figs.get(n, float('nan')):.4g}" for n in names) + " |")
    return lines


NOISE_COLUMNS = ["vn_in_uv", "vn_phi2_uv", "vn_phi1_q_uv", "vn_ktc_model_uv", "probe_over_ktc"]


def noise_section(run):
    """The noise bench's parts and the model's kT/C term at each corner."""
    folders = runs_of(run, "noise")
    lines = ["| corner | " + " | ".join(NOISE_COLUMNS) + " |", "|---" * (len(NOISE_COLUMNS) + 1) + "|"]
    for where in CORNERS:
        if where not in folders:
            raise FileNotFoundError(f"no noise run at {where}")
        figs = printed(folders[where] / "run.log")
        figs.update(printed(folders[where] / "post.log"))
        missing = [n for n in NOISE_COLUMNS if n not in figs]
        if missing:
            raise ValueError(f"noise at {where}: no {' '.join(missing)}")
        lines.append(f"| {where} | " + " | ".join(f"{figs[n]:.4g}" for n in NOISE_COLUMNS) + " |")
    return lines


def plot_loop(run, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    d = runs_of(run, "loop")["tt"]
    fig, (ax1, ax2) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    for name, label in (("loop_diff.dat", "differential"), ("loop_cm.dat", "common mode")):
        data = np.loadtxt(d / name, skiprows=1)
        ax1.semilogx(data[:, 0], data[:, 1], label=label)
        ax2.semilogx(data[:, 0], data[:, 2], label=label)
    ax1.axhline(0, color="k", lw=0.5)
    ax1.set_ylabel("|T| (dB)")
    ax1.legend()
    ax2.set_ylabel("phase of T (deg)")
    ax2.set_xlabel("frequency (Hz)")
    ax1.grid(True, which="both", lw=0.3)
    ax2.grid(True, which="both", lw=0.3)
    ax1.set_title("loop gain, phi2 held, extracted core, tt")
    fig.tight_layout()
    fig.savefig(out, dpi=90)
    plt.close(fig)


def plot_offset(run, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    vals = []
    for where, folder in runs_of(run, "offset").items():
        if where.startswith("tt_sample_"):
            figs = printed(folder / "run.log")
            if "offset_mv" not in figs:
                raise ValueError(f"{folder}: no offset_mv")
            vals.append(figs["offset_mv"])
    if len(vals) < 10:
        raise ValueError(f"offset bench: {len(vals)} mismatch samples")
    vals = np.array(vals)
    fig, ax = plt.subplots(figsize=(6, 3.2))
    ax.hist(vals, bins=12, color="0.6", edgecolor="k")
    mu, sd = vals.mean(), vals.std(ddof=1)
    for x in (mu - 3 * sd, mu + 3 * sd):
        ax.axvline(x, color="r", lw=1)
    for x in (-4.5, 4.5):
        ax.axvline(x, color="k", lw=1, ls="--")
    ax.set_xlabel("input-referred offset (mV)")
    ax.set_ylabel("samples")
    ax.set_title(f"offset, {len(vals)} mismatch samples at tt: mean {mu:+.2f}, sigma {sd:.2f} mV")
    fig.tight_layout()
    fig.savefig(out, dpi=90)
    plt.close(fig)
    return mu, sd, len(vals)


def worst_settling(run):
    vals = read_values(run).get("settling", [])
    if not vals:
        raise ValueError("no settling values in values.csv")
    return max(vals, key=lambda v: v[1])


def plot_channel(run, where, out):
    import subprocess
    folder = runs_of(run, "channel").get(where.replace(" ", "_").replace("=", "_"))
    if folder is None:
        raise FileNotFoundError(f"no channel run folder for {where}")
    subprocess.run([sys.executable, str(ROOT / "measure" / "channel.py"), str(folder / "channel.dat"),
                    "--png", str(out)], check=True, stdout=subprocess.DEVNULL)


def plot_settling(run, out):
    where, value, unit, net = worst_settling(run)
    plot_channel(run, where, out)
    return where, value, unit


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--label", required=True, help="the run the figures come from")
    ap.add_argument("--build", default=str(ROOT / "build"))
    ap.add_argument("--out", default=str(ROOT / "doc"))
    args = ap.parse_args(argv)
    build, out = Path(args.build), Path(args.out)
    run = build / "signoff" / "snesense"
    core = build / "signoff" / "snesense_core"

    locked = locked_rows()
    verdict, spec_lines = figure_table("snesense", run, lambda r: r["name"] in locked)
    _, own_lines = figure_table("snesense", run, lambda r: r["name"] not in locked)
    core_verdict, core_lines = figure_table("snesense_core", core)

    figures = ["## Figures", "",
               f"Every figure below comes from {args.label}: `signoff run signoff/snesense.toml` "
               f"(verdict SIGNOFF {verdict}) and `signoff run signoff/snesense_core.toml` (verdict "
               f"SIGNOFF {core_verdict}). A figure's source is the extracted core (capacitance "
               "only) with the other cells as schematics with estimated wire loads, the "
               "schematic, the model, or the logic tools. Corners: tt 1.20 V 27 C; ss 1.08 V at "
               "0 and 100 C; ff 1.32 V at 0 and 100 C. Only SIGNOFF PASS is signed off.", "",
               "### The specification's rows", ""] + spec_lines + [
               "", "### The project's own rows", ""] + own_lines + [
               "", "### The drawn core alone", ""] + core_lines

    plot_channel(run, "tt vincm=0.6", out / "channel_tt.png")
    plot_loop(run, out / "loop_tt.png")
    mu, sd, n = plot_offset(run, out / "offset_hist.png")
    where, value, unit = plot_settling(run, out / "settling_worst.png")
    curves = [
        f"All from {args.label}, drawn by doc/datasheet.py.", "",
        "![channel at tt](channel_tt.png)", "",
        "The channel at tt, vincm 0.6 V: differential output against 8 x input over the staircase "
        "(measure/channel.py on the channel bench's transient).", "",
        "![loop gain at tt](loop_tt.png)", "",
        "Loop gain of the differential and common-mode loops, phi2 held, Middlebrook breaks at "
        "the OTA outputs (loop bench, tt); below ~10 kHz the held network's 10 MOhm dc paths roll the "
        "gain off, so the dc gain comes from the ota bench.", "",
        "![offset histogram](offset_hist.png)", "",
        f"Input-referred offset over {n} mismatch samples at tt (offset bench): mean {mu:+.2f} mV, "
        f"sigma {sd:.2f} mV; red lines at mean +- 3 sigma, dashed at the +-4.5 mV limit.", "",
        "![settling at the worst corner](settling_worst.png)", "",
        f"The channel at its slowest settling, {where}: {value:g} {unit} to 0.1% (channel bench).",
    ]

    model = model_section(run)
    text = (ROOT / "doc" / "datasheet.in.md").read_text()
    noise = noise_section(run)
    for key, lines in (("@figures", figures), ("@model", model), ("@noise", noise), ("@curves", curves)):
        if key not in text:
            raise ValueError(f"datasheet.in.md has no {key}")
        text = text.replace(key, "\n".join(lines))
    head = ("<!-- generated by doc/datasheet.py from doc/datasheet.in.md and the reports of "
            f"{args.label}; edit those, not this file -->\n")
    (out / "datasheet.md").write_text(head + text)
    print(f"wrote {out / 'datasheet.md'}")


if __name__ == "__main__":
    main()

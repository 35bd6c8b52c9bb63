"""The model bench: the model on block figures at the corner, against the channel's own gain."""

import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import channel as channel_measure  # noqa: E402
from model import snesense_model as model  # noqa: E402

TOP_CELL = ROOT / "cells" / "snesense.spice"
STEP_CYCLES = (6, 7)          # judged cycles: -25 mV sampled, then +25 mV
HELD_CYCLE = 5                # the cycle before, at the same -25 mV as the first judged one
HELD_SETTLED = 5e-4           # relative: the held and the first judged outputs agree within this
STEP_LEVELS_V = (-0.025, 0.025)   # the model's inputs: the step of model_channel.sp
CM_SETTLED_V = 5e-3           # the judged cycles' output CMs agree within this
NGSPICE = "ngspice"

FIGURES = {
    "ota": ("a0_db", "a0_p100_db", "a0_m100_db", "a0_p200_db", "a0_m200_db", "vos_uv",
            "cs_ff", "cf_ff", "cp_ff", "cout_ff", "islew_ua"),
    "loop": ("ugf_diff_mhz", "pm_diff_deg"),
    "switches": ("s2_ron_ohm", "s6_ron_ohm"),
    "channel": (),
}
FIGURE_LINE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")
PLACEHOLDER = re.compile(r"[$](SIGNOFF|MODEL)_[A-Z_]+")


class BenchError(Exception):
    """A simulation that failed or printed less than the model needs."""


def environment():
    """The variables signoff sets for a command bench."""
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP", "SIGNOFF_CORNER")
    missing = [n for n in names if not os.environ.get(n)]
    if missing:
        raise BenchError(f"not set: {' '.join(missing)}")
    env = {n: os.environ[n] for n in names}
    for n in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(env[n]).is_file():
            raise BenchError(f"{n}: no such file {env[n]}")
    try:
        env["temp_c"] = float(env["SIGNOFF_TEMP"])
    except ValueError:
        raise BenchError(f"SIGNOFF_TEMP = {env['SIGNOFF_TEMP']}: not a number") from None
    return env


def write_top(run_dir):
    """The top cell without its .include lines: the leaves come from $SIGNOFF_NETLIST."""
    lines = [s for s in TOP_CELL.read_text().splitlines() if not s.lower().startswith(".include")]
    path = Path(run_dir) / "model_top.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def write_deck(name, run_dir, env, top):
    """benches/model_NAME.sp with the header, the netlist and the top put in."""
    text = (ROOT / "benches" / f"model_{name}.sp").read_text()
    text = (text.replace("$SIGNOFF_HEADER", env["SIGNOFF_HEADER"])
                .replace("$SIGNOFF_NETLIST", env["SIGNOFF_NETLIST"])
                .replace("$MODEL_TOP", str(top)))
    left = PLACEHOLDER.search(text)
    if left:
        raise BenchError(f"model_{name}.sp: {left.group(0)} is left in the deck")
    path = Path(run_dir) / f"model_{name}.sp"
    path.write_text(text)
    return path


def figures_of(text, names, source):
    """The `name = number` lines of an ngspice log; every one of names must be there, finite."""
    found = {}
    for line in text.splitlines():
        m = FIGURE_LINE.match(line.strip())
        if m:
            found[m.group(1)] = m.group(2)
    out = {}
    for name in names:
        if name not in found:
            raise BenchError(f"{source}: no figure {name}")
        try:
            value = float(found[name])
        except ValueError:
            raise BenchError(f"{source}: {name} = {found[name]}: not a number") from None
        if not math.isfinite(value):
            raise BenchError(f"{source}: {name} = {found[name]}: not finite")
        out[name] = value
    return out


def run_deck(name, run_dir, env, top):
    """Run one deck with ngspice in run_dir; its figures."""
    deck = write_deck(name, run_dir, env, top)
    log = Path(run_dir) / f"model_{name}.log"
    with open(log, "w") as out:
        rc = subprocess.run([NGSPICE, "-b", deck.name], cwd=run_dir, stdout=out,
                            stderr=subprocess.STDOUT).returncode
    text = log.read_text()
    if rc != 0:
        raise BenchError(f"{deck.name}: ngspice exited {rc} (see {log})")
    for marker in ("Error:", "simulation(s) aborted", "Transient solution failed"):
        if marker in text:
            raise BenchError(f"{deck.name}: '{marker}' in {log}")
    return figures_of(text, FIGURES[name], deck.name)


def channel_gain(path):
    """Settled gain of the transient in model_channel.dat over STEP_CYCLES, and its parts."""
    d = channel_measure.read_dat(path)
    level = 0.5 * np.max(d["clk"])
    rise, fall = channel_measure.crossings(d["time"], d["clk"], level)
    cycles = []
    for r0, r1 in zip(rise[:-1], rise[1:]):
        f = fall[(fall > r0) & (fall < r1)]
        if len(f) != 1:
            raise BenchError(f"{path}: {len(f)} falling clock edges in one cycle")
        cycles.append((r0, f[0], r1))
    if len(cycles) < max(STEP_CYCLES):
        raise BenchError(f"{path}: {len(cycles)} complete cycles, need {max(STEP_CYCLES)}")
    cyc = [cycles[k - 1] for k in STEP_CYCLES]
    vin = channel_measure.vin_k(d, cyc)
    vout = channel_measure.vout_k(d, cyc)
    held = channel_measure.vout_k(d, [cycles[HELD_CYCLE - 1]])[0]
    if abs(held - vout[0]) > HELD_SETTLED * abs(vout[0]):
        raise BenchError(f"{path}: cycle {HELD_CYCLE} read {held * 1e3:.4f} mV, cycle "
                         f"{STEP_CYCLES[0]} {vout[0] * 1e3:.4f} mV at the same input: the channel "
                         "has not settled from power-up in the judged cycles")
    t = np.array([r1 for _, _, r1 in cyc]) - channel_measure.SAMPLE_OFFSET_S
    vocm = 0.5 * (channel_measure.at(d, "outp", t) + channel_measure.at(d, "outn", t))
    if abs(vocm[1] - vocm[0]) > CM_SETTLED_V:
        raise BenchError(f"{path}: output CM {vocm[0]:.4f} V then {vocm[1]:.4f} V: "
                         "the common-mode loop has not settled in the judged cycles")
    return channel_measure.gain(vin, vout), vin, vout, vocm


def parameters(ota, loop, switches, temp_c):
    """The model's parameters from the block figures."""
    def chord(db):
        return 10.0 ** (db / 20.0)
    return model.Parameters(
        cs=ota["cs_ff"] * 1e-15,
        cf=ota["cf_ff"] * 1e-15,
        cp=ota["cp_ff"] * 1e-15,
        cout=ota["cout_ff"] * 1e-15,
        a0_chords={0.0: chord(ota["a0_db"]),
                   0.1: chord(ota["a0_p100_db"]), -0.1: chord(ota["a0_m100_db"]),
                   0.2: chord(ota["a0_p200_db"]), -0.2: chord(ota["a0_m200_db"])},
        f_cross=loop["ugf_diff_mhz"] * 1e6,
        r_s2=switches["s2_ron_ohm"],
        r_s6=switches["s6_ron_ohm"],
        i_slew=ota["islew_ua"] * 1e-6,
        temp_c=temp_c,
        vos_ota=ota["vos_uv"] * 1e-6,
    ).check()


def main():
    try:
        env = environment()
        run_dir = Path(env["SIGNOFF_DIR"])
        top = write_top(run_dir)
        ota = run_deck("ota", run_dir, env, top)
        loop = run_deck("loop", run_dir, env, top)
        switches = run_deck("switches", run_dir, env, top)
        p = parameters(ota, loop, switches, env["temp_c"])
        run_deck("channel", run_dir, env, top)
        g_tr, vin, vout, vocm = channel_gain(run_dir / "model_channel.dat")
        g_model = model.gain(p, STEP_LEVELS_V)
    except (BenchError, model.ModelError, channel_measure.MeasureError) as e:
        print(f"model.py: {e}", file=sys.stderr)
        return 1

    error_model = (g_model / model.GAIN_NOMINAL - 1.0) * 100.0
    error_tr = (g_tr / model.GAIN_NOMINAL - 1.0) * 100.0
    figures = {
        "gain_error_diff_pct": abs(error_model - error_tr),
        "gain_error_model_pct": error_model,
        "gain_error_transistors_pct": error_tr,
        "gain_model": g_model,
        "gain_transistors": g_tr,
        "a0_swing_db": 20.0 * math.log10(model.a0_effective(p, STEP_LEVELS_V)),
        "a0_db": ota["a0_db"],
        "beta": model.beta(p),
        "cs_cf": model.charge_gain(p),
        "cs_ff": ota["cs_ff"],
        "cf_ff": ota["cf_ff"],
        "cp_ff": ota["cp_ff"],
        "tau_ns": model.tau(p) * 1e9,
        "settling_error_ppm": 1e6 * float(np.max(
            model.settling_error(p, model.settled_output(p, STEP_LEVELS_V)))),
        "ugf_diff_mhz": loop["ugf_diff_mhz"],
        "s2_ron_ohm": switches["s2_ron_ohm"],
        "s6_ron_ohm": switches["s6_ron_ohm"],
        "islew_ua": ota["islew_ua"],
        "noise_uv": model.noise_rms(p) * 1e6,
        "offset_sys_uv": model.offset(p) * 1e6,
        "vocm_step": float(vocm[1]),
    }
    record = {"corner": env["SIGNOFF_CORNER"], "vin": vin.tolist(), "vout": vout.tolist(),
              "parameters": {k: v for k, v in vars(p).items() if k != "a0_chords"},
              "a0_chords": {str(k): v for k, v in p.a0_chords.items()}, "figures": figures}
    (run_dir / "model.json").write_text(json.dumps(record, indent=1) + "\n")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

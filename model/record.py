"""A long telemetry record through the model: a shunt drop read with its test-mode offset subtracted.

    python3 model/record.py MODEL_JSON [--samples N] [--png FILE]

MODEL_JSON is the model.json that benches/model.py writes in its run folder.
"""

import argparse
import json
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import snesense_model as model  # noqa: E402

SAMPLES = 100_000             # 50 ms at 2 MS/s
SEED = 20260101               # fixed: the record repeats
DROP_IDLE_V = 2e-3            # shunt drop with the core idle
DROP_PEAK_V = 24e-3           # shunt drop at the heaviest load, inside the +-25 mV input range
LOAD_MEAN_SAMPLES = 400       # mean length of one load level (0.2 ms)
VOS_OTA_V = 1.6e-3            # the die's OTA offset: about 3 x the ota_offset row's sigma (0.53 mV, tt, CI run of bf47d93)
TM_READINGS = 16              # test-mode readings averaged by the firmware


class RecordError(Exception):
    """Input that cannot give a record."""


def load_parameters(path):
    """The model's parameters from a model bench's model.json."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such file")
    try:
        data = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as e:
        raise RecordError(f"{path}: not JSON ({e})") from None
    for key in ("parameters", "a0_chords"):
        if not isinstance(data, dict) or not isinstance(data.get(key), dict):
            raise RecordError(f"{path}: not a model bench's model.json (no {key} map)")
    chords = {}
    for vout, a in data["a0_chords"].items():
        try:
            chords[float(vout)] = a
        except ValueError:
            raise RecordError(f"{path}: a0_chords {vout!r}: not an output voltage") from None
    fields = dict(data["parameters"])
    fields["a0_chords"] = chords
    try:
        p = model.Parameters(**fields)
    except TypeError as e:
        raise RecordError(f"{path}: not a model bench's model.json ({e})") from None
    try:
        return p.check(), data.get("corner", "")
    except model.ModelError as e:
        raise RecordError(f"{path}: {e}") from None


def shunt_drop(n, rng):
    """Load levels of random length and height between idle and peak, 5-sample edges (V)."""
    drop = np.empty(n)
    i = 0
    while i < n:
        length = 1 + int(rng.exponential(LOAD_MEAN_SAMPLES))
        drop[i:i + length] = rng.uniform(DROP_IDLE_V, DROP_PEAK_V)
        i += length
    edge = np.ones(5) / 5.0
    return np.convolve(drop, edge, mode="full")[:n]


def record(p, n, seed=SEED):
    """Shunt drop, firmware reading and residual (V), and the firmware's offset estimate (V)."""
    rng = np.random.default_rng(seed)
    sigma = model.noise_rms(p)
    p_die = model.Parameters(**{**vars(p), "vos_ota": VOS_OTA_V})
    vos = model.offset(p_die)

    test = model.output(p_die, vos + sigma * rng.standard_normal(TM_READINGS))
    offset_estimate = float(np.mean(test)) / model.GAIN_NOMINAL

    vin = shunt_drop(n, rng)
    vout = model.output(p_die, vin + vos + sigma * rng.standard_normal(n))
    reading = vout / model.GAIN_NOMINAL - offset_estimate
    return vin, reading, reading - vin, offset_estimate, vos


def figures(p, vin, residual, offset_estimate, vos):
    """The record's figures, in the order printed."""
    gain_part = (model.gain(p, np.array([DROP_IDLE_V, DROP_PEAK_V])) / model.GAIN_NOMINAL - 1.0)
    return {
        "samples": float(len(vin)),
        "offset_uv": vos * 1e6,
        "offset_left_uv": (vos - offset_estimate) * 1e6,
        "error_rms_uv": float(np.sqrt(np.mean(residual ** 2))) * 1e6,
        "error_max_uv": float(np.max(np.abs(residual))) * 1e6,
        "error_mean_uv": float(np.mean(residual)) * 1e6,
        "gain_error_pct": gain_part * 100.0,
        "noise_model_uv": model.noise_rms(p) * 1e6,
    }


def plot(vin, reading, residual, png, title):
    """The first 4000 samples, and the residual's histogram."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    k = min(len(vin), 4000)
    t_ms = np.arange(k) * model.T_CLOCK * 1e3
    fig, (a, b) = plt.subplots(1, 2, figsize=(8.0, 3.0), dpi=90,
                               gridspec_kw={"width_ratios": [2, 1]})
    a.plot(t_ms, vin[:k] * 1e3, lw=1.0, label="shunt drop")
    a.plot(t_ms, reading[:k] * 1e3, lw=0.6, alpha=0.7, label="reading, offset subtracted")
    a.set_xlabel("time (ms)")
    a.set_ylabel("mV")
    a.legend(fontsize=7, loc="lower right")
    a.grid(True, alpha=0.3)
    b.hist(residual * 1e6, bins=80, color="0.4")
    b.set_xlabel("reading - drop (uV)")
    b.set_ylabel("samples")
    b.grid(True, alpha=0.3)
    fig.suptitle(title, fontsize=9)
    fig.tight_layout()
    fig.savefig(png)
    plt.close(fig)


def main(argv=None):
    ap = argparse.ArgumentParser(description="a long telemetry record through the model")
    ap.add_argument("model_json", help="model.json of a model bench run")
    ap.add_argument("--samples", type=int, default=SAMPLES)
    ap.add_argument("--png", help="draw the record's start and its residual")
    a = ap.parse_args(argv)
    try:
        if a.samples < 2:
            raise RecordError(f"--samples {a.samples}: need at least 2")
        p, corner = load_parameters(a.model_json)
        vin, reading, residual, offset_estimate, vos = record(p, a.samples)
        fig = figures(p, vin, residual, offset_estimate, vos)
        if a.png:
            plot(vin, reading, residual, a.png,
                 f"model/record.py, {a.samples} samples, model parameters at {corner}")
    except (RecordError, model.ModelError) as e:
        print(f"record.py: {e}", file=sys.stderr)
        return 1
    for name, value in fig.items():
        if not math.isfinite(value):
            print(f"record.py: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""The noise bench's phi1 probe against the model's kT/C term at the same capacitances.

    python3 measure/noise.py [LOG]      (LOG default: $SIGNOFF_DIR/run.log; temperature $SIGNOFF_TEMP)
"""

import argparse
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model.snesense_model import ktc_rms  # noqa: E402

FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)\s*$")
NEEDED = ("cs_ff", "cf_ff", "cp_ff", "vn_phi1_q_uv")


def read_figures(text):
    """The noise deck's `name = number` lines; each needed figure once, as a finite positive number."""
    found = {}
    for line in text.splitlines():
        m = FIGURE.match(line)
        if m and m.group(1) in NEEDED:
            if m.group(1) in found:
                raise ValueError(f"{m.group(1)} printed twice")
            value = float(m.group(2))
            if not value > 0.0 or value == float("inf"):
                raise ValueError(f"{m.group(1)} = {m.group(2)}: not a positive number")
            found[m.group(1)] = value
    missing = [n for n in NEEDED if n not in found]
    if missing:
        raise ValueError(f"missing: {' '.join(missing)}")
    return found


def ktc_figures(fig, temp_c):
    """vn_ktc_model_uv from the measured capacitances, and the probe over it."""
    model_uv = ktc_rms(fig["cs_ff"] * 1e-15, fig["cf_ff"] * 1e-15, fig["cp_ff"] * 1e-15, temp_c) * 1e6
    return {"vn_ktc_model_uv": model_uv, "probe_over_ktc": fig["vn_phi1_q_uv"] / model_uv}


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("log", nargs="?")
    args = ap.parse_args(argv)
    log = Path(args.log) if args.log else Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    try:
        temp_c = float(os.environ["SIGNOFF_TEMP"])
        fig = read_figures(log.read_text())
        out = ktc_figures(fig, temp_c)
    except (OSError, KeyError, ValueError) as err:
        print(f"noise.py: {log}: {err}", file=sys.stderr)
        return 1
    for name, value in out.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

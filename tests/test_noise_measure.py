"""measure/noise.py on noise-deck logs with known answers."""

import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from measure import noise  # noqa: E402

SCRIPT = ROOT / "measure" / "noise.py"
LOG = """Circuit: * run at tt
vn_in_uv = 69.6
vn_phi2_uv = 38.8
vn_phi1_q_uv = {q}
cs_ff = {cs}
cf_ff = 500
cp_ff = 500
"""


def hand_uv(cs_f, ctot_f, temp_c):
    return math.sqrt(2 * 1.380649e-23 * (temp_c + 273.15) * ctot_f) / cs_f * 1e6


def run(tmp_path, text, temp="27"):
    log = tmp_path / "run.log"
    log.write_text(text)
    env = dict(os.environ, SIGNOFF_TEMP=temp)
    return subprocess.run([sys.executable, str(SCRIPT), str(log)], capture_output=True, text=True, env=env)


def figures(stdout):
    return {k: float(v) for k, v in (line.split(" = ") for line in stdout.splitlines())}


def test_known_answer(tmp_path):
    # 4 pF + 0.5 + 0.5 = 5 pF at 300.15 K: sqrt(2 k T 5p) / 4p = 50.89 uV
    r = run(tmp_path, LOG.format(q=61.07, cs=4000))
    assert r.returncode == 0, r.stderr
    f = figures(r.stdout)
    assert f["vn_ktc_model_uv"] == pytest.approx(hand_uv(4e-12, 5e-12, 27), rel=1e-4)
    assert f["vn_ktc_model_uv"] == pytest.approx(50.89, abs=0.01)
    assert f["probe_over_ktc"] == pytest.approx(1.2, abs=0.001)


def test_cs_doubled_is_not_a_factor_of_two_off(tmp_path):
    # Cs 8 pF: sqrt(2 k T 9p) / 8p = 34.14 uV, not half of 50.89
    f = figures(run(tmp_path, LOG.format(q=40, cs=8000)).stdout)
    assert f["vn_ktc_model_uv"] == pytest.approx(34.14, abs=0.01)


def test_temperature_is_read(tmp_path):
    cold = figures(run(tmp_path, LOG.format(q=50, cs=4000), temp="0").stdout)
    hot = figures(run(tmp_path, LOG.format(q=50, cs=4000), temp="100").stdout)
    assert hot["vn_ktc_model_uv"] / cold["vn_ktc_model_uv"] == pytest.approx(math.sqrt(373.15 / 273.15), rel=1e-4)


@pytest.mark.parametrize("text", [
    LOG.format(q=58, cs=4000).replace("cp_ff = 500\n", ""),
    LOG.format(q=58, cs="nan"),
    LOG.format(q=58, cs=-4000),
    LOG.format(q=58, cs=4000) + "cs_ff = 4000\n",
    "",
])
def test_garbled_log_fails(tmp_path, text):
    r = run(tmp_path, text)
    assert r.returncode != 0
    assert r.stdout == ""


def test_missing_log_or_temperature_fails(tmp_path):
    r = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.log")], capture_output=True, text=True,
                       env=dict(os.environ, SIGNOFF_TEMP="27"))
    assert r.returncode != 0
    env = {k: v for k, v in os.environ.items() if k != "SIGNOFF_TEMP"}
    (tmp_path / "run.log").write_text(LOG.format(q=58, cs=4000))
    r = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "run.log")], capture_output=True, text=True, env=env)
    assert r.returncode != 0


def test_reader_direct():
    f = noise.read_figures(LOG.format(q=58, cs=4000))
    assert f == {"cs_ff": 4000.0, "cf_ff": 500.0, "cp_ff": 500.0, "vn_phi1_q_uv": 58.0}

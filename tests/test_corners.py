"""doc/corners.py against made-up runs of make corners."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))
import corners  # noqa: E402

CONFIG = """
[[spec]]
name = "cm_step"
figure = "steps_cm.cm_step_pct"
max = 0.2
unit = "% of FS"

[[spec]]
name = "vdd_step"
figure = "steps_cm.vdd_step_pct"
max = 0.2
unit = "% of FS"

[[spec]]
name = "gain"
figure = "channel.gain"
min = 7.88
max = 8.12
"""


def make_runs(tmp_path, cm=None, skip=None, garble=None):
    """Runs of a steps_cm bench that prints both rows, at every corner and both input CMs; cm: {(corner, vincm): value}."""
    config = tmp_path / "snesense.toml"
    config.write_text(CONFIG)
    runs = tmp_path / "runs"
    spec = runs / "steps_cm" / "spec"
    spec.mkdir(parents=True)
    lines = ["row,where,value,unit,netlist"]
    for corner in corners.CORNERS:
        if corner == skip:
            continue
        for vincm in ("0.6", "1.0"):
            value = (cm or {}).get((corner, vincm), 0.05)
            lines.append(f"cm_step,{corner} vincm={vincm},{value},% of FS,extracted")
            lines.append(f"vdd_step,{corner} vincm={vincm},0.01,% of FS,extracted")
            folder = spec / "steps_cm" / f"{corner}_vincm_{vincm}"
            folder.mkdir(parents=True)
            log = ["steps.py output", f"cm_step_pct = {value}", "vdd_step_pct = 0.01"]
            log += [f"{c} = {-0.01 if 'fall' in c else 0.02}" for c in corners.CASES["steps_cm"]]
            if garble == (corner, vincm):
                log[-1] = log[-1].replace("0.0", "0.x")
            (folder / "post.log").write_text("\n".join(log) + "\n")
    (spec / "values.csv").write_text("\n".join(lines) + "\n")
    return runs, config


def test_rows_and_status(tmp_path):
    runs, config = make_runs(tmp_path, cm={("ss_cold", "0.6"): 0.25})
    lines = corners.table("steps_cm", runs, config)
    assert "| cm_step | <= 0.2 % of FS | ss_cold vincm=0.6 | 0.25 | missed |" in lines
    assert "| cm_step | <= 0.2 % of FS | ss_cold vincm=1.0 | 0.05 | met |" in lines
    assert "| vdd_step | <= 0.2 % of FS | ff_hot vincm=1.0 | 0.01 | met |" in lines
    assert sum("| cm_step |" in s for s in lines) == 10


def test_status_at_the_limit_both_sides(tmp_path):
    runs, config = make_runs(tmp_path, cm={("tt", "0.6"): 0.2, ("tt", "1.0"): 0.2001})
    lines = corners.table("steps_cm", runs, config)
    assert "| cm_step | <= 0.2 % of FS | tt vincm=0.6 | 0.2 | met |" in lines
    assert "| cm_step | <= 0.2 % of FS | tt vincm=1.0 | 0.2001 | missed |" in lines


def test_cases_signed(tmp_path):
    runs, config = make_runs(tmp_path)
    lines = corners.table("steps_cm", runs, config)
    row = [s for s in lines if s.startswith("| ff_cold vincm=0.6 |")]
    assert row == ["| ff_cold vincm=0.6 | +0.0200 | -0.0100 | +0.0200 | -0.0100 |"]


def test_window_limit_text():
    assert corners.limit_text(7.88, 8.12) == "7.88 .. 8.12"
    assert corners.limit_text(None, 0.2) == "<= 0.2"
    assert corners.limit_text(60, None) == ">= 60"
    assert corners.met(7.9, 7.88, 8.12) and not corners.met(8.2, 7.88, 8.12)
    assert not corners.met(7.8, 7.88, 8.12)


def test_missing_corner_fails(tmp_path):
    runs, config = make_runs(tmp_path, skip="ss_hot")
    with pytest.raises(corners.CornersError, match="no value at ss_hot"):
        corners.table("steps_cm", runs, config)


def test_missing_runs_fail(tmp_path):
    runs, config = make_runs(tmp_path)
    with pytest.raises(corners.CornersError, match="missing"):
        corners.table("steps_cm", tmp_path / "elsewhere", config)


def test_garbled_log_fails(tmp_path):
    runs, config = make_runs(tmp_path, garble=("tt", "1.0"))
    with pytest.raises(corners.CornersError, match="not a number|no cm_fall_phi1_pct"):
        corners.table("steps_cm", runs, config)


def test_no_row_for_bench_fails(tmp_path):
    runs, config = make_runs(tmp_path)
    with pytest.raises(corners.CornersError, match="no row"):
        corners.table("offset", runs, config)

"""doc/datasheet.py's readers on small reports with known answers."""

import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))
import datasheet  # noqa: E402


def write_run(tmp_path, notes=(), items=(), values="row,where,value,unit,netlist\n"):
    run = tmp_path / "run"
    (run / "spec").mkdir(parents=True)
    report = {"verdict": "PASS", "checks": {"spec": {"items": list(items), "notes": list(notes)}}}
    (run / "report.json").write_text(json.dumps(report))
    (run / "spec" / "values.csv").write_text(values)
    return run


def test_report_items_and_stretch_notes(tmp_path):
    run = write_run(tmp_path,
                    notes=["stretch row noise, missed on the schematic: 80.5 uV rms (at most 60) at ff_hot",
                           "stretch row psrr, met on the schematic: 43.8 dB (at least 40) at tt sample 5",
                           "offset_factor: a check of the topology"],
                    items=[{"name": "gain", "status": "pass", "text": "7.966 V/V at ss_hot"}])
    verdict, items = datasheet.read_report(run)
    assert verdict == "PASS"
    assert items["gain"] == ("pass", "7.966 V/V at ss_hot")
    assert items["noise"] == ("missed", "80.5 uV rms (at most 60) at ff_hot")
    assert items["psrr"] == ("met", "43.8 dB (at least 40) at tt sample 5")
    assert "offset_factor" not in items


def test_values_read_in_order(tmp_path):
    run = write_run(tmp_path, values="row,where,value,unit,netlist\n"
                    "gain,tt vincm=0.6,7.99,V/V,schematic\ngain,ss_hot vincm=1.0,7.966,V/V,schematic\n")
    vals = datasheet.read_values(run)
    assert [v[1] for v in vals["gain"]] == [7.99, 7.966]
    assert vals["gain"][1][0] == "ss_hot vincm=1.0"


def test_limit_text():
    assert datasheet.limit_text({"name": "a", "min": 7.88, "max": 8.12, "unit": "V/V"}) == "7.88 .. 8.12 V/V"
    assert datasheet.limit_text({"name": "a", "max": 200, "unit": "ns"}) == "<= 200 ns"
    assert datasheet.limit_text({"name": "a", "min": 60, "unit": "deg"}) == ">= 60 deg"
    with pytest.raises(ValueError):
        datasheet.limit_text({"name": "a"})


def test_missing_or_garbled_reports_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        datasheet.read_report(tmp_path / "none")
    run = write_run(tmp_path, values="row,where,value\ngain,tt,7.99\n")
    with pytest.raises(ValueError):
        datasheet.read_values(run)
    (run / "spec" / "values.csv").write_text("row,where,value,unit,netlist\ngain,tt,abc,V/V,schematic\n")
    with pytest.raises(ValueError):
        datasheet.read_values(run)
    (run / "report.json").write_text("{")
    with pytest.raises(json.JSONDecodeError):
        datasheet.read_report(run)


def test_printed_figures(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Circuit: x\noffset_mv = 0.4706\nnote = abc\ntm_gain_mv = -1.5e+02\n")
    assert datasheet.printed(log) == {"offset_mv": 0.4706, "tm_gain_mv": -150.0}


@pytest.mark.parametrize("rows", [
    "settling,ss_cold vincm=0.6,157.46,ns,layout\nsettling,tt vincm=0.6,98.2,ns,layout\n",
    "settling,tt vincm=0.6,98.2,ns,layout\nsettling,ss_cold vincm=0.6,157.46,ns,layout\n",
])
def test_worst_settling_in_either_order(tmp_path, rows):
    run = write_run(tmp_path, values="row,where,value,unit,netlist\n" + rows)
    assert datasheet.worst_settling(run)[:2] == ("ss_cold vincm=0.6", 157.46)


def test_worst_settling_missing_fails(tmp_path):
    run = write_run(tmp_path, values="row,where,value,unit,netlist\ngain,tt,7.99,V/V,layout\n")
    with pytest.raises(ValueError):
        datasheet.worst_settling(run)


def test_open_rows_from_pending(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("# open rows\n"
                       "snesense:spec:s1_stress  missed: 1.0071 VDD at ss_cold\n"
                       "snesense_core:spec:core_a0  an example of another configuration\n"
                       "snesense:faults  a key of another check\n")
    assert datasheet.open_rows("snesense", pending) == {"s1_stress"}
    assert datasheet.open_rows("snesense_core", pending) == {"core_a0"}
    assert datasheet.open_rows("snesense", tmp_path / "none") == set()

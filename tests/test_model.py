"""The model, the model bench's readers and the record, against hand-computed answers."""

import importlib.util
import json
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from measure import channel as channel_measure  # noqa: E402
from model import record  # noqa: E402
from model import snesense_model as model  # noqa: E402

CASES = json.loads((ROOT / "tests" / "cases" / "model_known.json").read_text())


def load_bench():
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


bench = load_bench()


def params(**changes):
    base = dict(CASES["base"])
    a0 = base.pop("a0")
    base["a0_chords"] = {v: a0 for v in (0.0, 0.1, -0.1, 0.2, -0.2)}
    base.update(changes)
    return model.Parameters(**base).check()


# settled gain

def test_gain_by_hand():
    case = CASES["gain"]
    p = params()
    assert model.beta(p) == pytest.approx(case["beta"], rel=1e-12)
    assert model.gain(p, case["vin"]) == pytest.approx(case["gain"], rel=1e-9)
    assert model.gain_error_pct(p, case["vin"]) == pytest.approx(case["gain_error_pct"], rel=1e-6)


def test_gain_error_is_negative_and_scales_with_cp():
    vin = CASES["gain"]["vin"]
    e1 = model.gain_error_pct(params(), vin)
    e2 = model.gain_error_pct(params(cp=5.5e-12), vin)
    assert e1 < 0
    # Ctot 5 pF -> 10 pF doubles 1 / (A beta)
    assert e2 / e1 == pytest.approx(2.0 * (1 + 1 / 100) / (1 + 2 / 100), rel=1e-6)


def test_settled_output_sign_and_charge():
    p = params()
    vout = model.settled_output(p, [0.025, -0.01])
    assert vout[0] > 0 and vout[1] < 0
    assert vout[0] == pytest.approx(-vout[1] * 2.5, rel=1e-9)
    residual = p.cs * 0.025 - p.cf * vout[0] - model.c_total(p) * model.ota_input(p, vout[0])
    assert abs(residual) < 1e-24


def test_ota_input_between_chords():
    case = CASES["chords"]
    chords = {float(k): v for k, v in case["a0_chords"].items()}
    p = params(a0_chords=chords)
    got = model.ota_input(p, case["vout"])
    assert got == pytest.approx(case["ota_input"], rel=1e-9)
    assert model.ota_input(p, -0.3) == pytest.approx(-3.5e-4, rel=1e-9)


def test_a0_effective_is_the_chord_for_a_symmetric_step():
    chords = {0.0: 4000.0, 0.1: 2000.0, -0.1: 2000.0, 0.2: 1000.0, -0.2: 3000.0}
    p = params(a0_chords=chords)
    vin = [-0.0252525, 0.0252525]
    vout = model.settled_output(p, vin)
    a = model.a0_effective(p, vin)
    expect = (vout[1] - vout[0]) / (model.ota_input(p, vout[1]) - model.ota_input(p, vout[0]))
    assert a == pytest.approx(expect, rel=1e-9)
    assert 1000.0 < a < 3000.0
    # the asymmetric chords, both orders
    q = params(a0_chords={0.0: 4000.0, 0.1: 2000.0, -0.1: 2000.0, 0.2: 3000.0, -0.2: 1000.0})
    assert model.gain(q, vin) == pytest.approx(model.gain(p, vin), rel=1e-9)


# settling

def test_settling_error_for_a_given_tau():
    case = CASES["settling"]
    p = params(f_cross=case["f_cross"])
    assert model.tau(p) == pytest.approx(case["tau"], rel=1e-9)
    assert model.settling_error(p, 0.01, case["t"]) == pytest.approx(case["error"], rel=1e-9)


def test_tau_with_switches():
    p = params(f_cross=CASES["settling"]["f_cross"], r_s2=CASES["switches"]["r_s2"],
               r_s6=CASES["switches"]["r_s6"])
    assert model.tau(p) == pytest.approx(CASES["switches"]["tau"], rel=1e-9)


def test_slewing():
    case = CASES["slewing"]
    p = params(f_cross=CASES["settling"]["f_cross"], i_slew=case["i_slew"])
    assert model.c_load(p) == pytest.approx(case["c_load"], rel=1e-12)
    for t, expect in zip(case["t"], case["error"]):
        assert model.settling_error(p, case["vout"], t) == pytest.approx(expect, rel=1e-9)
        assert model.settling_error(p, -case["vout"], t) == pytest.approx(expect, rel=1e-9)


def test_settling_lowers_the_gain():
    vin = CASES["gain"]["vin"]
    fast = params()
    slow = params(f_cross=1.0 / (2 * math.pi * 40e-9))
    ratio = model.gain(slow, vin) / model.gain(fast, vin)
    assert ratio == pytest.approx(1.0 - math.exp(-model.t_settle() / 40e-9), rel=1e-9)


# offset and noise

def test_noise_by_hand():
    assert model.noise_rms(params()) == pytest.approx(CASES["noise"]["noise_rms"], rel=1e-9)
    cold = model.noise_rms(params(temp_c=0.0))
    assert cold / model.noise_rms(params()) == pytest.approx(math.sqrt(273.15 / 300.15), rel=1e-9)


def test_offset_by_hand():
    case = CASES["offset"]
    p = params(vos_ota=case["vos_ota"], dq_inj=case["dq_inj"])
    assert model.offset(p) == pytest.approx(case["offset"], rel=1e-9)
    q = params(vos_ota=-case["vos_ota"], dq_inj=case["dq_inj"])
    assert model.offset(q) == pytest.approx(0.25e-3, rel=1e-9)
    assert model.offset(params(vos_ota=case["vos_ota"])) == pytest.approx(
        case["offset_vos_only"], rel=1e-9)
    assert model.offset(params(dq_inj=case["dq_inj"])) == pytest.approx(
        case["offset_dq_only"], rel=1e-9)
    assert model.offset(params()) == 0.0


@pytest.mark.parametrize("vos_ota, dq_inj", [(1e-3, 0.0), (-2e-3, 0.0), (0.0, 4e-15),
                                             (1e-3, -3e-15)])
def test_offset_nulls_the_charge_equation(vos_ota, dq_inj):
    # vout = 8 (vin + vos) is zero at vin = -vos: Cs vin = Cf 0 + Ctot (0 / A + vos_ota) + dq_inj
    p = params(vos_ota=vos_ota, dq_inj=dq_inj)
    vin = -model.offset(p)
    residual = p.cs * vin - model.c_total(p) * vos_ota - dq_inj
    assert abs(residual) < 1e-27
    assert abs(vin) > 1e-4


# bad parameters

@pytest.mark.parametrize("change", [
    {"cs": float("nan")}, {"cf": 0.0}, {"cp": -1e-15}, {"f_cross": float("inf")},
    {"r_s2": -1.0}, {"i_slew": 0.0}, {"temp_c": -300.0},
    {"a0_chords": {0.1: 1000.0, -0.1: 1000.0, 0.2: 1000.0}},
    {"a0_chords": {0.0: 1000.0, 0.1: float("nan"), -0.1: 1000.0}},
    {"a0_chords": {0.0: 1000.0, 0.1: 0.5, -0.1: 1000.0}},
])
def test_bad_parameters_fail(change):
    with pytest.raises(model.ModelError):
        params(**change)


def test_flat_inputs_give_no_gain():
    with pytest.raises(model.ModelError):
        model.gain(params(), [0.01, 0.01])


# the bench's readers

LOG = """Doing analysis at TEMP = 27.000000
vid0                =  8.213467e-12
a0_db = 79.838
cs_ff = 4002.03
"""


def test_figures_of_reads_echo_lines():
    got = bench.figures_of(LOG, ("a0_db", "cs_ff"), "ota")
    assert got == {"a0_db": 79.838, "cs_ff": 4002.03}


@pytest.mark.parametrize("text", [
    LOG.replace("cs_ff = 4002.03", ""),
    LOG.replace("4002.03", "4002.0.3"),
    LOG.replace("4002.03", "nan"),
    LOG.replace("cs_ff = 4002.03", "cs_ff = "),
    "",
])
def test_figures_of_fails_on_missing_or_garbled(text):
    with pytest.raises(bench.BenchError):
        bench.figures_of(text, ("a0_db", "cs_ff"), "ota")


def test_environment_must_be_set(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP",
                 "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(bench.BenchError):
        bench.environment()
    assert bench.main() == 1


def signoff_env(monkeypatch, tmp_path, temp="27"):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* tt\n")
    netlist.write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_TEMP", temp)
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")


def test_environment_garbled_temperature(monkeypatch, tmp_path):
    signoff_env(monkeypatch, tmp_path, temp="hot")
    with pytest.raises(bench.BenchError):
        bench.environment()


def test_decks_get_header_netlist_and_top(monkeypatch, tmp_path):
    signoff_env(monkeypatch, tmp_path)
    env = bench.environment()
    top = bench.write_top(tmp_path)
    assert ".include" not in top.read_text().lower()
    assert ".subckt snesense " in top.read_text()
    for name in bench.FIGURES:
        text = bench.write_deck(name, tmp_path, env, top).read_text()
        assert env["SIGNOFF_HEADER"] in text and env["SIGNOFF_NETLIST"] in text
        assert not bench.PLACEHOLDER.search(text)


def fake_ngspice(tmp_path, body):
    script = tmp_path / "fake_ngspice"
    script.write_text("#!/bin/sh\n" + body + "\n")
    script.chmod(0o755)
    return str(script)


def test_failed_simulation_fails(monkeypatch, tmp_path):
    signoff_env(monkeypatch, tmp_path)
    env = bench.environment()
    top = bench.write_top(tmp_path)
    good = "echo 'ugf_diff_mhz = 11.4'; echo 'pm_diff_deg = 89.3'"
    monkeypatch.setattr(bench, "NGSPICE", fake_ngspice(tmp_path, good))
    assert bench.run_deck("loop", tmp_path, env, top)["ugf_diff_mhz"] == 11.4
    monkeypatch.setattr(bench, "NGSPICE", fake_ngspice(tmp_path, good + "; exit 1"))
    with pytest.raises(bench.BenchError):
        bench.run_deck("loop", tmp_path, env, top)
    stopped = "echo 'Error: Transient op failed, timestep too small'; " + good
    monkeypatch.setattr(bench, "NGSPICE", fake_ngspice(tmp_path, stopped))
    with pytest.raises(bench.BenchError):
        bench.run_deck("loop", tmp_path, env, top)
    monkeypatch.setattr(bench, "NGSPICE", fake_ngspice(tmp_path, "echo 'pm_diff_deg = 89.3'"))
    with pytest.raises(bench.BenchError):
        bench.run_deck("loop", tmp_path, env, top)


# the channel's gain

T = 500e-9


def write_channel(path, vouts, vins, cms, gain_step=None):
    """A model_channel.dat: CLK high in phi1 from t = 0, each cycle's output settled by its end."""
    n_cycles = len(vouts)
    t = np.arange(0.0, (n_cycles + 0.02) * T, 0.5e-9)
    clk = np.where((t % T) < T / 2, 1.2, 0.0)
    k = np.minimum((t // T).astype(int), n_cycles - 1)
    vin = np.array(vins)[k]
    vout = np.where((t % T) < T / 2, 0.0, np.array(vouts)[k])
    cm = np.array(cms)[k]
    rows = np.column_stack([t, clk, cm + vout / 2, cm - vout / 2, 0.8 + vin / 2, 0.8 - vin / 2,
                            -3e-4 * np.ones_like(t)])
    with open(path, "w") as f:
        f.write("time v(clk) v(outp) v(outn) v(inp) v(inn) i(vdd)\n")
        for r in rows:
            f.write(" ".join(f"{x:.9e}" for x in r) + "\n")


# cycles 0 .. N0-1 at -25 mV (the last of them the first judged one), then two at +25 mV
N0 = bench.STEP_CYCLES[0] + 1
N = N0 + 2


def test_channel_gain_known(tmp_path):
    path = tmp_path / "model_channel.dat"
    vins = [-0.025] * N0 + [0.025, 0.025]
    vouts = [-0.2] * N0 + [0.1996, 0.1996]
    write_channel(path, vouts, vins, [0.6] * N)
    g, vin, vout, vocm = bench.channel_gain(path)
    assert g == pytest.approx((0.1996 + 0.2) / 0.05, rel=1e-6)
    assert vin == pytest.approx([-0.025, 0.025], rel=1e-6)


def test_channel_gain_swapped_step(tmp_path):
    path = tmp_path / "model_channel.dat"
    write_channel(path, [0.2] * N0 + [-0.1996] * 2, [0.025] * N0 + [-0.025] * 2, [0.6] * N)
    g, _, _, _ = bench.channel_gain(path)
    assert g == pytest.approx((0.1996 + 0.2) / 0.05, rel=1e-6)
    write_channel(path, [-0.2] * N0 + [-0.1996] * 2, [0.025] * N0 + [-0.025] * 2, [0.6] * N)
    g, _, _, _ = bench.channel_gain(path)
    assert g == pytest.approx(-0.008, rel=1e-6)


def test_channel_gain_unsettled_cm_fails(tmp_path):
    path = tmp_path / "model_channel.dat"
    write_channel(path, [-0.2] * N0 + [0.2] * 2, [-0.025] * N0 + [0.025] * 2,
                  [0.7 - 0.01 * k for k in range(N)])
    with pytest.raises(bench.BenchError):
        bench.channel_gain(path)


def test_channel_gain_unsettled_start_fails(tmp_path):
    path = tmp_path / "model_channel.dat"
    vins = [-0.025] * N0 + [0.025] * 2
    vouts = [-0.2] * N0 + [0.1996] * 2
    vouts[bench.HELD_CYCLE] = -0.2002
    write_channel(path, vouts, vins, [0.6] * N)
    with pytest.raises(bench.BenchError):
        bench.channel_gain(path)
    vouts[bench.HELD_CYCLE] = -0.20002
    write_channel(path, vouts, vins, [0.6] * N)
    g, _, _, _ = bench.channel_gain(path)
    assert g == pytest.approx((0.1996 + 0.2) / 0.05, rel=1e-6)


def test_channel_gain_missing_or_short(tmp_path):
    with pytest.raises(channel_measure.MeasureError):
        bench.channel_gain(tmp_path / "none.dat")
    path = tmp_path / "short.dat"
    write_channel(path, [-0.2, -0.2], [-0.025, -0.025], [0.6, 0.6])
    with pytest.raises(bench.BenchError):
        bench.channel_gain(path)
    path.write_text(path.read_text().replace("e-", "x-", 1))
    with pytest.raises(channel_measure.MeasureError):
        bench.channel_gain(path)


# the record

def write_model_json(path, p):
    data = {"corner": "tt",
            "parameters": {k: v for k, v in vars(p).items() if k != "a0_chords"},
            "a0_chords": {str(k): v for k, v in p.a0_chords.items()}}
    path.write_text(json.dumps(data))


def test_record_subtracts_the_offset(tmp_path):
    p = params(a0_chords={v: 1e9 for v in (0.0, 0.1, -0.1, 0.2, -0.2)})
    vin, reading, residual, estimate, vos = record.record(p, 20000)
    sigma = model.noise_rms(p)
    assert vos == pytest.approx(-record.VOS_OTA_V * 5 / 4, rel=1e-9)
    assert abs(estimate - vos) < 5 * sigma / math.sqrt(record.TM_READINGS)
    assert abs(np.mean(residual) - (vos - estimate)) < 5 * sigma / math.sqrt(len(vin))
    assert np.std(residual) == pytest.approx(sigma, rel=0.05)
    assert np.min(vin) >= 0 and np.max(vin) <= record.DROP_PEAK_V


def test_record_gain_error_shows_in_the_residual():
    p = params()
    vin, reading, residual, estimate, vos = record.record(p, 20000)
    expect = model.gain_error_pct(p, [0.0, 0.02]) / 100
    fit = np.polyfit(vin, residual, 1)[0]
    assert fit == pytest.approx(expect, rel=0.05)


def test_record_reads_model_json(tmp_path):
    path = tmp_path / "model.json"
    write_model_json(path, params())
    p, corner = record.load_parameters(path)
    assert corner == "tt" and p.cs == 4e-12 and p.a0_chords[0.2] == 1000.0
    out = tmp_path / "r.png"
    assert record.main([str(path), "--samples", "2000", "--png", str(out)]) == 0
    assert out.stat().st_size > 0


@pytest.mark.parametrize("text", ["", "{", '{"parameters": {}}', '{"a0_chords": {}}'])
def test_record_garbled_model_json_fails(tmp_path, text):
    path = tmp_path / "model.json"
    path.write_text(text)
    with pytest.raises(record.RecordError):
        record.load_parameters(path)
    assert record.main([str(path)]) == 1


def test_record_bad_values_fail(tmp_path):
    path = tmp_path / "model.json"
    write_model_json(path, params())
    data = json.loads(path.read_text())
    data["parameters"]["cs"] = -1.0
    path.write_text(json.dumps(data))
    with pytest.raises(record.RecordError):
        record.load_parameters(path)
    assert record.main([str(tmp_path / "missing.json")]) == 1


@pytest.mark.parametrize("where, key, value", [
    ("parameters", "cs", "4e-12"), ("parameters", "cf", None), ("parameters", "temp_c", True),
    ("parameters", "vos_ota", "1e-3"), ("parameters", "dq_inj", float("nan")),
    ("a0_chords", "0.1", "2000"), ("a0_chords", "x", 1000.0),
])
def test_record_bad_entry_is_a_clean_error(tmp_path, capsys, where, key, value):
    path = tmp_path / "model.json"
    write_model_json(path, params())
    data = json.loads(path.read_text())
    data[where][key] = value
    path.write_text(json.dumps(data))
    with pytest.raises(record.RecordError, match=key):
        record.load_parameters(path)
    capsys.readouterr()
    assert record.main([str(path)]) == 1
    err = capsys.readouterr().err
    assert err.count("\n") == 1 and key in err


@pytest.mark.parametrize("chords", [
    {"0.0": 1000.0, "0.1": 900.0, "0.2": 800.0},
    {"0.0": 1000.0, "-0.1": 900.0, "-0.2": 800.0},
    {"0.1": 900.0, "-0.1": 900.0, "0.2": 800.0, "-0.2": 800.0},
])
def test_record_chords_on_one_side_fail(tmp_path, chords):
    path = tmp_path / "model.json"
    write_model_json(path, params())
    data = json.loads(path.read_text())
    data["a0_chords"] = chords
    path.write_text(json.dumps(data))
    with pytest.raises(record.RecordError, match="a0_chords"):
        record.load_parameters(path)
    with pytest.raises(model.ModelError, match="a0_chords"):
        params(a0_chords={float(k): v for k, v in chords.items()})


@pytest.mark.parametrize("text", ["[]", '{"parameters": [], "a0_chords": {}}',
                                  '{"parameters": {}, "a0_chords": []}'])
def test_record_wrong_shapes_fail(tmp_path, text):
    path = tmp_path / "model.json"
    path.write_text(text)
    with pytest.raises(record.RecordError):
        record.load_parameters(path)


def test_record_command_string_parameter_exits_without_traceback(tmp_path):
    path = tmp_path / "model.json"
    write_model_json(path, params())
    data = json.loads(path.read_text())
    data["parameters"]["cs"] = "4e-12"
    path.write_text(json.dumps(data))
    run = subprocess.run([sys.executable, str(ROOT / "model" / "record.py"), str(path)],
                         capture_output=True, text=True)
    assert run.returncode == 1
    assert run.stderr.strip().splitlines() == [f"record.py: {path}: cs = '4e-12': not a number"]
    assert run.stdout == ""

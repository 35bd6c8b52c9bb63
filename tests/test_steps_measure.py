"""measure/steps.py against synthetic steps.dat files with known answers.

A record is a 2 MHz CLK (phi1 = high, 2 ns edges), a held differential input, the input common
mode and VDD as 5 ns ramps at given instants, and a differential output that holds one reading
a cycle (it changes 10 ns into phi1 and is read at the end of phi2).
"""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from measure import steps  # noqa: E402
from measure.channel import MeasureError  # noqa: E402

SCRIPT = ROOT / "measure" / "steps.py"
T = 500e-9
EDGE = 2e-9
T0 = 5e-9               # first rising edge of CLK
RAMP = 5e-9
VCLK = 1.2
VIN = 0.025
V_SETTLED = 0.2         # reading at a settled level
N = 34                  # complete cycles

# steps: (kind, first cycle that samples it, arrival); cycle k's phi1 starts at T0 + k T; as the
# bench, three cycles from a step's first sampling cycle to the next step's first reading
PLAN = [("cm", 5, "phi2"), ("cm", 9, "phi2"), ("cm", 12, "phi1"), ("cm", 15, "phi1"),
        ("vdd", 19, "phi2"), ("vdd", 23, "phi2"), ("vdd", 26, "phi1"), ("vdd", 29, "phi1")]
Z = [0.0] * len(PLAN)


def r_edge(k):
    return T0 + k * T + EDGE / 2


def f_edge(k):
    return r_edge(k) + T / 2


def step_time(k, where):
    """Start of a step that cycle k samples first: mid-phi2 of cycle k-1, or 100 ns before f_k."""
    return f_edge(k - 1) + T / 4 if where == "phi2" else f_edge(k) - 100e-9


def ramps(t, base, moves):
    """A level that ramps by each (instant, change) in RAMP."""
    v = np.full_like(t, base)
    for ts, dv in moves:
        v += dv * np.clip((t - ts) / RAMP, 0.0, 1.0)
    return v


def make_dat(path, errors, plan=PLAN, powerup=(0.0, 0.0), settle=None, pre=None, n=N,
             vdd_moves=None, cm_moves=None, vin_jump=None, columns=None, garble=None):
    """Write a steps.dat: `errors[i]` (V) is the excess of the first reading that samples after step i.

    powerup: excess of the two readings before the first step reaches one; settle: {step index:
    excess of the reading one cycle after its first sampling one}; pre: {step index: excess of
    the reading before its first sampling one, read in the phi2 that a phi2 step lands in};
    vin_jump: (cycle, dv) moves the held input.
    """
    t = np.unique(np.concatenate((np.arange(0.0, T0 + (n + 1) * T + 20e-9, 0.5e-9),
                                  [r_edge(k) + s for k in range(n + 2) for s in (-1e-9, 0.0)])))
    bp_t, bp_v = [0.0, T0], [0.0, 0.0]
    for k in range(n + 2):
        s = T0 + k * T
        bp_t += [s + EDGE, s + T / 2, s + T / 2 + EDGE, s + T]
        bp_v += [VCLK, VCLK, 0.0, 0.0]
    clk = np.interp(t, bp_t, bp_v)

    sign = {"cm": 1.0, "vdd": 1.0}
    cm_list, vdd_list = [], []
    for kind, k, where in plan:
        dv = 0.1 if kind == "cm" else 0.05
        move = (step_time(k, where), dv * sign[kind])
        (cm_list if kind == "cm" else vdd_list).append(move)
        sign[kind] = -sign[kind]
    cm = ramps(t, 0.6, cm_moves if cm_moves is not None else cm_list)
    vdd = ramps(t, 1.08, vdd_moves if vdd_moves is not None else vdd_list)

    reading = np.full(n + 1, V_SETTLED)
    first = plan[0][1] - (plan[0][2] == "phi2")
    reading[first - 2] += powerup[0]
    reading[first - 1] += powerup[1]
    for i, (_, k, _) in enumerate(plan):
        reading[k] += errors[i]
        if settle and i in settle:
            reading[k + 1] += settle[i]
        if pre and i in pre:
            reading[k - 1] += pre[i]
    vout = np.full_like(t, V_SETTLED)
    for k in range(n + 1):
        vout[t >= r_edge(k) + 10e-9] = reading[k]
    vin = np.full_like(t, VIN)
    if vin_jump:
        vin[t >= r_edge(vin_jump[0])] += vin_jump[1]

    cols = {"time": t, "v(clk)": clk, "v(outp)": 0.6 + vout / 2, "v(outn)": 0.6 - vout / 2,
            "v(inp)": cm + vin / 2, "v(inn)": cm - vin / 2, "v(vdd)": vdd}
    names = columns or list(cols)
    rows = np.column_stack([cols[c] for c in names])
    text = " ".join(names) + "\n" + "\n".join(" ".join(f"{x:.9e}" for x in r) for r in rows)
    if garble:
        lines = text.splitlines()
        lines[garble] = lines[garble].replace("e", "x", 1)
        text = "\n".join(lines)
    Path(path).write_text(text + "\n")
    return path


def figures(tmp_path, errors, **kw):
    return steps.figures(steps.read_dat(make_dat(tmp_path / "steps.dat", errors, **kw)))


def pct(v):
    return v / steps.FS_V * 100.0


# known answers

def test_known_errors(tmp_path):
    errors = [0.8e-3, -0.4e-3, 0.2e-3, -1.2e-3, 0.6e-3, 0.1e-3, 0.2e-3, -0.3e-3]
    f = figures(tmp_path, errors)
    assert f["cm_step_pct"] == pytest.approx(pct(1.2e-3), rel=1e-6)
    assert f["vdd_step_pct"] == pytest.approx(pct(0.6e-3), rel=1e-6)
    assert f["cm_rise_phi2_pct"] == pytest.approx(pct(0.8e-3), rel=1e-6)
    assert f["cm_fall_phi2_pct"] == pytest.approx(pct(-0.4e-3), rel=1e-6)
    assert f["cm_rise_phi1_pct"] == pytest.approx(pct(0.2e-3), rel=1e-6)
    assert f["cm_fall_phi1_pct"] == pytest.approx(pct(-1.2e-3), rel=1e-6)
    assert f["vdd_rise_phi2_pct"] == pytest.approx(pct(0.6e-3), rel=1e-6)
    assert f["vdd_fall_phi2_pct"] == pytest.approx(pct(0.1e-3), rel=1e-6)
    assert f["vdd_rise_phi1_pct"] == pytest.approx(pct(0.2e-3), rel=1e-6)
    assert f["vdd_fall_phi1_pct"] == pytest.approx(pct(-0.3e-3), rel=1e-6)


def test_no_error_reads_zero(tmp_path):
    f = figures(tmp_path, Z)
    assert f["cm_step_pct"] == pytest.approx(0.0, abs=1e-9)
    assert f["vdd_step_pct"] == pytest.approx(0.0, abs=1e-9)


def test_scale_is_full_scale(tmp_path):
    # 0.8 mV on 0.4 V is 0.2%: a factor of 2 in FS or a missing *100 shows
    f = figures(tmp_path, [0.8e-3] + Z[1:])
    assert f["cm_step_pct"] == pytest.approx(0.2, rel=1e-6)


@pytest.mark.parametrize("errors, cm_worst, vdd_worst", [
    ([0.3e-3, -0.5e-3, 0, 0, 0, 0, 0, 0], 0.5e-3, 0.0),
    ([-0.5e-3, 0.3e-3, 0, 0, 0, 0, 0, 0], 0.5e-3, 0.0),
    ([0, 0, 0, 0, 0, 0, 0.3e-3, -0.7e-3], 0.0, 0.7e-3),
    ([0, 0, 0, 0, 0, 0, -0.7e-3, 0.3e-3], 0.0, 0.7e-3),
])
def test_worst_in_both_orders(tmp_path, errors, cm_worst, vdd_worst):
    f = figures(tmp_path, errors)
    assert f["cm_step_pct"] == pytest.approx(pct(cm_worst), rel=1e-6, abs=1e-9)
    assert f["vdd_step_pct"] == pytest.approx(pct(vdd_worst), rel=1e-6, abs=1e-9)


def test_arrival_is_told_apart(tmp_path):
    # the same error on the first cm step, landing in phi2 or in phi1, goes to its own name
    plan = [("cm", 5, "phi1"), ("cm", 9, "phi2"), ("cm", 13, "phi2"), ("cm", 16, "phi1"),
            ("vdd", 20, "phi2"), ("vdd", 24, "phi2"), ("vdd", 27, "phi1"), ("vdd", 30, "phi1")]
    f = figures(tmp_path, [0.8e-3] + Z[1:], plan=plan)
    assert f["cm_rise_phi1_pct"] == pytest.approx(pct(0.8e-3), rel=1e-6)
    assert f["cm_rise_phi2_pct"] == pytest.approx(0.0, abs=1e-9)


def test_reference_is_the_settled_reading(tmp_path):
    # a reading still moving one cycle later does not count as the reference
    f = figures(tmp_path, [0.8e-3] + Z[1:], settle={0: 0.05e-3})
    assert f["cm_step_pct"] == pytest.approx(pct(0.8e-3), rel=1e-6)


def test_phi2_step_reaches_the_reading_it_lands_in(tmp_path):
    # a supply step in mid-phi2 moves the reading read at the end of that phi2
    f = figures(tmp_path, Z, pre={4: 0.6e-3})
    assert f["vdd_rise_phi2_pct"] == pytest.approx(pct(0.6e-3), rel=1e-6)
    assert f["vdd_step_pct"] == pytest.approx(pct(0.6e-3), rel=1e-6)
    assert f["cm_fall_phi1_pct"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("pre, first, worst", [
    (0.3e-3, -0.5e-3, -0.5e-3),
    (-0.5e-3, 0.3e-3, -0.5e-3),
])
def test_worst_of_the_two_readings_in_both_orders(tmp_path, pre, first, worst):
    errors = list(Z)
    errors[5] = first
    f = figures(tmp_path, errors, pre={5: pre})
    assert f["vdd_fall_phi2_pct"] == pytest.approx(pct(worst), rel=1e-6)


def test_next_step_does_not_move_the_reference(tmp_path):
    # the cm step before a phi2 supply step is judged against a reading the supply step has not
    # reached: 0.5 mV on the reading the supply step lands in leaves the cm figure at zero
    f = figures(tmp_path, Z, pre={4: 0.5e-3})
    assert f["cm_step_pct"] == pytest.approx(0.0, abs=1e-9)


# refusals

def test_refuses_unsettled_powerup(tmp_path):
    with pytest.raises(MeasureError, match="power-up"):
        figures(tmp_path, Z, powerup=(0.5e-3, 0.0))


def test_refuses_unsettled_step(tmp_path):
    with pytest.raises(MeasureError, match="not settled"):
        figures(tmp_path, Z, settle={0: 0.5e-3})


@pytest.mark.parametrize("second", [("cm", 7, "phi2"), ("cm", 8, "phi2"), ("cm", 7, "phi1")])
def test_refuses_steps_too_close(tmp_path, second):
    # three cycles from cycle 5 to the next step's first reading: a phi2 step sampled first in
    # cycle 8 reaches reading 7 and is one too close
    plan = [("cm", 5, "phi2"), second] + PLAN[2:]
    with pytest.raises(MeasureError, match="cycles before the next"):
        figures(tmp_path, Z, plan=plan)


def test_refuses_a_missing_case(tmp_path):
    two = [(step_time(19, "phi2"), 0.05), (step_time(23, "phi2"), -0.05)]
    with pytest.raises(MeasureError, match="vdd steps"):
        figures(tmp_path, Z, vdd_moves=two)


@pytest.mark.parametrize("kind", ["cm", "vdd"])
def test_one_kind_a_record(tmp_path, kind):
    # steps_cm and steps_vdd each step one kind: only its figures are printed
    plan = [p for p in PLAN if p[0] == kind]
    errors = [0.4e-3, 0, 0, 0]
    f = figures(tmp_path, errors, plan=plan)
    assert f[f"{kind}_step_pct"] == pytest.approx(pct(0.4e-3), rel=1e-6)
    assert not any(name.startswith("vdd" if kind == "cm" else "cm") for name in f)


def test_refuses_both_at_once(tmp_path):
    both = [(step_time(5, "phi2"), 0.05)]
    with pytest.raises(MeasureError, match="both stepped"):
        figures(tmp_path, Z, vdd_moves=both)


def test_refuses_moving_input(tmp_path):
    with pytest.raises(MeasureError, match="differential input moved"):
        figures(tmp_path, Z, vin_jump=(6, 2e-3))


def test_refuses_no_step(tmp_path):
    with pytest.raises(MeasureError, match="no step"):
        figures(tmp_path, Z, cm_moves=[], vdd_moves=[])


def test_missing_column_fails(tmp_path):
    cols = ["time", "v(clk)", "v(outp)", "v(outn)", "v(inp)", "v(inn)"]
    path = make_dat(tmp_path / "steps.dat", Z, columns=cols)
    with pytest.raises(MeasureError, match="v\\(vdd\\)"):
        steps.read_dat(path)


def test_script_fails_on_garbled_and_missing_input(tmp_path):
    bad = make_dat(tmp_path / "steps.dat", Z, garble=40)
    r = subprocess.run([sys.executable, str(SCRIPT), str(bad)], capture_output=True, text=True)
    assert r.returncode == 1 and "not numbers" in r.stderr
    r = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.dat")],
                       capture_output=True, text=True)
    assert r.returncode == 1 and "no such file" in r.stderr


def test_script_prints_figures(tmp_path):
    path = make_dat(tmp_path / "steps.dat", [0.8e-3, 0, 0, 0, 0.4e-3, 0, 0, 0])
    r = subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    lines = dict(line.split(" = ") for line in r.stdout.splitlines())
    assert float(lines["cm_step_pct"]) == pytest.approx(0.2, rel=1e-5)
    assert float(lines["vdd_step_pct"]) == pytest.approx(0.1, rel=1e-5)

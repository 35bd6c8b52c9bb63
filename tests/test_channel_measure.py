"""measure/channel.py against synthetic channel.dat files with known answers.

The generator writes what the channel bench writes (wrdata, a header of names, non-uniform
time points): a 2 MHz CLK with 2 ns edges (phi1 = high), an input staircase that changes in
the middle of phi2, an output reset to zero in phi1 that settles first-order in phi2 after a
delay, a per-cycle output common mode, and a supply current that depends on the phase.
A record is channel.WARMUP_CYCLES cycles of warm-up, then JUDGED cycles that are judged; every
per-cycle list is a warm-up prefix (cycles_of) followed by JUDGED entries.
"""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from measure import channel  # noqa: E402

SCRIPT = ROOT / "measure" / "channel.py"
T = 500e-9          # clock period
EDGE = 2e-9         # CLK rise and fall time
T_DELAY = 5e-9      # CLK's first rising edge starts here
VCLK = 1.2
W = channel.WARMUP_CYCLES
JUDGED = 8          # staircase levels after warm-up
N = W + JUDGED      # complete cycles in a record
FIRST = W           # first judged cycle
LAST = N - 1        # last judged cycle


def cycles_of(warm, judged):
    """A per-cycle list: W warm-up entries, then JUDGED entries.

    The warm-up is cycled from `warm`, and its last two entries are warm[-1]: a run settled
    from power-up, which the measurement requires.
    """
    assert len(judged) == JUDGED
    prefix = [warm[k % len(warm)] for k in range(W - 2)] + [warm[-1]] * 2
    return prefix + list(judged)


STAIRCASE = [-0.025, 0.025, -0.015, 0.015, -0.005, 0.020, 0.002, -0.020]
VIN = cycles_of([0.0, 0.010], STAIRCASE)
SMALL = W + STAIRCASE.index(0.002)      # the judged cycle with a step below JUDGE_MIN_V


def r_edge(k):
    """50% crossing of the k-th rising edge."""
    return T_DELAY + k * T + EDGE / 2


def f_edge(k):
    """50% crossing of the k-th falling edge."""
    return r_edge(k) + T / 2


def clock(t, n=N):
    """CLK over n cycles and one more rising edge: trapezoid, 50% duty at its 50% points."""
    bp_t, bp_v = [0.0, T_DELAY], [0.0, 0.0]
    for k in range(n + 1):
        s = T_DELAY + k * T
        bp_t += [s + EDGE, s + T / 2, s + T / 2 + EDGE, s + T]
        bp_v += [VCLK, VCLK, 0.0, 0.0]
    return np.interp(t, bp_t, bp_v), np.array(bp_t)


def make_dat(path, gain=7.90, vin=VIN, vos=0.003, err=None, tau=20e-9, delay=5e-9,
             vocm=None, i_phi1=300e-6, i_phi2=500e-6, i_warm=5e-3, invert_clk=False,
             swap_out=False, n=N, order=None, drop=None, seed=1):
    """Write a channel.dat; per-cycle lists (vin, err, tau, vocm) have one entry a cycle."""
    # non-uniform time points (seeded jitter) plus every corner of the piecewise-linear waves
    t_end = r_edge(n) + 20e-9
    rng = np.random.default_rng(seed)
    t = np.arange(0.0, t_end, 0.5e-9)
    t = t + rng.uniform(-0.2e-9, 0.2e-9, t.size)
    _, bp = clock(t, n)
    extra = [f_edge(k) + delay for k in range(n)] + [f_edge(k) + 125e-9 for k in range(n)]
    t = np.unique(np.clip(np.concatenate((t, bp, extra, [0.0, t_end])), 0.0, t_end))
    clk, _ = clock(t, n)
    err = err if err is not None else [0.0] * n
    taus = tau if isinstance(tau, (list, tuple)) else [tau] * n
    vocm = vocm if vocm is not None else [0.6] * n
    vin = list(vin)[:n] + [0.0] * max(0, n - len(vin))

    # input: vin[k] from mid-phi2 of cycle k-1 (5 ns ramp) through phi1 of cycle k
    it, iv = [0.0], [vin[0]]
    for k in range(1, n):
        s = f_edge(k - 1) + 125e-9
        it += [s, s + 5e-9]
        iv += [vin[k - 1], vin[k]]
    vdin = np.interp(t, it, iv)
    vincm = 0.8

    # output: phi1 resets to 0 (2 ns), phi2 settles to its target after `delay`
    vd = np.zeros_like(t)
    cm = np.full_like(t, vocm[0])
    for k in range(n):
        target = gain * vin[k] + vos + err[k]
        x = t - f_edge(k) - delay
        ph2 = (t >= f_edge(k)) & (t < r_edge(k + 1))
        vd[ph2] = np.where(x[ph2] > 0, target * (1 - np.exp(-x[ph2] / taus[k])), 0.0)
        ph1 = (t >= r_edge(k + 1)) & (t < f_edge(k + 1))
        vend = target * (1 - math.exp(-(r_edge(k + 1) - f_edge(k) - delay) / taus[k]))
        vd[ph1] = vend * np.exp(-(t[ph1] - r_edge(k + 1)) / 2e-9)
        cm[(t >= r_edge(k)) & (t < r_edge(k + 1))] = vocm[k]
    cm[t >= r_edge(n)] = vocm[n - 1]
    if swap_out:
        vd = -vd

    # supply current: i_phi1 while CLK is high, i_phi2 while low; i_warm more until 10 ns
    # before the first judged cycle
    idd = -(i_phi2 + (i_phi1 - i_phi2) * clk / VCLK)
    idd[t < r_edge(W) - 10e-9] -= i_warm
    if invert_clk:
        clk = VCLK - clk

    cols = {"time": t, "v(clk)": clk, "v(outp)": cm + vd / 2, "v(outn)": cm - vd / 2,
            "v(inp)": vincm + vdin / 2, "v(inn)": vincm - vdin / 2, "i(vdd)": idd}
    names = order or list(cols)
    names = [c for c in names if c != drop]
    a = np.column_stack([cols[c] for c in names])
    with open(path, "w") as f:
        f.write(" ".join(f"{c:<15}" for c in names) + "\n")
        for row in a:
            f.write(" ".join(f"{x: .8e}" for x in row) + "\n")
    return path


def measure(path):
    return channel.figures(channel.read_dat(path))


def run(*args, env=None):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True,
                          text=True, env=env)


def used(lst):
    return np.array(lst[W:N])


# gain and error

def test_gain_recovered(tmp_path):
    fig = measure(make_dat(tmp_path / "c.dat", gain=7.90))
    assert fig["gain"] == pytest.approx(7.90, abs=1e-4)


def test_gain_sign_follows_output(tmp_path):
    fig = measure(make_dat(tmp_path / "c.dat", gain=7.90, swap_out=True))
    assert fig["gain"] == pytest.approx(-7.90, abs=1e-4)


def expected_fs(err):
    e = used(err) - np.mean(used(err))
    return np.max(np.abs(e)) / 0.400 * 100


@pytest.mark.parametrize("err", [
    cycles_of([0], [0, 0, 0, 0.002, 0, 0, 0, 0]),   # one cycle 2 mV high: 1.75 mV after offset
    cycles_of([0], [0.002, 0, 0, 0, 0, 0, -0.003, 0]),        # the worst last
    cycles_of([0], [-0.003, 0, 0, 0, 0, 0, 0.002, 0]),        # the worst first
    cycles_of([0.05, -0.05], [0, 0, 0, 0, 0, 0.001, 0, 0]),   # warm-up errors are not judged
])
def test_fs_error_known(tmp_path, err):
    fig = measure(make_dat(tmp_path / "c.dat", gain=8.0, err=err, tau=10e-9))
    assert fig["fs_error_pct"] == pytest.approx(expected_fs(err), abs=1e-3)


def test_fs_error_one_cycle_value(tmp_path):
    err = cycles_of([0], [0, 0, 0, 0.002, 0, 0, 0, 0])
    fig = measure(make_dat(tmp_path / "c.dat", gain=8.0, err=err, tau=10e-9))
    assert fig["fs_error_pct"] == pytest.approx((0.002 - 0.002 / JUDGED) / 0.4 * 100,
                                                abs=1e-3)


def test_fs_error_gain_error(tmp_path):
    """Gain 7.90 leaves (8 - 7.90) x vin after the offset is removed: worst at 25 mV."""
    fig = measure(make_dat(tmp_path / "c.dat", gain=7.90, tau=10e-9))
    r = (7.90 - 8.0) * used(VIN)
    assert fig["fs_error_pct"] == pytest.approx(np.max(np.abs(r - r.mean())) / 0.4 * 100,
                                                abs=1e-3)


# settling

def settle_exact(tau, delay):
    """First order from f_k + delay: where |v - v_final| = 1e-3 |v_final|, end at r - 1 ns."""
    e = math.exp(-(T / 2 - 1e-9 - delay) / tau)
    return delay + -tau * math.log(1e-3 * (1 - e) + e)


def test_settle_first_order(tmp_path):
    tau, delay = 20e-9, 5e-9
    fig = measure(make_dat(tmp_path / "c.dat", tau=tau, delay=delay))
    assert fig["settle_ns"] == pytest.approx((tau * math.log(1000) + delay) * 1e9, abs=1.0)
    assert fig["settle_ns"] == pytest.approx(settle_exact(tau, delay) * 1e9, abs=0.05)


@pytest.mark.parametrize("slow", [FIRST, LAST], ids=["first_judged", "last"])
def test_settle_worst_in_either_order(tmp_path, slow):
    assert abs(VIN[slow]) >= 0.010                  # judged: |vin| >= 10 mV
    taus = [15e-9] * N
    taus[slow] = 25e-9
    fig = measure(make_dat(tmp_path / "c.dat", tau=taus, delay=5e-9))
    assert fig["settle_ns"] == pytest.approx(settle_exact(25e-9, 5e-9) * 1e9, abs=0.05)


def test_settle_small_steps_not_judged(tmp_path):
    assert abs(7.90 * VIN[SMALL] + 0.003) < channel.JUDGE_MIN_V    # vin 2 mV: |vout| 19 mV
    taus = [15e-9] * N
    taus[SMALL] = 40e-9
    fig = measure(make_dat(tmp_path / "c.dat", tau=taus, delay=5e-9))
    assert fig["settle_ns"] == pytest.approx(settle_exact(15e-9, 5e-9) * 1e9, abs=0.05)


def test_swapped_clock_is_not_accepted(tmp_path):
    """An inverted CLK reads the output at the end of phi1 (reset): no valid answer."""
    path = make_dat(tmp_path / "c.dat", gain=7.90, invert_clk=True)
    try:
        fig = measure(path)
    except channel.MeasureError:
        return
    assert abs(fig["gain"] - 7.90) > 0.5


# output common mode

WARM_CM = [0.30, 0.90]      # warm-up: farther from 0.6 V than any judged cycle, not judged


@pytest.mark.parametrize("cms, worst", [
    (cycles_of(WARM_CM, [0.570, 0.610, 0.605, 0.595, 0.610, 0.612, 0.590, 0.620]), 0.570),
    (cycles_of(WARM_CM, [0.620, 0.610, 0.605, 0.595, 0.610, 0.612, 0.590, 0.570]), 0.570),
    (cycles_of(WARM_CM, [0.630, 0.590, 0.605, 0.595, 0.610, 0.612, 0.590, 0.585]), 0.630),
    (cycles_of(WARM_CM, [0.585, 0.590, 0.605, 0.595, 0.610, 0.612, 0.590, 0.630]), 0.630),
], ids=["below_first", "below_last", "above_first", "above_last"])
def test_vocm_worst(tmp_path, cms, worst):
    fig = measure(make_dat(tmp_path / "c.dat", vocm=cms))
    assert fig["vocm"] == pytest.approx(worst, abs=1e-6)


# settled from power-up

def test_powerup_drift_known(tmp_path):
    """The last warm-up reading 0.1 mV above the one before: +0.1 mV, accepted."""
    err = cycles_of([0.0], [0.0] * JUDGED)
    err[W - 1] += 0.1e-3
    fig = measure(make_dat(tmp_path / "c.dat", err=err, tau=10e-9))
    assert fig["powerup_drift_mv"] == pytest.approx(0.1, abs=1e-3)
    err[W - 1] -= 0.2e-3
    fig = measure(make_dat(tmp_path / "c.dat", err=err, tau=10e-9))
    assert fig["powerup_drift_mv"] == pytest.approx(-0.1, abs=1e-3)


@pytest.mark.parametrize("which", [-2, -1], ids=["earlier", "later"])
def test_unsettled_powerup_refused(tmp_path, which):
    """0.5 mV apart (above 0.05% of FS) in either cycle: the run is refused."""
    err = cycles_of([0.0], [0.0] * JUDGED)
    err[W + which] += 0.5e-3
    with pytest.raises(channel.MeasureError, match="not settled from power-up"):
        measure(make_dat(tmp_path / "c.dat", err=err, tau=10e-9))


def test_warmup_inputs_must_match(tmp_path):
    vin = list(VIN)
    vin[W - 1] += 0.005
    with pytest.raises(channel.MeasureError, match="different inputs"):
        measure(make_dat(tmp_path / "c.dat", vin=vin, tau=10e-9))


# supply current

def test_idd_known(tmp_path):
    """300 uA in phi1, 500 uA in phi2, 50% duty: 400 uA; the 5 mA warm-up is left out."""
    fig = measure(make_dat(tmp_path / "c.dat", i_phi1=300e-6, i_phi2=500e-6, i_warm=5e-3))
    assert fig["idd_ua"] == pytest.approx(400.0, abs=0.1)


# reading

def test_columns_by_name(tmp_path):
    a = measure(make_dat(tmp_path / "a.dat"))
    order = ["time", "i(vdd)", "v(inn)", "v(outn)", "v(clk)", "v(inp)", "v(outp)"]
    b = measure(make_dat(tmp_path / "b.dat", order=order))
    assert a == b


def test_script_prints_the_figures(tmp_path):
    make_dat(tmp_path / "channel.dat")
    r = run(env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})
    assert r.returncode == 0, r.stderr
    lines = r.stdout.splitlines()
    assert [s.split(" = ")[0] for s in lines] == ["fs_error_pct", "gain", "settle_ns",
                                                  "vocm", "idd_ua", "powerup_drift_mv"]
    values = dict((k, float(v)) for k, v in (s.split(" = ") for s in lines))
    assert values["gain"] == pytest.approx(7.90, abs=1e-4)


def test_png(tmp_path):
    pytest.importorskip("matplotlib")
    path = make_dat(tmp_path / "channel.dat")
    r = run(path, "--png", tmp_path / "channel.png")
    assert r.returncode == 0, r.stderr
    assert (tmp_path / "channel.png").stat().st_size > 1000


def garble(path, line, text):
    lines = path.read_text().splitlines()
    lines[line] = text
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("case", ["missing_file", "missing_column", "garbled_row", "short_row",
                                  "too_few_cycles", "no_judged_cycle", "empty"])
def test_bad_input_fails(tmp_path, case):
    p = tmp_path / "channel.dat"
    if case == "missing_column":
        make_dat(p, drop="i(vdd)")
    elif case == "garbled_row":
        garble(make_dat(p), 500, " 2.49e-07  1.2  0.61  0.59  0.80x  0.80  -3.0e-04")
    elif case == "short_row":
        garble(make_dat(p), 500, " 2.49e-07  1.2  0.61  0.59  0.80")
    elif case == "too_few_cycles":
        make_dat(p, n=W + channel.MIN_CYCLES - 1)       # one judged cycle short
    elif case == "no_judged_cycle":
        make_dat(p, vin=[0.001] * N, vos=0.0)
    elif case == "empty":
        p.write_text("")
    r = run(p)
    assert r.returncode != 0
    assert r.stdout == ""
    assert r.stderr.startswith("channel.py: ")

"""flow/figures.py on reports of real runs (tests/cases/flow_*) with known answers, and on broken copies.

flow_route_clean and flow_sta_* are flow/run.sh's own outputs. flow_route_1 and flow_route_32 are
detailed_route on the same run's 5_1_grt.odb, stopped after iteration 1 and iteration 0.
"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))
import figures  # noqa: E402

SCRIPT = ROOT / "flow" / "figures.py"
CASES = ROOT / "tests" / "cases"


def case(name):
    return (CASES / name).read_text()


# route violations

@pytest.mark.parametrize("name, count", [("clean", 0), ("1", 1), ("32", 32)])
def test_route_known(name, count):
    log = case(f"flow_route_{name}.log")
    report = case(f"flow_route_{name}.rpt")
    assert figures.route_violations(log, report) == count


def test_route_takes_the_last_count_not_the_least():
    log = case("flow_route_1.log")
    rising = log.replace("Number of violations = 32.", "Number of violations = 0.")
    assert figures.route_violations(rising, case("flow_route_1.rpt")) == 1
    falling = log.replace("Number of violations = 1.", "Number of violations = 0.")
    assert figures.route_violations(falling, "") == 0


def test_route_report_disagrees_with_log():
    with pytest.raises(figures.FlowError, match="lists 0 violations, the log counts 1"):
        figures.route_violations(case("flow_route_1.log"), "")
    with pytest.raises(figures.FlowError, match="lists 32 violations, the log counts 0"):
        figures.route_violations(case("flow_route_clean.log"), case("flow_route_32.rpt"))


def test_route_unfinished_or_uncounted():
    log = case("flow_route_clean.log")
    with pytest.raises(figures.FlowError, match="did not complete"):
        figures.route_violations(log.replace("Complete detail routing", "Start detail routing"), "")
    with pytest.raises(figures.FlowError, match="no violation count"):
        figures.route_violations(log.replace("Number of violations", "violations"), "")


def test_route_report_garbled():
    report = case("flow_route_32.rpt")
    with pytest.raises(figures.FlowError, match="line 2"):
        figures.route_violations(case("flow_route_32.log"), report.replace("\tsrcs:", "srcs:", 1))
    cut = "\n".join(report.splitlines()[:-1])
    with pytest.raises(figures.FlowError, match="cut short"):
        figures.route_violations(case("flow_route_32.log"), cut)


# sign-off slacks

@pytest.mark.parametrize("corner, setup, hold", [("slow", 3.6592, 0.4068), ("fast", 4.2418, 0.1104)])
def test_slack_known(corner, setup, hold):
    assert figures.worst_slacks(case(f"flow_sta_{corner}.rpt")) == (setup, hold)


def test_slack_negative_keeps_its_sign():
    report = case("flow_sta_fast.rpt").replace("worst slack min 0.1104", "worst slack min -0.0520")
    assert figures.worst_slacks(report) == (4.2418, -0.0520)


def test_slack_lines_in_either_order():
    report = case("flow_sta_slow.rpt")
    swapped = report.replace("worst slack max 3.6592\nworst slack min 0.4068",
                             "worst slack min 0.4068\nworst slack max 3.6592")
    assert swapped != report
    assert figures.worst_slacks(swapped) == (3.6592, 0.4068)


@pytest.mark.parametrize("old, new, message", [
    ("worst slack min 0.4068\n", "", "setup or hold slack missing"),
    ("worst slack max 3.6592", "worst slack max INF", "no constrained path"),
    ("worst slack max 3.6592", "worst slack max 3.6x92", "unreadable slack"),
    ("worst slack min 0.4068", "worst slack max 0.4068", "unexpected"),
    ("== worst\n", "", "no worst section"),
    (" time 1ns", " time 1ps", "not in ns"),
    ("== check_setup\n", "== check_setup\nWarning: There is 1 unconstrained endpoint.\n", "check_setup"),
    ("Found 0 unannotated drivers.", "Found 3 unannotated drivers.", "parasitics"),
    ("== units\n", "Error: sta.tcl, 9 cannot read file 6_final.spef.\n== units\n", "error"),
])
def test_slack_garbled(old, new, message):
    report = case("flow_sta_slow.rpt")
    assert old in report
    with pytest.raises(figures.FlowError, match=message):
        figures.worst_slacks(report.replace(old, new))


# the command

def run(tmp_path, **files):
    paths = {
        "route-log": CASES / "flow_route_1.log",
        "route-report": CASES / "flow_route_1.rpt",
        "slow": CASES / "flow_sta_slow.rpt",
        "fast": CASES / "flow_sta_fast.rpt",
    }
    paths.update(files)
    args = [f"--{key}={value}" for key, value in paths.items()]
    return subprocess.run([sys.executable, str(SCRIPT), *args], capture_output=True, text=True)


def test_command_prints_figures(tmp_path):
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [
        "route_violations = 1",
        "setup_slack_slow_ns = 3.6592",
        "hold_slack_slow_ns = 0.4068",
        "setup_slack_fast_ns = 4.2418",
        "hold_slack_fast_ns = 0.1104",
    ]


def test_command_missing_report_fails(tmp_path):
    result = run(tmp_path, **{"route-report": tmp_path / "5_route_drc.rpt"})
    assert result.returncode != 0
    assert result.stdout == ""
    assert "5_route_drc.rpt" in result.stderr

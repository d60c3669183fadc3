import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

from flow_figures import FlowError, corner_slacks, figures, route_violations  # noqa: E402


def case(name):
    return str(CASES / name)


def test_negative_and_positive_slacks_are_read_as_printed():
    found = figures(case("flow_slow.rpt"), case("flow_fast.rpt"), case("flow_route.json"))
    assert found == {
        "setup_slack_slow_ns": -0.215,
        "hold_slack_slow_ns": 0.084,
        "setup_slack_fast_ns": 14.4308,
        "hold_slack_fast_ns": 0.1179,
        "route_violations": 3,
    }


def test_garbled_slack_fails():
    with pytest.raises(FlowError, match="not a number"):
        corner_slacks(Path(case("flow_garbled.rpt")).read_text(), "slow")


def test_missing_hold_line_fails():
    with pytest.raises(FlowError, match="worst slack min"):
        corner_slacks(Path(case("flow_truncated.rpt")).read_text(), "fast")


def test_report_of_the_other_corner_fails():
    with pytest.raises(FlowError, match="corner"):
        figures(case("flow_fast.rpt"), case("flow_fast.rpt"), case("flow_route.json"))


def test_unconstrained_design_fails():
    with pytest.raises(FlowError, match="no constrained path"):
        corner_slacks("corner slow\nworst slack max INF\nworst slack min INF\n", "slow")


def test_missing_route_count_fails():
    with pytest.raises(FlowError, match="drc_errors"):
        route_violations(Path(case("flow_route_missing.json")).read_text())


def test_missing_report_fails_and_prints_no_figure():
    run = subprocess.run([sys.executable, str(ROOT / "scripts" / "flow_figures.py"), case("flow_slow.rpt"),
                          case("no_such_report.rpt"), case("flow_route.json")], capture_output=True, text=True)
    assert run.returncode != 0
    assert run.stdout == ""
    assert "no_such_report.rpt" in run.stderr

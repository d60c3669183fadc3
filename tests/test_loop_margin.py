import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import loop_margin  # noqa: E402
from samples import BadSamples  # noqa: E402


def loop(name):
    return loop_margin.read(CASES / name)


def test_sixty_degree_loop():
    hertz, degrees, low = loop_margin.margin(loop("loop_60deg.txt"))
    assert degrees == pytest.approx(60, abs=0.3)
    assert hertz == pytest.approx(8.660e6, rel=0.01)
    assert low == pytest.approx(80, abs=0.1)


def test_forty_five_degree_loop():
    hertz, degrees, _ = loop_margin.margin(loop("loop_45deg.txt"))
    assert degrees == pytest.approx(45, abs=0.3)
    assert hertz == pytest.approx(7.071e6, rel=0.01)


def test_positive_feedback_is_refused():
    with pytest.raises(BadSamples):
        loop_margin.margin(loop("loop_positive_feedback.txt"))


def test_loop_that_never_crosses_is_refused():
    with pytest.raises(BadSamples):
        loop_margin.margin(loop("loop_no_crossing.txt"))


@pytest.mark.parametrize("name", ["loop_short.txt", "loop_garbled.txt", "no_such_loop.txt"])
def test_bad_input_is_refused(name):
    with pytest.raises(BadSamples):
        loop(name)


def every_loop(worse):
    loops = {name: loop("loop_60deg.txt") for name in loop_margin.LOOPS}
    loops[worse] = loop("loop_45deg.txt")
    return loop_margin.figures(loops)


@pytest.mark.parametrize("worse", ["s1bnn", "s7bpp"])
def test_worst_booster_is_found_wherever_it_is(worse):
    found = every_loop(worse)
    assert found["pm_boost_min_deg"] == pytest.approx(45, abs=0.3)
    assert found["pm_min_deg"] == pytest.approx(45, abs=0.3)
    assert found["pm_s7_deg"] == pytest.approx(60, abs=0.3)


@pytest.mark.parametrize("worse", ["s1d", "s7c"])
def test_worst_of_every_loop_is_found_wherever_it_is(worse):
    found = every_loop(worse)
    assert found["pm_min_deg"] == pytest.approx(45, abs=0.3)
    assert found["pm_boost_min_deg"] == pytest.approx(60, abs=0.3)


def test_missing_loop_is_refused():
    loops = {name: loop("loop_60deg.txt") for name in loop_margin.LOOPS[1:]}
    with pytest.raises(BadSamples):
        loop_margin.figures(loops)


def test_post_script_fails_without_its_files(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "loop_margin.py")],
                          env={**os.environ, "SIGNOFF_DIR": str(tmp_path)}, capture_output=True, text=True)
    assert done.returncode != 0 and "pm_min_deg" not in done.stdout


def test_post_script_prints_figures(tmp_path):
    for name in loop_margin.LOOPS:
        (tmp_path / f"loop_{name}.txt").write_text((CASES / "loop_60deg.txt").read_text())
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "loop_margin.py")],
                          env={**os.environ, "SIGNOFF_DIR": str(tmp_path)}, capture_output=True, text=True, check=True)
    assert "pm_min_deg = 59.99" in done.stdout

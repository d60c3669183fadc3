import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import backend_codes  # noqa: E402
import ramp_fit  # noqa: E402
from samples import BadSamples, read  # noqa: E402


def ramp(name):
    return ramp_fit.figures(read(CASES / name, 64))


def backend(name):
    return backend_codes.figures(read(CASES / name, 64))


def test_ideal_ramp_sits_half_an_lsb_off_its_line():
    found = ramp("ramp_ideal.txt")
    assert found["fit_err_lsb"] < 1e-6
    assert found["slope_err_pct"] < 1e-3
    assert found["ramp_reversals"] == 0


def test_bump_of_three_codes_is_seen():
    assert 2.9 < ramp("ramp_bump.txt")["fit_err_lsb"] < 3.0


def test_dead_converter_fails_on_slope():
    found = ramp("ramp_dead.txt")
    assert found["fit_err_lsb"] == 0
    assert found["slope_err_pct"] == pytest.approx(100)


def test_inverted_converter_fails_on_slope_and_reversals():
    found = ramp("ramp_inverted.txt")
    assert found["slope_err_pct"] == pytest.approx(200, rel=1e-3)
    assert found["ramp_reversals"] == 63


def test_half_gain_is_half_the_slope():
    assert ramp("ramp_half.txt")["slope_err_pct"] == pytest.approx(50, abs=0.5)


@pytest.mark.parametrize("name", ["ramp_short.txt", "ramp_garbled.txt", "no_such_file.txt"])
def test_bad_input_is_refused(name):
    with pytest.raises(BadSamples):
        read(CASES / name, 64)


def test_post_script_fails_without_its_file(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "ramp_fit.py")], env={**os.environ, "SIGNOFF_DIR": str(tmp_path)},
                          capture_output=True, text=True)
    assert done.returncode != 0 and "fit_err_lsb" not in done.stdout


def test_post_script_prints_figures(tmp_path):
    (tmp_path / "ramp_samples.txt").write_text((CASES / "ramp_bump.txt").read_text())
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "ramp_fit.py")], env={**os.environ, "SIGNOFF_DIR": str(tmp_path)},
                          capture_output=True, text=True, check=True)
    assert "fit_err_lsb = 2.9" in done.stdout


def test_ideal_back_end():
    assert backend("backend_ideal.txt") == {"reversals": 0, "missing_codes": 0, "transition_err_mv": 0}


def test_stuck_extra_comparator_is_caught():
    found = backend("backend_stuck_b8.txt")
    assert found["reversals"] == 0
    assert found["missing_codes"] == 1
    assert found["transition_err_mv"] > 90


def test_late_transition_is_measured():
    found = backend("backend_late.txt")
    assert found["missing_codes"] == 0
    # the last misplaced sample sits at 22.08 mV, the grid's nearest point below 30 mV
    assert found["transition_err_mv"] == pytest.approx(22.075, abs=0.01)


def test_reversal_is_counted():
    found = backend("backend_reversal.txt")
    assert found["reversals"] == 1


def test_backend_worst_is_the_larger_either_way():
    rows = read(CASES / "backend_ideal.txt", 64)
    early = [(x, code + (-0.21 < x < -0.2)) for x, code in rows]
    late = [(x, code - (0.0 < x < 0.02)) for x, code in rows]
    both = [(x, code + (-0.21 < x < -0.2) - (0.0 < x < 0.02)) for x, code in rows]
    first, second = backend_codes.figures(early), backend_codes.figures(late)
    assert first["transition_err_mv"] != second["transition_err_mv"]
    assert backend_codes.figures(both)["transition_err_mv"] == max(first["transition_err_mv"], second["transition_err_mv"])


def test_falling_backend_ramp_is_refused():
    rows = read(CASES / "backend_ideal.txt", 64)
    with pytest.raises(BadSamples):
        backend_codes.figures(rows[::-1])

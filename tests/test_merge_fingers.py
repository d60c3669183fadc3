import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))

import merge_fingers  # noqa: E402


def merged():
    text, counts = merge_fingers.merge((CASES / "pex_fingers.spice").read_text())
    devices = {line.split()[0]: line for line in text.splitlines() if line.startswith("X")}
    return devices, counts, text


def params(line):
    return dict(word.split("=", 1) for word in line.split()[6:])


def test_parallel_fingers_become_one_device():
    devices, counts, _ = merged()
    assert counts == (6, 3)
    assert params(devices["X0"])["m"] == "3"


def test_junctions_keep_their_totals_with_the_mirrored_finger_turned_round():
    line = merged()[0]["X0"]
    values = {key: merge_fingers.number(value) for key, value in params(line).items() if key in merge_fingers.JUNCTIONS}
    # drain side A: 1 + 1 (X1's source) + 1 pF; source side B: 2 + 2 (X1's drain) + 5 pF
    assert values["ad"] * 3 == pytest.approx(3e-12)
    assert values["as"] * 3 == pytest.approx(9e-12)
    assert values["pd"] * 3 == pytest.approx(9e-6)
    assert values["ps"] * 3 == pytest.approx(18e-6)


def test_other_gate_and_other_length_stay_apart():
    devices = merged()[0]
    assert params(devices["X4"])["m"] == "1"
    assert params(devices["X5"])["m"] == "1"


def test_shorted_dummy_is_left_out_and_the_rest_is_copied():
    devices, _, text = merged()
    assert "X3" not in devices
    assert "X6 A B cap_cmim w=5u l=5u m=1" in text
    assert "Cw0 A B 1.5e-15" in text


def test_numbers():
    assert merge_fingers.number("4.38u") == pytest.approx(4.38e-6)
    assert merge_fingers.number("0.5178m") == pytest.approx(5.178e-4)
    assert merge_fingers.number("2meg") == pytest.approx(2e6)
    assert merge_fingers.number("1.5e-15") == pytest.approx(1.5e-15)


@pytest.mark.parametrize("name", ["pex_garbled.spice", "no_such_netlist.spice"])
def test_bad_netlist_fails(name, tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "tools" / "merge_fingers.py"), str(CASES / name),
                           str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert done.returncode != 0
    assert not (tmp_path / "out.spice").exists()

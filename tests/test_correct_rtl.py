"""The correction logic against a bench that holds each decision as the comparators do."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "tests" / "rtl" / "kremono_correct_tb.sv"
RTL = ROOT / "rtl" / "kremono_correct.sv"



def test_iverilog_is_installed():
    # the measures below can't run without it, and a check that can't run must fail
    assert shutil.which("iverilog"), "Icarus Verilog is not installed"


def run(tmp_path, rtl):
    image = tmp_path / "bench.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(BENCH), str(rtl)], check=True, capture_output=True)
    done = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, check=True, timeout=120)
    found = re.search(r"(?m)^(\d+) passed, (\d+) failed$", done.stdout)
    assert found, done.stdout
    return int(found[1]), int(found[2])


def test_every_sample_is_corrected(tmp_path):
    assert run(tmp_path, RTL) == (200, 0)


@pytest.mark.parametrize("old,new", [
    ("last_bit <= bits[0];", "last_bit <= 1'b0;"),                    # B8 stuck at 0
    ("s2[1] <= even_digit[1];", "s2[1] <= digit[2];"),                # stage 2 captured on the wrong edge
    ("s7[1] <= digit[7];", "s7[1] <= digit[6];"),                     # digits crossed
])
def test_bench_catches_a_slip(tmp_path, old, new):
    text = RTL.read_text()
    assert old in text
    slipped = tmp_path / "kremono_correct.sv"
    slipped.write_text(text.replace(old, new))
    passed, failed = run(tmp_path, slipped)
    assert failed > 0

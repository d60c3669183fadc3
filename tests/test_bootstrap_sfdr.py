"""Known answers for the SFDR measure in benches/bootstrap.sp, run on synthetic samples in ngspice."""

import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
FREQUENCY = 29 / 64 * 20e6



def test_ngspice_is_installed():
    # the measures below can't run without it, and a check that can't run must fail
    assert shutil.which("ngspice"), "ngspice is not installed"


def measure_block():
    bench = (ROOT / "benches" / "bootstrap.sp").read_text()
    return bench[bench.index("* SFDR of 64 samples"):bench.index('echo "vboost_min_v')]


def run(tmp_path, h3, h5, negative_node="SCSN"):
    deck = f"""sfdr measure test
BP SCSP 0 V=0.6+0.2*sin(2*pi*{FREQUENCY}*time)+{h3}*sin(2*pi*{3 * FREQUENCY}*time)+{h5}*sin(2*pi*{5 * FREQUENCY}*time)
BN {negative_node} 0 V=0.6-0.2*sin(2*pi*{FREQUENCY}*time)
R1 SCSP 0 1k
R2 {negative_node} 0 1k
.control
set num_threads=1
tran 0.1n 3230n 0 0.1n
{measure_block()}
echo "sfdr_db = $&sfdr"
echo "sfdr_single_db = $&sfdr_single"
.endc
.end
"""
    path = tmp_path / "sfdr.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=tmp_path, timeout=300)
    return dict(re.findall(r"(?m)^(sfdr\w*) = ([-0-9.e+]+)\s*$", done.stdout)), done.stdout


@pytest.mark.parametrize("h3,h5", [(0.002, 0.0005), (0.0005, 0.002)])
def test_largest_spur_sets_sfdr_in_either_order(tmp_path, h3, h5):
    found, _ = run(tmp_path, h3, h5)
    spur = max(h3, h5)
    # the harmonics alias to other bins of the 64-point record, and the larger one must win
    assert float(found["sfdr_db"]) == pytest.approx(20 * math.log10(0.4 / spur), abs=0.2)
    assert float(found["sfdr_single_db"]) == pytest.approx(20 * math.log10(0.2 / spur), abs=0.2)


def test_missing_node_gives_no_figure(tmp_path):
    # the sign-off voids a run whose measure failed and whose later lines use it
    _, log = run(tmp_path, 0.002, 0.0005, negative_node="OTHER")
    assert re.search(r"meas tran vsn .* failed", log)

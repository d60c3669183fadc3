"""The logic bench's reading of its two benches' output, its failures, and one real run."""

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import logic_bench  # noqa: E402
from logic_bench import BenchError, figures  # noqa: E402


def case(name):
    return (CASES / name).read_text()


def test_clean_output_gives_its_counts():
    assert figures(case("logic_bench_clean.log"), "logic_bench") == {"samples_checked": 8350, "failures": 0}


def test_failed_samples_are_read_past_their_report_lines():
    assert figures(case("logic_bench_failed.log"), "logic_bench") == {"samples_checked": 8350, "failures": 2624}


def test_unknown_outputs_are_counted():
    assert figures(case("logic_reset_unknown.log"), "logic_reset") == {"edges_checked": 115,
                                                                      "unknown_after_reset": 19}


@pytest.mark.parametrize("name,bench,says", [
    ("logic_bench_garbled.log", "logic_bench", "not a count"),
    ("logic_bench_truncated.log", "logic_bench", "no 'failures = N'"),
    ("logic_bench_empty.log", "logic_bench", "nothing was checked"),
    ("logic_bench_twice.log", "logic_bench", "printed twice"),
    ("logic_reset_stray.log", "logic_reset", "not one of its figures"),
    ("logic_reset_unknown.log", "logic_bench", "not one of its figures"),
])
def test_bad_output_fails(name, bench, says):
    with pytest.raises(BenchError, match=re.escape(says)):
        figures(case(name), bench)


def test_no_output_fails():
    with pytest.raises(BenchError, match="no 'edges_checked = N'"):
        figures("", "logic_reset")


def test_bench_that_does_not_compile_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(logic_bench, "ROOT", tmp_path)
    with pytest.raises(BenchError, match="iverilog failed"):
        logic_bench.run("logic_reset", tmp_path)


def test_model_that_stops_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(logic_bench, "PLUSARGS", [f"+params={tmp_path / 'no_such.params'}", "+noise=1"])
    with pytest.raises(BenchError, match="vvp failed"):
        logic_bench.run("logic_reset", tmp_path)


def test_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(BenchError, match="iverilog is not installed"):
        logic_bench.run("logic_reset", tmp_path)


def test_real_benches_pass(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "logic_bench.py")], cwd=ROOT,
                          env={**os.environ, "SIGNOFF_DIR": str(tmp_path)}, capture_output=True, text=True,
                          timeout=300)
    assert done.returncode == 0, done.stderr
    found = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert found == {"samples_checked": "8350", "failures": "0", "edges_checked": "115",
                     "unknown_after_reset": "0"}
    assert (tmp_path / "logic_bench.log").is_file() and (tmp_path / "logic_reset.log").is_file()

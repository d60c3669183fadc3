"""Logic bench: the correction logic inside the model, in Icarus, sample by sample and at reset."""

import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
MODEL = ["model/kremono_model.sv", "rtl/kremono_correct.sv"]
PARAMS = ROOT / "tests" / "cases" / "logic_model.params"
# model noise on, with fixed seeds for the noise and for the bench's random inputs
PLUSARGS = [f"+params={PARAMS}", "+noise=1", "+seed=1", "+input_seed=2"]
TIMEOUT_S = 600

FIGURE = re.compile(r"^(\w+) = (\S+)$")


class BenchError(Exception):
    """A bench that did not build, did not run, or printed what can't be read."""


# figures of each bench, the one that a row judges and the count that must not be zero, and its report lines
BENCHES = {
    "logic_bench": {"judged": "failures", "count": "samples_checked", "report": re.compile(r"^sample -?\d+: ")},
    "logic_reset": {"judged": "unknown_after_reset", "count": "edges_checked",
                    "report": re.compile(r"^unknown at \d+(\.\d+)? ns: ")},
}


def figures(text, bench):
    """{name: count} from a bench's output: its two figures once each, whole numbers, and nothing unread."""
    kinds = BENCHES[bench]
    wanted = (kinds["count"], kinds["judged"])
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or kinds["report"].match(line):
            continue
        figure = FIGURE.match(line)
        if not figure or figure[1] not in wanted:
            raise BenchError(f"{bench}: line {number} is not one of its figures: {line!r}")
        name, word = figure[1], figure[2]
        if name in found:
            raise BenchError(f"{bench}: {name} is printed twice")
        if not word.isdigit():
            raise BenchError(f"{bench}: {name} is {word!r}, not a count")
        found[name] = int(word)
    for name in wanted:
        if name not in found:
            raise BenchError(f"{bench}: no '{name} = N' line")
    if found[kinds["count"]] == 0:
        raise BenchError(f"{bench}: {kinds['count']} is 0, so nothing was checked")
    return found


def build(bench, workdir):
    """The bench's vvp image, compiled with -Wall; an error or a warning fails."""
    image = Path(workdir) / f"{bench}.vvp"
    sources = [str(ROOT / "benches" / f"{bench}.sv")] + [str(ROOT / source) for source in MODEL]
    try:
        done = subprocess.run(["iverilog", "-g2012", "-Wall", "-I", str(ROOT / "model"), "-o", str(image)] + sources,
                              capture_output=True, text=True, timeout=TIMEOUT_S)
    except FileNotFoundError:
        raise BenchError("iverilog is not installed") from None
    message = (done.stdout + done.stderr).strip()
    if done.returncode != 0:
        raise BenchError(f"{bench}: iverilog failed: {message[-1000:]}")
    if message:
        raise BenchError(f"{bench}: iverilog warned: {message[-1000:]}")
    return image


def run(bench, workdir):
    """The bench's figures, after running its image with vvp; its output is kept in WORKDIR/BENCH.log."""
    image = build(bench, workdir)
    log = Path(workdir) / f"{bench}.log"
    try:
        done = subprocess.run(["vvp", "-n", str(image)] + PLUSARGS, capture_output=True, text=True,
                              timeout=TIMEOUT_S, cwd=workdir)
    except FileNotFoundError:
        raise BenchError("vvp is not installed") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"{bench}: vvp ran over {TIMEOUT_S} s") from None
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0 or done.stderr.strip():
        raise BenchError(f"{bench}: vvp failed (exit {done.returncode}), see {log}: "
                         f"{(done.stdout + done.stderr).strip()[-500:]}")
    return figures(done.stdout, bench), done.stdout


def run_all(workdir):
    return {bench: run(bench, workdir) for bench in BENCHES}


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    try:
        if folder:
            results = run_all(Path(folder))
        else:
            with tempfile.TemporaryDirectory(prefix="logic_bench.") as scratch:
                results = run_all(Path(scratch))
    except BenchError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    # the report lines first, then the figures
    for bench, (_, output) in results.items():
        for line in output.splitlines():
            if BENCHES[bench]["report"].match(line):
                print(f"{bench}: {line}")
    for bench, (found, _) in results.items():
        for name, value in found.items():
            print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

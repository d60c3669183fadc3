"""Run the real-number model on a list of differential inputs and return one code per input."""

import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = ["model/model_bench.sv", "model/kremono_model.sv", "rtl/kremono_correct.sv"]


class ModelError(RuntimeError):
    pass


def run_model(params_path, inputs, workdir, vcm, vr, noise=False, seed=1):
    workdir = Path(workdir)
    image = workdir / "model.vvp"
    built = subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "model"), "-o", str(image)]
                           + [str(ROOT / source) for source in SOURCES],
                           capture_output=True, text=True)
    if built.returncode != 0:
        raise ModelError(f"iverilog: {built.stderr.strip()}")
    stimulus = workdir / "model_inputs.txt"
    stimulus.write_text("".join(f"{value:.9e}\n" for value in inputs))
    codes_path = workdir / "model_codes.txt"
    done = subprocess.run(["vvp", "-n", str(image), f"+params={params_path}", f"+stimulus={stimulus}",
                           f"+codes={codes_path}", f"+vcm={vcm}", f"+vr={vr}", f"+noise={int(noise)}",
                           f"+seed={seed}"], capture_output=True, text=True, timeout=600)
    if done.returncode != 0 or "FATAL" in done.stdout or "ERROR" in done.stdout:
        raise ModelError(f"vvp: {(done.stdout + done.stderr).strip()[-500:]}")
    codes = []
    for line in codes_path.read_text().splitlines():
        words = line.split()
        if len(words) != 2:
            raise ModelError(f"unreadable model output line {line!r}")
        codes.append(int(words[1]))
    if len(codes) != len(inputs):
        raise ModelError(f"{len(codes)} codes for {len(inputs)} inputs")
    return codes

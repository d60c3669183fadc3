"""The model's command benches: model_lin, model_fft and agreement, for one corner and sample each."""

import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import characterise  # noqa: E402
import converter_figures  # noqa: E402
import model_run  # noqa: E402
import ramp_pwl  # noqa: E402
import samples  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
# The agreement's transistor ramp runs as segments of consecutive samples side by side, each from its own start.
SEGMENTS = 4
LSB = 0.8 / 256
# dense ramp for the static transfer: 1/16 LSB steps from 8 LSB below to 8 LSB above the full scale
RAMP_STEP = LSB / 16
RAMP_SPAN = 0.4 + 8 * LSB
# coherent tone near 9 MHz: 3687 periods in 8192 samples at 20 MS/s is 9.0015 MHz, at -0.5 dBFS
FFT_SAMPLES = 8192
FFT_BIN = 3687
FFT_AMPLITUDE = 0.4 * 10 ** (-0.5 / 20)


def conditions():
    workdir = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        vcm = float(os.environ["SIGNOFF_VCM"])
        vr = float(os.environ["SIGNOFF_VR"])
    except KeyError as missing:
        raise characterise.CharacterisationError(f"{missing} is not set") from None
    return workdir, vcm, vr, int(os.environ.get("SIGNOFF_SEED", "1") or 1)


def characterised(workdir, parts):
    started = time.time()
    params = characterise.characterise(workdir, parts)
    path = workdir / "model.params"
    characterise.write_params(params, path)
    print(f"characterisation_s = {time.time() - started:.1f}")
    for stage in range(1, 8):
        print(f"dac_step_{stage} = {params[f'c_{stage}'] * params[f'f_{stage}']:.6f}")
    print(f"threshold_spread_mv = {1000 * threshold_spread(params):.2f}")
    return path, params


def threshold_spread(params):
    """Largest distance of a stage threshold from its ideal +-Vr/4, or of the extra comparator's from 0."""
    spread = abs(params["th_extra"])
    for stage in range(1, 8):
        spread = max(spread, abs(params[f"th_high_{stage}"] - 0.1), abs(params[f"th_low_{stage}"] + 0.1))
    return spread


def model_lin():
    """Static transfer of the model, noise off: a noisy histogram would fill a missing code."""
    workdir, vcm, vr, seed = conditions()
    params_path, _ = characterised(workdir, ["stages", "thresholds", "settling"])
    count = int(round(2 * RAMP_SPAN / RAMP_STEP))
    inputs = [-RAMP_SPAN + (index + 0.5) * RAMP_STEP for index in range(count)]
    codes = model_run.run_model(params_path, inputs, workdir, vcm, vr, noise=False, seed=seed)
    for name, value in converter_figures.static_linearity(codes).items():
        print(f"{name} = {value:.6g}")


def model_fft():
    workdir, vcm, vr, seed = conditions()
    params_path, params = characterised(workdir, ["stages", "noise", "thresholds", "settling", "switch"])
    print(f"noise_rms_uv = {1e6 * params['noise_rms']:.1f}  (estimate from .noise and kT/C, no periodic noise)")
    inputs = [FFT_AMPLITUDE * math.sin(2 * math.pi * FFT_BIN * index / FFT_SAMPLES + 0.3)
              for index in range(FFT_SAMPLES)]
    codes = model_run.run_model(params_path, inputs, workdir, vcm, vr, noise=True, seed=seed)
    for name, value in converter_figures.spectrum(codes, FFT_BIN).items():
        print(f"{name} = {value:.3f}")


def ramp_segments(text, segments):
    """The adc_ramp deck as one deck per segment: the body of each, and the input levels it steps through."""
    lines = text.splitlines()[1:]
    include = [index for index, line in enumerate(lines) if re.fullmatch(r"\.include\s+ramp64\.inc\s*", line)]
    counts = [index for index, line in enumerate(lines) if re.fullmatch(r"\.csparam warmup=\d+ samples=64\s*", line)]
    if len(include) != 1 or len(counts) != 1:
        raise characterise.CharacterisationError("adc_ramp.sp needs one '.include ramp64.inc' and one "
                                                 "'.csparam warmup=N samples=64' line")
    warmup = int(re.search(r"warmup=(\d+)", lines[counts[0]])[1])
    if warmup != ramp_pwl.WARMUP["adc"]:
        raise characterise.CharacterisationError(f"adc_ramp.sp waits {warmup} periods, ramp64.inc {ramp_pwl.WARMUP['adc']}")
    levels = ramp_pwl.adc_levels()
    size = len(levels) // segments
    if size * segments != len(levels):
        raise characterise.CharacterisationError(f"{len(levels)} samples do not split into {segments} segments")
    decks = []
    for first in range(0, len(levels), size):
        part = levels[first:first + size]
        body = []
        for index, line in enumerate(lines):
            if index == include[0]:
                body += ramp_pwl.sources(part, warmup)
                continue
            if index == counts[0]:
                line = f".csparam warmup={warmup} samples={size}"
            match = re.match(r"^\.include\s+(\S+)", line)
            if match:
                line = f".include {(ROOT / 'benches' / match[1]).resolve()}"
            body.append(line.replace("$ROOT", str(ROOT)))
        decks.append((body, part))
    return decks


def transistor_ramp(workdir):
    """The adc_ramp deck through the corner's header and the cells, in segments run side by side; its 64 sampled
    inputs and codes."""
    decks = ramp_segments((ROOT / "benches" / "adc_ramp.sp").read_text(), SEGMENTS)
    folders = [Path(workdir) / f"ramp_segment_{index}" for index in range(len(decks))]

    def run(index):
        folders[index].mkdir(exist_ok=True)
        characterise.run_ngspice(folders[index], "adc_ramp", f"Kremono whole converter for the model agreement, "
                                 f"segment {index + 1} of {len(decks)}", decks[index][0])
        return samples.read(folders[index] / "ramp_samples.txt", len(decks[index][1]))

    with ThreadPoolExecutor(len(decks)) as pool:
        parts = list(pool.map(run, range(len(decks))))
    return [sample for part in parts for sample in part]


def agreement():
    workdir, vcm, vr, seed = conditions()
    ramp = transistor_ramp(workdir)
    params_path, _ = characterised(workdir, ["stages", "thresholds", "settling"])
    inputs = [volts for volts, _ in ramp]
    codes = model_run.run_model(params_path, inputs, workdir, vcm, vr, noise=False, seed=seed)
    for index, ((volts, transistor), model) in enumerate(zip(ramp, codes)):
        print(f"sample {index:2d}: {1000 * volts:8.3f} mV  transistors {transistor:3d}  model {model:3d}")
    print(f"max_diff_lsb = {converter_figures.max_difference([code for _, code in ramp], codes)}")


BENCHES = {"model_lin": model_lin, "model_fft": model_fft, "agreement": agreement}

if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in BENCHES:
        sys.exit(f"usage: model_bench.py {'|'.join(BENCHES)}")
    try:
        BENCHES[sys.argv[1]]()
    except (characterise.CharacterisationError, model_run.ModelError, converter_figures.FigureError,
            samples.BadSamples, subprocess.TimeoutExpired) as failure:
        sys.exit(f"{sys.argv[1]}: {failure}")

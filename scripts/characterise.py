"""Model parameters of one corner and mismatch sample, from the blocks simulated through signoff's header and netlist."""

import math
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LEVELS = ["spice/amplifier.spice", "spice/mdac1.spice", "spice/mdac.spice"]
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")
BOLTZMANN = 1.380649e-23
# stage 1's Cs + Cf on each side, as drawn in mdac1_sc, for the sampled kT/C noise
STAGE1_SAMPLING_F = 1.2e-12

# each part is the circuit it simulates and the runs it makes
DECKS = {
    "stages": ("model_stages.sp", "model_gain.ctl"),
    "noise": ("model_stages.sp", "model_noise_stage2.sp", "model_noise.ctl"),
    "thresholds": ("model_thresholds.sp",),
    "settling": ("model_settling.sp",),
    "switch": ("model_switch.sp",),
}
EXPECTED = {
    "stages": ["dac_gain_1", "amp_gain_1", "summing_share_1"]
    + [f"{kind}_{stage}" for stage in range(1, 8) for kind in ("charge_ratio", "cf", "ctotal")],
    "noise": ["noise_out_1", "noise_out_2"],
    "thresholds": [f"threshold_{k}" for k in range(1, 16)],
    "settling": ["settle_1", "settle_7"],
    "switch": ["switch_fundamental", "switch_second", "switch_third"],
}


class CharacterisationError(RuntimeError):
    pass


def figures_of(text, names):
    """The 'name = number' lines of an ngspice log; every name must be there, once, as a finite number."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match and match[1] in names:
            if match[1] in found:
                raise CharacterisationError(f"{match[1]} is printed twice")
            try:
                value = float(match[2])
            except ValueError:
                raise CharacterisationError(f"{match[1]} is not a number: {match[2]!r}") from None
            if not math.isfinite(value):
                raise CharacterisationError(f"{match[1]} is not finite: {match[2]!r}")
            found[match[1]] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise CharacterisationError(f"not printed: {', '.join(missing)}")
    return found


def run_ngspice(workdir, name, title, body):
    """Run BODY after the corner's header and the cells as workdir/NAME.sp; ngspice's output, or an error.
    A line that starts with Error, or a comparator left undecided, fails the run."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise CharacterisationError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner's header and the cells")
    top = Path(workdir) / f"{name}.sp"
    top.write_text("\n".join([title, f".include {header}", f".include {netlist}"] + body) + "\n")
    log = Path(workdir) / f"{name}.log"
    done = subprocess.run(["ngspice", "-b", str(top)], cwd=workdir, capture_output=True, text=True)
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise CharacterisationError(f"ngspice stopped on {top.name} (exit {done.returncode}), see {log}")
    for line in (done.stdout + done.stderr).splitlines():
        if line.startswith("Error") or line.startswith("undecided"):
            raise CharacterisationError(f"{top.name}: {line.strip()}, see {log}")
    return done.stdout


def run_deck(name, workdir):
    """Run benches/model_NAME.sp after the corner's header and the cells; its figures, or an error."""
    body = [f".include {ROOT / level}" for level in LEVELS]
    body += [f".include {ROOT / 'benches' / part}" for part in DECKS[name]] + [".end"]
    output = run_ngspice(workdir, f"model_{name}", f"Kremono model characterisation: {name}", body)
    return figures_of(output, EXPECTED[name])


def stage_parameters(figures):
    """c and f of every stage, and the amplifier's input capacitance.

    Stage 1 runs in closed loop: its DAC gain is -c/(1 + Ctotal/(Cf*A)), and with its outputs shorted its summing
    nodes take Cs/Ctotal of the references, so c and f follow exactly. Ctotal less the network's own summing
    capacitance is the amplifier's input. Stages 2 to 7 take c from their networks, and f = 1/(1 + 1/(beta*A))
    with beta = Cf/(network + amplifier input); the amplifier's own input-to-output coupling, about 3e-4 of c at
    those stages in closed-loop runs, is left out."""
    gain, dac_gain, share = figures["amp_gain_1"], figures["dac_gain_1"], figures["summing_share_1"]
    if gain <= 0 or dac_gain >= 0 or not 0 < share < 1:
        raise CharacterisationError(f"stage 1 does not amplify: DAC gain {dac_gain}, gain {gain}, share {share}")
    step = -dac_gain
    c = {1: step / (1 - step / (share * gain))}
    f = {1: step / c[1]}
    amplifier_input = c[1] * figures["cf_1"] / share - figures["ctotal_1"]
    if amplifier_input <= 0:
        raise CharacterisationError(f"the amplifier's input capacitance comes out at {amplifier_input:.3e} F")
    for stage in range(2, 8):
        c[stage] = figures[f"charge_ratio_{stage}"]
        beta = figures[f"cf_{stage}"] / (figures[f"ctotal_{stage}"] + amplifier_input)
        f[stage] = 1 / (1 + 1 / (beta * gain))
    return c, f, amplifier_input


def switch_harmonics(fundamental, second, third):
    """Coefficients of vi + a2*vi^2 + a3*vi^3 that give the measured harmonic amplitudes at this amplitude."""
    if fundamental <= 0:
        raise CharacterisationError("the switch passed no fundamental")
    return 2 * second / fundamental ** 2, 4 * third / fundamental ** 3


def input_noise(noise_out_1, noise_out_2, gain_1, gain_2, temperature_c):
    """Input-referred noise: stage 1's and stage 2's amplification noise from .noise, referred back through the
    gains, and stage 1's sampled kT/C on both sides."""
    if not noise_out_1 > 0 or not noise_out_2 > 0:
        raise CharacterisationError(f"a stage shows no amplifier noise: {noise_out_1}, {noise_out_2} V rms")
    sampled = 2 * BOLTZMANN * (temperature_c + 273.15) / STAGE1_SAMPLING_F
    return math.sqrt(sampled + (noise_out_1 / gain_1) ** 2 + (noise_out_2 / (gain_1 * gain_2)) ** 2)


def characterise(workdir, parts):
    """Run the named decks and return the model's parameters; a part not run leaves its effect out."""
    results = {name: run_deck(name, workdir) for name in parts}
    params = {}
    c, f, _ = stage_parameters(results["stages"])
    for stage in range(1, 8):
        params[f"c_{stage}"] = c[stage]
        params[f"f_{stage}"] = f[stage]
    thresholds = results["thresholds"]
    for stage in range(1, 8):
        params[f"th_high_{stage}"] = thresholds[f"threshold_{2 * stage - 1}"]
        params[f"th_low_{stage}"] = thresholds[f"threshold_{2 * stage}"]
    params["th_extra"] = thresholds["threshold_15"]
    if "settling" in results:
        params["e_1"] = results["settling"]["settle_1"]
        for stage in range(2, 8):
            params[f"e_{stage}"] = results["settling"]["settle_7"]
    else:
        params.update({f"e_{stage}": 0.0 for stage in range(1, 8)})
    if "switch" in results:
        params["a2"], params["a3"] = switch_harmonics(*(results["switch"][name] for name in EXPECTED["switch"]))
    else:
        params["a2"] = params["a3"] = 0.0
    if "noise" in results:
        gain_1 = (1 + params["c_1"]) * params["f_1"]
        gain_2 = (1 + params["c_2"]) * params["f_2"]
        params["noise_rms"] = input_noise(results["noise"]["noise_out_1"], results["noise"]["noise_out_2"],
                                          gain_1, gain_2, float(os.environ.get("SIGNOFF_TEMP", "27")))
    else:
        params["noise_rms"] = 0.0
    return params


def write_params(params, path):
    Path(path).write_text("".join(f"{name} {value:.12e}\n" for name, value in params.items()))

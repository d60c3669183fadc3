"""Known answers for benches/model_gain.ctl, run in ngspice on ideal capacitor networks with its node names."""

import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import characterise  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
GAIN = 2000.0
CS, CF, CPAR = 0.9e-12, 1.0e-12, 0.2e-12
# each network's Cs, so that a swapped or mixed-up stage shows; network 1 is stage 1's own
STAGE_CS = {stage: CS * (1 + 0.01 * (stage - 1)) for stage in range(1, 8)}


def circuit(missing=""):
    """Stage 1 as the drawn networks around an ideal amplifier, stages 1 to 7 as networks alone, and the drives
    of model_stages.sp."""
    lines = [
        "vrefp refp 0 dc 0.8 ac 0.5",
        "rrefp refp vrp 20",
        "vrefn refn 0 dc 0.4 ac 0.5 180",
        "rrefn refn vrn 20",
        "vcm vcm 0 0.6",
        "vcmi vcmi 0 0.3",
        ".subckt stage1 vrp vrn outp outn",
        f"csp vrp sump {CS}",
        f"csn vrn sumn {CS}",
        f"cfp outp sump {CF}",
        f"cfn outn sumn {CF}",
        f"cpp sump 0 {CPAR}",
        f"cpn sumn 0 {CPAR}",
        "rdp sump 0 1e15",
        "rdn sumn 0 1e15",
        f"eap ap 0 sumn sump {GAIN / 2}",
        f"ean an 0 sump sumn {GAIN / 2}",
        "rop ap outp 1k",
        "ron an outn 1k",
        ".ends stage1",
        "x1 vrp vrn o1p o1n stage1",
        "cshort o1p o1n 1e-18",
        "vdrive drive 0 dc 0 ac 0.5",
        "eodp odp vcm drive 0 0",
        "eodn odn vcm drive 0 0",
        "esdp sdp vcmi drive 0 0",
        "esdn sdn vcmi drive 0 0",
    ]
    for stage in range(1, 8):
        # network 1's outputs are o1fp and o1fn, as in model_stages.sp, apart from stage 1's own
        out = "o1f" if stage == 1 else f"o{stage}"
        lines += [
            f"cs{stage}p vrp s{stage}p {STAGE_CS[stage]}",
            f"cs{stage}n vrn s{stage}n {STAGE_CS[stage]}",
            f"cf{stage}p {out}p s{stage}p {CF}",
            f"cf{stage}n {out}n s{stage}n {CF}",
            f"cp{stage}p s{stage}p 0 {CPAR}",
            f"cp{stage}n s{stage}n 0 {CPAR}",
            f"vs{stage}p s{stage}p sdp dc 0",
            f"vs{stage}n s{stage}n sdn dc 0",
            f"vo{stage}p {out}p odp dc 0",
            f"vo{stage}n {out}n odn dc 0",
        ]
    return [line for line in lines if not missing or not line.startswith(missing)]


def run(tmp_path, monkeypatch, missing=""):
    (tmp_path / "header.spice").write_text("* no corner\n")
    (tmp_path / "cells.spice").write_text("* no cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    body = circuit(missing) + [f".include {ROOT / 'benches' / 'model_gain.ctl'}", ".end"]
    output = characterise.run_ngspice(tmp_path, "gain", "model_gain known answers", body)
    return characterise.figures_of(output, characterise.EXPECTED["stages"])


def test_ngspice_is_installed():
    assert shutil.which("ngspice"), "ngspice is not installed"


def test_ideal_networks_give_their_capacitors(tmp_path, monkeypatch):
    found = run(tmp_path, monkeypatch)
    for stage in range(1, 8):
        ctotal = STAGE_CS[stage] + CF + CPAR
        assert found[f"charge_ratio_{stage}"] == pytest.approx(STAGE_CS[stage] / CF, rel=1e-5)
        assert found[f"cf_{stage}"] == pytest.approx(CF, rel=1e-5)
        assert found[f"ctotal_{stage}"] == pytest.approx(ctotal, rel=1e-5)


def test_ideal_stage_one_gives_its_gain_and_share(tmp_path, monkeypatch):
    found = run(tmp_path, monkeypatch)
    ctotal = STAGE_CS[1] + CF + CPAR
    assert found["amp_gain_1"] == pytest.approx(GAIN, rel=1e-5)
    assert found["dac_gain_1"] == pytest.approx(-(STAGE_CS[1] / CF) / (1 + ctotal / (CF * GAIN)), rel=1e-5)
    assert found["summing_share_1"] == pytest.approx(STAGE_CS[1] / ctotal, rel=1e-5)
    c, f, amplifier_input = characterise.stage_parameters(found)
    assert c[1] == pytest.approx(STAGE_CS[1] / CF, rel=1e-5)
    assert amplifier_input == pytest.approx(0, abs=1e-16)


def test_a_drive_that_cannot_be_altered_fails(tmp_path, monkeypatch):
    with pytest.raises(characterise.CharacterisationError):
        run(tmp_path, monkeypatch, missing="esdp")

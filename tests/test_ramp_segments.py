"""The agreement's transistor ramp cut into segments of the adc_ramp deck."""

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import characterise  # noqa: E402
import model_bench  # noqa: E402
import ramp_pwl  # noqa: E402

DECK = (ROOT / "benches" / "adc_ramp.sp").read_text()


def first_step(body, name):
    """The value, less VCM, that the named source steps to for the first sample."""
    line = next(line for line in body if line.startswith(f"{name} "))
    values = re.findall(r"\{vcm([+-][\d.]+)\}", line)
    return float(values[ramp_pwl.WARMUP["adc"] * 2])


def test_four_segments_cover_the_ramp_in_order():
    decks = model_bench.ramp_segments(DECK, 4)
    assert len(decks) == 4
    assert [level for _, part in decks for level in part] == ramp_pwl.adc_levels()
    for body, part in decks:
        assert len(part) == 16
        assert f".csparam warmup={ramp_pwl.WARMUP['adc']} samples=16" in body
        assert not any("ramp64.inc" in line for line in body)
        assert first_step(body, "vsrcp") == pytest.approx(part[0] / 2, abs=1e-7)
        assert first_step(body, "vsrcn") == pytest.approx(-part[0] / 2, abs=1e-7)


def test_a_segment_keeps_the_rest_of_the_deck():
    body, _ = model_bench.ramp_segments(DECK, 4)[2]
    lines = DECK.splitlines()[1:]
    assert len(body) == len(lines) + 1
    assert any(line.startswith("xadc ") for line in body)
    assert not any("$ROOT" in line for line in body)


@pytest.mark.parametrize("change", [
    lambda deck: deck.replace(".include ramp64.inc\n", ""),
    lambda deck: deck + ".include ramp64.inc\n",
    lambda deck: re.sub(r"\.csparam warmup=\d+ samples=64", ".csparam warmup=8 samples=32", deck),
    lambda deck: re.sub(r"\.csparam warmup=\d+", ".csparam warmup=3", deck),
])
def test_a_deck_that_does_not_match_fails(change):
    with pytest.raises(characterise.CharacterisationError):
        model_bench.ramp_segments(change(DECK), 4)


def test_segments_must_divide_the_ramp():
    with pytest.raises(characterise.CharacterisationError):
        model_bench.ramp_segments(DECK, 3)

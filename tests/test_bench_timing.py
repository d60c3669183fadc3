"""The benches repeat a few things that live elsewhere: the warm-up of the ramp writer, the amplifier's bias-line
devices and the converter's instance lines. These tests hold the copies equal."""

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import ramp_pwl  # noqa: E402

# startup replica: the amplifier devices it stands for, as (cell, device, copies per amplifier)
REPLICAS = {
    "xlp1": [("ota", "M1", 1)],
    "xlp2": [("ota", "M12", 1), ("ota", "M13", 1)],
    "xlp3": [("booster_n", "M1", 2)],
    "xln1": [("ota", "M4", 1), ("ota", "M6", 1)],
    "xln2": [("booster_p", "M1", 2), ("booster_p", "M7", 2)],
    "xlc1": [("booster_n", "M2", 2)],
    "xlc2": [("booster_p", "M2", 2)],
}
OTHER_AMPLIFIERS = 6


def schematic_devices(cell):
    text = (ROOT / "xschem" / f"{cell}.sch").read_text()
    found = re.findall(r"name=(M\d+) w=(\S+) l=(\S+) ng=(\d+) m=1 model=(\S+)", text)
    assert found, f"no devices read from xschem/{cell}.sch"
    return {name: (model, w, l, ng) for name, w, l, ng, model in found}


# deck, warm-up key, periods from a sample to its code
@pytest.mark.parametrize("deck, key, latency", [("backend.sp", "backend", 2)])
def test_ramp_deck_reads_after_the_warmup(deck, key, latency):
    text = (ROOT / "benches" / deck).read_text()
    sample = re.search(r"let tsample = \(k \+ (\d+)\) \* 50n", text)
    code = re.search(r"let tcode = \(k \+ (\d+)\) \* 50n", text)
    stop = re.search(r"^tran \S+ ([\d.]+)n", text, re.M)
    assert sample and code and stop, f"{deck}: sample, code or stop time not found"
    warmup = ramp_pwl.WARMUP[key]
    assert int(sample.group(1)) == warmup
    assert int(code.group(1)) == warmup + latency
    assert float(stop.group(1)) >= (warmup + latency + 63) * 50 + 25


def test_adc_ramp_reads_after_the_warmup():
    text = (ROOT / "benches" / "adc_ramp.sp").read_text()
    counts = re.findall(r"^\.csparam warmup=(\d+) samples=(\d+)$", text, re.M)
    assert counts == [(str(ramp_pwl.WARMUP["adc"]), "64")]
    assert "let tsample = (k + warmup) * 50n + 24n" in text
    assert "let tcode = (k + warmup + 5) * 50n + 25n" in text
    # the last code leaves the logic 25 ns after edge warmup + samples + 4
    assert "let tstop = (warmup + samples + 4) * 50n + 30n" in text


def test_ramp_include_matches_the_writer():
    first = (ROOT / "benches" / "ramp64.inc").read_text().splitlines()[1]
    assert first.startswith(f"* {ramp_pwl.WARMUP['adc']} samples at mid-scale")


def test_startup_replica_matches_the_amplifier():
    text = (ROOT / "benches" / "startup.sp").read_text()
    cells = {cell: schematic_devices(cell) for cell in ("ota", "booster_n", "booster_p")}
    for name, sources in REPLICAS.items():
        line = re.search(rf"^{name} \S+ \S+ \S+ \S+ (\S+) w=(\S+) l=(\S+) ng=(\d+) m=(\d+)$", text, re.M)
        assert line, f"startup.sp has no {name}"
        model, w, l, ng, m = line.groups()
        for cell, device, _ in sources:
            assert cells[cell][device] == (model, w, l, ng), f"{name} differs from {cell} {device}"
        assert int(m) == OTHER_AMPLIFIERS * sum(copies for _, _, copies in sources), name


def test_schematic_reader_fails_on_a_missing_cell():
    with pytest.raises(FileNotFoundError):
        schematic_devices("missing_cell")


def instance_lines(text, ground):
    """The element lines of a netlist with every supply node VDD_* read as VDD and the ground as VSS."""
    lines = set()
    for line in text.splitlines():
        words = line.split()
        if not words or words[0][0].lower() != "x":
            continue
        lines.add(" ".join("VDD" if word.startswith("VDD_") else "VSS" if word == ground else word for word in words))
    return lines


def test_power_deck_holds_the_converter():
    source = (ROOT / "spice" / "kremono.spice").read_text()
    body = source[source.index(".subckt kremono"):source.index(".ends kremono")]
    converter = instance_lines(body, "VSS")
    deck = instance_lines((ROOT / "benches" / "power_blocks.sp").read_text(), "0")
    assert converter and converter == deck


def test_power_deck_check_sees_a_dropped_stage():
    deck = (ROOT / "benches" / "power_blocks.sp").read_text()
    dropped = "\n".join(line for line in deck.splitlines() if not line.startswith("xs4 "))
    source = (ROOT / "spice" / "kremono.spice").read_text()
    body = source[source.index(".subckt kremono"):source.index(".ends kremono")]
    assert instance_lines(body, "VSS") != instance_lines(dropped, "0")

"""Known answers for the area estimate: device areas of a leaf's netlist, and the leaves the converter holds."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import area_estimate as area  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def test_two_transistors_and_a_capacitor():
    # (ng (l + 0.38) + 0.30) (w / ng + 0.74) m for each MOS, w l for the MIM cap, nothing for the wiring
    nmos = (1 * (0.13 + 0.38) + 0.30) * (2 / 1 + 0.74) * 1
    pmos = (4 * (0.5 + 0.38) + 0.30) * (8 / 4 + 0.74) * 2
    cap = 10 * 5
    assert nmos + pmos + cap == pytest.approx(73.153)
    assert area.device_area(CASES / "area_devices.spice", {}) == pytest.approx(73.153)


def test_a_garbled_netlist_fails():
    with pytest.raises(area.AreaError, match="not a number"):
        area.device_area(CASES / "area_garbled.spice", {})
    with pytest.raises(area.AreaError, match="missing"):
        area.device_area(CASES / "area_absent.spice", {})


def test_the_converter_holds_its_blocks():
    counts = area.leaf_counts(ROOT / "spice" / "kremono.spice")
    assert counts == {"clkgen": 1, "bias": 1, "refgen": 1, "decap_vdd": 1, "decap_vr": 1, "bootstrap": 2,
                      "mdac1_sc": 1, "mdac_sc": 7, "ota": 7, "cmfb": 7, "booster_n": 14, "booster_p": 14,
                      "comparator": 16, "dac_logic": 7}

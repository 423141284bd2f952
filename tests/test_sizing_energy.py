"""The zero-write energy estimate of conserve.sizing.energy: a hand calculation, its trends and bad input."""

import json
from pathlib import Path

import pytest

from conserve.sizing import energy
from conserve.sizing.rows import za_devices

ROOT = Path(__file__).resolve().parents[1]
COMMITTED = json.loads((ROOT / "sizes/za8t.json").read_text())["devices"]


def test_ws_line_of_one_cell_by_hand():
    """N3 0.2/0.13: Cox = 3.9 x 8.854 aF/um / 2.2404 nm = 15.41 fF/um2, overlap 15.41 x 0.0294 um
    plus 0.2 fF/um of fringe = 0.653 fF/um a side."""
    devices = za_devices(0.3, 0.2, 0.13, 0.3, 0.4, 0.2, 0.15)
    hand = 15.41 * 0.2 * 0.13 + 2 * 0.653 * 0.2
    assert energy.capacitances(devices, 3.0, wire=False)["ws"] == pytest.approx(hand, rel=0.005)
    assert energy.capacitances(devices, 3.0)["ws"] == pytest.approx(hand + 0.2952 * 3.0, rel=0.005)


def test_wwl_line_counts_the_n4_overlap_only():
    devices = za_devices(0.3, 0.2, 0.13, 0.4, 0.4, 0.3, 0.15)
    assert energy.capacitances(devices, 3.0, wire=False)["wwl"] == pytest.approx(2 * 0.653 * 0.4, rel=0.005)


def test_word_energy_is_sixteen_cells_at_c_v_squared():
    c = energy.capacitances(COMMITTED, 3.395)
    e = energy.zero_write(COMMITTED, 1.2)
    for part in ("ws", "wwl", "qb"):
        assert e[part] == pytest.approx(16 * c[part] * 1.44, rel=1e-3), part
    assert e["e10"] == pytest.approx(e["e00"] + e["qb"]) and e["zero"] == pytest.approx(e["e00"] + e["e10"])


@pytest.mark.parametrize("device, part", [("N3", "ws"), ("N4", "wwl"), ("N1", "qb")])
def test_each_part_grows_with_its_own_device_and_no_other(device, part):
    lean = {name: dict(size) for name, size in COMMITTED.items()}
    grown = {name: dict(size) for name, size in COMMITTED.items()}
    grown[device]["w"] = round(grown[device]["w"] + 0.05, 3)
    before, after = energy.capacitances(lean, 3.4), energy.capacitances(grown, 3.4)
    for other in ("ws", "wwl", "qb"):
        if other == part or (device == "N4" and other == "qb"):
            assert after[other] > before[other], other
        else:
            assert after[other] == before[other], other


def test_a_missing_device_fails():
    devices = {name: size for name, size in COMMITTED.items() if name != "RB"}
    with pytest.raises(ValueError, match="lack RB"):
        energy.zero_write(devices, 1.2)


@pytest.mark.parametrize("vdd", [0.0, -1.2, float("nan")])
def test_a_supply_that_is_not_positive_fails(vdd):
    with pytest.raises(ValueError, match="is not positive"):
        energy.zero_write(COMMITTED, vdd)


def test_a_garbled_width_fails():
    devices = {name: dict(size) for name, size in COMMITTED.items()}
    devices["N3"]["w"] = "wide"
    with pytest.raises((TypeError, ValueError)):
        energy.zero_write(devices, 1.2)

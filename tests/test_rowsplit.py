"""rowpair_split: the split subcircuit, its checks, and the WS share against C x VDD^2."""

import json
import re
from pathlib import Path

import pytest

from conserve import sim, spec
from conserve.netlist import periphery
from conserve.spec import SpecError
from conserve.sizing import energy as sizing_energy
from conserve.standin import rowsplit

ROOT = Path(__file__).resolve().parents[1]
SIZES = periphery.read_sizes(ROOT / "sizes/periphery.json")


def _devices(text: str, subckt: str) -> dict:
    body = re.search(rf"^\.subckt {subckt} .*?^\.ends {subckt}", text, re.M | re.S)[0]
    return {line.split()[0]: line.split()[1:] for line in body.splitlines() if line.startswith("X")}


def test_split_keeps_every_device_and_size():
    split = _devices(rowsplit.split_subckt(SIZES), "rowpair_split")
    whole = _devices(periphery.render("rowpair_za", SIZES, "sizes", "test"), "rowpair_za")
    assert set(split) == set(whole)
    for name, words in whole.items():
        assert split[name][4:] == words[4:], name       # model and sizes
        assert split[name][3] == words[3], name         # bulk stays where it was


def test_split_moves_only_vdd_pins_to_their_part():
    split = _devices(rowsplit.split_subckt(SIZES), "rowpair_split")
    whole = _devices(periphery.render("rowpair_za", SIZES, "sizes", "test"), "rowpair_za")
    rails = {"X" + name: part.upper() for part, names in rowsplit.PARTS.items() for name in names}
    for name, words in whole.items():
        rail = rails.get(name, "LOGIC")
        for old, new in zip(words[:3], split[name][:3]):
            if old == "VDD":
                assert new == rail, name
            elif old == "VR" and name in ("XPFD0", "XPSW"):
                assert new.startswith("VR_"), name
            else:
                assert new == old, name
    assert "VDD" not in [pin for words in split.values() for pin in words[:3]]


def test_split_names_a_missing_device(monkeypatch):
    monkeypatch.setitem(rowsplit.PARTS, "ws", ("PS20", "PS29"))
    with pytest.raises(SpecError, match="rowpair_za has no device PS29"):
        rowsplit.split_subckt(SIZES)


def test_garbled_sizes_fail_with_one_line(tmp_path):
    bad = tmp_path / "periphery.json"
    bad.write_text("{ not json")
    with pytest.raises(SpecError, match="is not valid JSON"):
        rowsplit.sweep([spec.corner("tt_27")], sizes_path=bad, runs=tmp_path / "runs")
    assert not (tmp_path / "runs").exists()


def test_missing_cell_fails(tmp_path):
    with pytest.raises(SpecError, match="extracted cell .* is missing"):
        rowsplit.sweep([spec.corner("tt_27")], cells_dir=tmp_path, runs=tmp_path / "runs")


@pytest.mark.parametrize("key, value, words", [
    ("errors", 1, "1 cells of row 0 ended in the wrong state"),
    ("end_mv", 1.01, "1.01 mV below VDD"),
])
def test_run_fails_just_past_each_limit(monkeypatch, tmp_path, key, value, words):
    good = {name: 1.0 for name in rowsplit.FIGURES} | {"end_mv": 1.0, "errors": 0}

    def printed(name, corner, seed, netlist, folder, deck):
        found = good | ({key: value} if folder.name == "bad" else {})
        return {name: [v] for name, v in found.items()}

    monkeypatch.setattr(sim, "run_point", printed)
    cell = tmp_path / "za8t.spice"
    cell.write_text(".subckt za8t BL BLB RWL WWL WS VDD VSS\n.ends za8t\n")
    write = spec.load(ROOT / "spec/za8t.toml").write
    well = SIZES["nwell"]["za8t"]
    assert rowsplit.run(spec.corner("tt_27"), "e00", SIZES, write, cell, well, tmp_path / "ok")["total"] == 1.0
    with pytest.raises(SpecError, match=words):
        rowsplit.run(spec.corner("tt_27"), "e00", SIZES, write, cell, well, tmp_path / "bad")


def test_run_fails_on_a_missing_figure(monkeypatch, tmp_path):
    found = {name: [1.0] for name in rowsplit.FIGURES if name != "share"} | {"end_mv": [0.0], "errors": [0.0]}
    monkeypatch.setattr(sim, "run_point", lambda *a, **k: found)
    cell = tmp_path / "za8t.spice"
    cell.write_text(".subckt za8t BL BLB RWL WWL WS VDD VSS\n.ends za8t\n")
    write = spec.load(ROOT / "spec/za8t.toml").write
    with pytest.raises(SpecError, match="printed no share"):
        rowsplit.run(spec.corner("tt_27"), "e00", SIZES, write, cell, SIZES["nwell"]["za8t"], tmp_path)


@pytest.fixture(scope="module")
def schematic_split(tmp_path_factory):
    """rowpair_split at tt_27 on the schematic cell, because pytest runs before extraction."""
    cell = ROOT / "build/netlist/za8t.spice"
    if not cell.is_file():
        pytest.fail("build/netlist/za8t.spice is missing: run make netlists")
    table = rowsplit.sweep([spec.corner("tt_27")], jobs=2, cells_dir=cell.parent,
                           runs=tmp_path_factory.mktemp("split"))
    return table[0][1]


def test_ws_share_is_the_line_charge_at_tt_27(tmp_path, schematic_split):
    """The WS driver's draw in a zero write against 16 C_WS VDD^2, C_WS from a ramp on the same cells.

    The driver also charges its own drains and takes some crowbar current, so the split's
    figure lies above the line's C V^2.
    """
    cell = ROOT / "build/netlist/za8t.spice"
    corner = spec.corner("tt_27")
    ws = schematic_split["e00"]["ws"]

    lines = ["* WS capacitance of 16 za8t, row stored 0", f".include {cell}", ".option noinit", ".csparam vsup={vdd}",
             "vws WS 0 pwl(0 0 0.2n 0 2.2n {vdd})", "vdd VDD 0 {vdd}", "vbl BL 0 {vdd}"]
    lines += [f"xc{c} BL BL 0 0 WS VDD 0 za8t" for c in range(16)]
    lines += [f".ic v(xc{c}.q)=0 v(xc{c}.qb)={{vdd}}" for c in range(16)]
    lines += [".control", "save i(vws)", "tran 5p 3.0025n 0 5p", "meas tran q_ws integ i(vws) from=0 to=3n",
              "let c_ws_ff = -q_ws / vsup * 1e15", "print c_ws_ff", ".endc"]
    deck = tmp_path / "ws.sp"
    deck.write_text("\n".join(lines) + "\n")
    c_ws = sim.run_point("ws_cap", corner, None, ROOT / "build/netlist", tmp_path / "ws", deck=deck)["c_ws_ff"][-1]
    hand = c_ws * corner.vdd ** 2
    assert 1.0 * hand < ws < 1.3 * hand, (ws, hand, c_ws)


def test_sizing_energy_estimate_against_the_split_at_tt_27(schematic_split):
    """conserve.sizing.energy without the row wire against the split on the schematic cell.

    WS and QB count the gate area in full, so they lie above the split, but within twice
    it. WWL counts N4's overlap only and leaves out its gate-to-bulk charge in depletion,
    so it lies below, but above half. QB is what a word of flips adds: the 1->0 write's
    supply and BLB draw less the 0->0 write's.
    """
    devices = json.loads((ROOT / "sizes/za8t.json").read_text())["devices"]
    estimate = sizing_energy.zero_write(devices, spec.corner("tt_27").vdd, wire=False)
    e10, e00 = schematic_split["e10"], schematic_split["e00"]
    split = {"ws": e00["ws"], "wwl": e00["wwl_vr"],
             "qb": e10["total"] + e10["blb"] - e00["total"] - e00["blb"]}
    ratio = {part: estimate[part] / split[part] for part in split}
    assert 1.0 < ratio["ws"] < 2.0, ratio
    assert 1.0 < ratio["qb"] < 2.0, ratio
    assert 0.5 < ratio["wwl"] < 1.0, ratio

"""The energy stand-in: its netlists, its timeline, the column gating at tt_27, and bad input."""

import json
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from conserve import sim, spec
from conserve.netlist import periphery
from conserve.spec import SpecError
from conserve.standin import energy

ROOT = Path(__file__).resolve().parents[1]
STUBS = {"za8t": "BL BLB RWL WWL WS VDD VSS", "ref6t": "BL BLB WL VDD VSS"}


def run(*args):
    env = dict(os.environ, PYTHONPATH=str(ROOT / "src"))
    return subprocess.run([sys.executable, "-m", "conserve", *args], cwd=ROOT, env=env, capture_output=True, text=True)


@pytest.fixture()
def setup(tmp_path):
    """The stand-in generated into tmp_path, around stub cells (only the netlists are read)."""
    cells = tmp_path / "cells"
    cells.mkdir()
    for cell, ports in STUBS.items():
        (cells / f"{cell}.spice").write_text(f".subckt {cell} {ports}\n.ends {cell}\n")
    return energy.prepare("none", cells_dir=cells, out=tmp_path / "out")


def instances(text: str, model: str) -> list:
    return [line.split() for line in text.splitlines() if line.startswith("x") and line.split()[-1] == model]


# ---- netlists -----------------------------------------------------------------------

def test_za_tile_holds_every_instance_on_the_right_nets(setup):
    text = setup.tiles["za16x16"].read_text()
    cells = instances(text, "za8t")
    assert len(cells) == 256
    for words in cells:
        row, column = map(int, re.fullmatch(r"xr(\d+)c(\d+)", words[0]).groups())
        assert words[1:8] == [f"bl{column}", f"blb{column}", f"rwl{row}", f"wwl{row}", f"ws{row}", f"vr{row // 2}", "VSS"]
    assert len(instances(text, "rowdrv_za")) == 16
    assert len(instances(text, "ctlbuf")) == 3 + 16 + 32
    assists = instances(text, "assist")
    assert [words[1:5] for words in assists] == [[f"vr{k}", f"en{k}", "VDD", "VSS"] for k in range(8)]
    enables = instances(text, "nand2")
    assert [words[1:4] for words in enables] == [[f"wenb{2 * k}", f"wenb{2 * k + 1}", f"en{k}"] for k in range(8)]
    wells = [line.split() for line in text.splitlines() if line.startswith("xwell")]
    assert [words[1:4] for words in wells] == [[f"vr{k}", "VSS", "ddnwpsub"] for k in range(8)]
    for c in range(16):
        assert f"xgate{c} pch we_i din_i{c} pcb{c} VCOL VSS colgate" in text
        assert f"xdrv{c} blb{c} din_i{c} we_i pcb{c} VSS wdriver_za" in text
        assert f"xpu{c} bl{c} blb{c} pcb{c} VPU pullup" in text


def test_ref_tile_holds_every_instance_on_the_right_nets(setup):
    text = setup.tiles["ref6t16x16"].read_text()
    cells = instances(text, "ref6t")
    assert len(cells) == 256
    for words in cells:
        row, column = map(int, re.fullmatch(r"xr(\d+)c(\d+)", words[0]).groups())
        assert words[1:6] == [f"bl{column}", f"blb{column}", f"wl{row}", "VDD", "VSS"]
    assert len(instances(text, "rowdrv_6t")) == 16
    assert len(instances(text, "ctlbuf")) == 3 + 16 + 32
    assert not instances(text, "assist")
    for c in range(16):
        assert f"xgate{c} pch we_i VDD pcb{c} VCOL VSS colgate" in text    # moving tied high
        assert f"xdrv{c} bl{c} blb{c} din_i{c} we_i pcb{c} VCOL VSS wdriver_6t" in text


def test_periphery_cells_have_their_ports_and_sizes(setup):
    text = setup.periphery.read_text()
    sizes = json.loads((ROOT / "sizes/periphery.json").read_text())["cells"]
    for cell, (ports, devices) in periphery.CELLS.items():
        if cell == "header":
            continue
        body = text.split(f".subckt {cell} {ports}\n")[1].split(f".ends {cell}")[0]
        assert len(body.strip().splitlines()) == len(devices)
        for name, (d, g, s, b, model, key) in devices.items():
            size = sizes[cell][key]
            assert f"X{name} {d} {g} {s} {b} {model} w={size['w']:.3f}u l={size['l']:.3f}u" in body
    assert ".subckt assist VR EN VDD VSS" in setup.assist_file.read_text()


def test_column_gate_is_nor_of_pch_and_we_and_not_moving():
    devices = periphery.CELLS["colgate"][1]
    assert devices["NP"][:3] == ("PCB", "PCH", "VSS")
    assert devices["NW"][:3] == ("PCB", "WE", "X") and devices["NB"][:3] == ("X", "MB", "VSS")
    assert devices["PP"][:3] == ("PCB", "PCH", "Y")
    assert {devices["PW"][:3], devices["PB"][:3]} == {("Y", "WE", "VDD"), ("Y", "MB", "VDD")}
    assert devices["NM"][:2] == ("MB", "MOVING")


def test_recycle_timing_deck_has_the_pair_load_and_the_pivot_options(tmp_path):
    cells = tmp_path / "cells"
    cells.mkdir()
    for cell, ports in STUBS.items():
        (cells / f"{cell}.spice").write_text(f".subckt {cell} {ports}\n.ends {cell}\n")
    setup = energy.prepare("recycle", cells_dir=cells, out=tmp_path / "out")
    deck = energy.timing_deck(setup, "za16x16", 10)
    well = setup.sizes["nwell"]["za8t"]
    assert f"xwell vr 0 ddnwpsub w={well['w']}u l={well['l']}u mf={well['count']}" in deck.splitlines()
    assert len(re.findall(r"^x[cn]\d+ .* vr 0 za8t$", deck, re.M)) == 32
    for tile in energy.TILES:
        assert energy.PIVOT_OPTIONS in energy.timing_deck(setup, tile, 10).splitlines()
        assert energy.PIVOT_OPTIONS in energy.energy_deck(setup, tile, "zero", 5.3, 20).splitlines()
    zero = energy.energy_deck(setup, "za16x16", "zero", 5.3, 20)
    for w in energy.windows("zero", 5.3):
        assert f"meas tran {w['figure']}_vr min v(xtile.vr0) from={w['we_up']:.6g}n to={w['pch_down']:.6g}n" in zero
        assert f"print {w['figure']}_vr" in zero.splitlines()



@pytest.mark.parametrize("key", sorted(energy.ORDER))
def test_order_checks_fail_just_below_zero(key, tmp_path):
    energy.check_order({key: 0.0}, "here", tmp_path)
    energy.check_order({key: 0.5}, "here", tmp_path)
    with pytest.raises(SpecError, match=rf"here: {key} = -0\.5 ps"):
        energy.check_order({key: -0.5}, "here", tmp_path)
    with pytest.raises(SpecError, match=rf"{key} = nan ps"):
        energy.check_order({key: float("nan")}, "here", tmp_path)


def test_order_checks_name_the_failing_figure_in_either_order(tmp_path):
    with pytest.raises(SpecError, match="ws_lag_ps = -1 ps"):
        energy.check_order({"ws_lead_ps": 3.0, "ws_lag_ps": -1.0}, "here", tmp_path)
    with pytest.raises(SpecError, match="ws_lead_ps = -1 ps"):
        energy.check_order({"ws_lead_ps": -1.0, "ws_lag_ps": 3.0}, "here", tmp_path)


@pytest.mark.parametrize("dip", [1.15, 1.0])
def test_word_line_edges_ignore_a_sag_between_the_two_steps(dip, tmp_path):
    """A 1.2 V pulse with 100 ps edges (10-90 %), whose top sags to dip between the steps."""
    wave = f"0 0 1n 0 1.125n 1.2 2n 1.2 2.1n {dip} 2.3n {dip} 2.4n 1.2 5n 1.2 5.125n 0"
    deck = "* edges\n" f"vline line 0 pwl({wave})\nrline line 0 1k\n.control\ntran 5p 6n 0 5p\n"
    deck += "\n".join(energy.edge_lines("line")) + "\n.endc\n"
    values = energy._run("edges", deck, spec.corner("tt_27"), tmp_path / "run", ("edge_rise_ps", "edge_fall_ps", "line_top"))
    assert values["line_top"] == pytest.approx(1.2, abs=1e-6)
    assert values["edge_rise_ps"] == pytest.approx(100, abs=2)
    assert values["edge_fall_ps"] == pytest.approx(100, abs=2)


# ---- timeline -----------------------------------------------------------------------

@pytest.mark.parametrize("kind", ["zero", "table"])
def test_every_write_starts_from_the_state_it_names(kind):
    writes = energy.windows(kind, 5.3)
    for before, after in zip(writes, writes[1:]):
        assert after["before"] == before["after"]
        assert after["we_up"] > before["end"]
    for w in writes:
        assert w["we_up"] < w["pch_up"] < w["wsel_up"] < w["wsel_down"] < w["pch_down"] < w["we_down"] < w["end"]
        assert w["figure"] == f"e{w['before']}{w['after']}"
    assert [w["figure"] for w in energy.windows("table", 5.3)] == ["e01", "e11", "e10", "e00"]


def test_din_changes_only_between_windows(setup):
    deck = energy.energy_deck(setup, "za16x16", "table", 5.3, 20)
    writes = energy.windows("table", 5.3)
    din = re.search(r"^vdin DIN_IN 0 pwl\((.*)\)$", deck, re.M)[1].split()
    times = [float(t.rstrip("n")) for t in din[2::2]]
    assert len(times) == 2 and writes[1]["end"] < times[0] < times[1] < writes[2]["we_up"]
    zero = energy.energy_deck(setup, "za16x16", "zero", 5.3, 20)
    assert "vdin" not in zero and "pcb0" in zero


# ---- bad input ----------------------------------------------------------------------

def test_unknown_assist_fails_with_one_line():
    done = run("bench", "energy_standin", "--corner", "tt_27", "--assist", "nokit")
    assert done.returncode != 0 and done.stdout == ""
    lines = done.stderr.strip().splitlines()
    assert len(lines) == 1 and "unknown assist 'nokit'" in lines[0]


def test_assist_file_without_the_subcircuit_fails(tmp_path):
    bad = tmp_path / "switch.spice"
    bad.write_text(".subckt assist VR EN VDD\n.ends assist\n")
    with pytest.raises(SpecError, match="has 3 ports"):
        energy.assist_choice(str(bad))
    bad.write_text(".subckt other VR EN VDD VSS\n.ends other\n")
    with pytest.raises(SpecError, match="defines no .subckt assist"):
        energy.assist_choice(str(bad))


def test_garbled_sizes_fail_with_one_line_and_overwrite_nothing(tmp_path):
    bad = tmp_path / "periphery.json"
    bad.write_text('{"cell": "periphery", "cells": {')
    before = {path: path.stat().st_mtime_ns for path in energy.OUT.glob("*")}
    done = run("bench", "energy_standin", "--corner", "tt_27", "--sizes", str(bad))
    assert done.returncode != 0 and done.stdout == ""
    lines = done.stderr.strip().splitlines()
    assert len(lines) == 1 and "not valid JSON" in lines[0]
    assert {path: path.stat().st_mtime_ns for path in energy.OUT.glob("*")} == before


@pytest.mark.parametrize("change, words", [
    (lambda d: d["cells"]["pullup"].pop("equaliser"), "pullup must give exactly"),
    (lambda d: d["cells"]["wdriver_za"]["stack"].update(w=0.152), "off the 5 nm grid"),
    (lambda d: d["nwell"].pop("za8t"), "nwell.za8t is missing"),
    (lambda d: d["cells"]["rowpair_za"].pop("clamp"), "rowpair_za must give exactly"),
])
def test_bad_sizes_fail(tmp_path, change, words):
    data = json.loads((ROOT / "sizes/periphery.json").read_text())
    change(data)
    path = tmp_path / "periphery.json"
    path.write_text(json.dumps(data))
    with pytest.raises(SpecError, match=words):
        periphery.read_sizes(path)


def test_assist_option_belongs_to_the_stand_in():
    done = run("bench", "hold", "--corner", "tt_27", "--assist", "none")
    assert done.returncode != 0 and "apply to energy_standin only" in done.stderr


def test_a_missing_figure_fails_the_run(tmp_path):
    deck = "* nothing\nv1 a 0 1\nr1 a 0 1k\n.control\nop\n.endc\n"
    with pytest.raises(SpecError, match="printed no e10"):
        energy._run("missing", deck, spec.corner("tt_27"), tmp_path / "run", ("e10",))


# ---- column gating, a short transient at tt_27 --------------------------------------

def test_a_column_writing_0_on_za16x16_toggles_nothing(setup, tmp_path):
    """Three columns with 13 fF lumped bitlines: za writing 0, za writing 1, and the 6T column."""
    write = energy.windows("zero", 5.0)[0]
    ramp = energy.ramp_ns(setup.write)
    we = energy.pwl(0, [(write["we_up"], 1), (write["we_down"], 0)], ramp)
    pch = energy.pwl(0, [(write["pch_up"], 1), (write["pch_down"], 0)], ramp)
    stop = write["end"]
    deck = f"""* column gating
.include {setup.periphery}
vsupply VDD 0 {{vdd}}
vpu1 VDD VPU1 0
vwe WE_IN 0 pwl({we})
vpch PCH_B_IN 0 pwl({pch})
xbwe WE_IN we VDD 0 ctlbuf
xbpch PCH_B_IN pchb VDD 0 ctlbuf
xpch pchb pch VDD 0 inverter
xg0 pch we 0 pcb0 VDD 0 colgate
xpu0 bl0 blb0 pcb0 VDD pullup
xd0 blb0 0 we pcb0 0 wdriver_za
xg1 pch we VDD pcb1 VDD 0 colgate
xpu1 bl1 blb1 pcb1 VPU1 pullup
xd1 blb1 VDD we pcb1 0 wdriver_za
xg2 pch we VDD pcb2 VDD 0 colgate
xpu2 bl2 blb2 pcb2 VDD pullup
xd2 bl2 blb2 0 we pcb2 VDD 0 wdriver_6t
cbl0 bl0 0 13f
cblb0 blb0 0 13f
cbl1 bl1 0 13f
cblb1 blb1 0 13f
cbl2 bl2 0 13f
cblb2 blb2 0 13f
.control
tran 5p {stop}n 0 5p
meas tran pcb0_pp pp v(pcb0) from=0 to={stop}n
meas tran blb0_pp pp v(blb0) from=0 to={stop}n
meas tran pcb1_max max v(pcb1) from=0 to={stop}n
meas tran blb1_min min v(blb1) from=0 to={stop}n
meas tran blb1_end find v(blb1) at={stop}n
meas tran q1 integ i(vpu1) from={write['pch_down']}n to={stop}n
meas tran pcb2_max max v(pcb2) from=0 to={stop}n
meas tran bl2_min min v(bl2) from=0 to={stop}n
meas tran blb2_min min v(blb2) from=0 to={write['pch_down']}n
let restore_ratio = q1 / (13f * 1.2)
print pcb0_pp blb0_pp pcb1_max blb1_min blb1_end restore_ratio pcb2_max bl2_min blb2_min
.endc
"""
    values = sim.run_point("colgate", spec.corner("tt_27"), None, ROOT / "build/netlist", tmp_path / "run",
                           deck=_deck(tmp_path, deck))
    got = {key: value[0] for key, value in values.items()}
    # za, writing 0: the pull-up stays on and WZ stays put. PCB takes a bump of about 80 mV
    # when PCH falls and the AOI's inner pMOS node shares its charge with it.
    assert got["pcb0_pp"] < 0.15 and got["blb0_pp"] < 0.01
    assert got["pcb1_max"] > 1.15 and got["blb1_min"] < 0.05           # za, writing 1: WZ pulled low
    assert got["blb1_end"] > 1.199                                     # and restored
    # The restore charge over the lumped 13 fF is 1.44 with the column devices' own junctions;
    # a driver still on while the pull-up restores (foot tied high) gives 2.0.
    assert 0.95 < got["restore_ratio"] < 1.7
    # 6T, writing 0: BL pulled low, BLB left high until the equaliser opens
    assert got["pcb2_max"] > 1.15 and got["bl2_min"] < 0.05 and got["blb2_min"] > 1.15


def _deck(tmp_path: Path, text: str) -> Path:
    path = tmp_path / "deck.sp"
    path.write_text(text)
    return path


def test_held_reference_pays_its_restore_from_the_supply(tmp_path):
    """A 100 fF row held at v_assist while EN is high, then restored: the supply gives C x 0.3 V x VDD.

    EN comes from a kit inverter and the step is the bench's 20 ps, the case in which
    trapezoidal integration made the rectified draw ring.
    """
    cells = tmp_path / "cells"
    cells.mkdir()
    for cell, ports in STUBS.items():
        (cells / f"{cell}.spice").write_text(f".subckt {cell} {ports}\n.ends {cell}\n")
    held = tmp_path / "za8t.toml"
    held.write_text(re.sub(r"^assist_vdd = [0-9.]+", "assist_vdd = 0.9", energy.SPEC.read_text(), count=1, flags=re.M))
    setup = energy.prepare("held", spec_path=held, cells_dir=cells, out=tmp_path / "out")
    assert setup.write["assist_vdd"] == 0.9
    assert "IDEAL, BENCH-ONLY" in setup.assist_file.read_text()
    deck = f"""* held assist
{energy.benchparams.params(setup.write)}
{energy.HELD_OPTIONS}
.include {setup.periphery}
.include {setup.assist_file}
vsupply VDD 0 {{vdd}}
venb ENB 0 pwl(0 {{vdd}} 1n {{vdd}} 1.05n 0 3n 0 3.05n {{vdd}})
vdrive VDRIVE 0 {{vdd}}
xen ENB EN VDRIVE 0 inverter
xassist VR EN VDD 0 assist
crow VR 0 100f
.control
tran 20p 5.01n 0 20p
meas tran vr_low find v(vr) at=2n
meas tran q integ i(vsupply) from=0 to=5n
let e_fj = -q * 1.2 * 1e15
print vr_low e_fj
.endc
"""
    path = tmp_path / "deck.sp"
    path.write_text(deck)
    values = sim.run_point("held", spec.corner("tt_27"), None, ROOT / "build/netlist", tmp_path / "run", deck=path)
    assert abs(values["vr_low"][0] - setup.write["assist_vdd"]) < 1e-3
    assert values["e_fj"][0] == pytest.approx(100e-15 * (1.2 - setup.write["assist_vdd"]) * 1.2 * 1e15, rel=0.02)

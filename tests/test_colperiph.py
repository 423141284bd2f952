"""The column periphery of both tiles: the gate's truth table with each driver, the sizing's picks."""

import json
import math
import subprocess
import sys
from pathlib import Path

import pytest

from conserve import netlist as nl
from conserve import sim, spec
from conserve.sizing import colperiph
from conserve.spec import SpecError

ROOT = Path(__file__).resolve().parents[1]
SPEC = spec.load(ROOT / "spec/za8t.toml")
CASE = ROOT / "tests/cases/column_sizes.json"


# ---- truth table -------------------------------------------------------------------------------

def _table_deck(tile: str, netlist: Path) -> str:
    """Every (PCH, WE, DIN) at tt_27, the bitlines tied to the supply through 20 kohm, so that a
    driver that pulls one is seen; prints PCB and both bitlines for each."""
    lines = [f"* truth table of {tile}", f".include {netlist}", ".param pch=0 we=0 din=0",
             "vdd VDD 0 {vdd}", "vss VSS 0 0", "vpch PCH 0 {pch * vdd}", "vwe WE 0 {we * vdd}", "vdin DIN 0 {din * vdd}",
             "rbl BL VDD 20k", "rblb BLB VDD 20k", f"xp BL BLB PCH WE DIN VDD VSS {tile}", ".control"]
    for pch in (0, 1):
        for we in (0, 1):
            for din in (0, 1):
                lines += [f"alterparam pch={pch}", f"alterparam we={we}", f"alterparam din={din}", "reset", "op",
                          "let pcb_v = v(xp.PCB)", "let bl_v = v(BL)", "let blb_v = v(BLB)", "print pcb_v bl_v blb_v"]
    lines.append(".endc")
    return "\n".join(lines) + "\n"


def _table(tile: str, tmp_path: Path) -> list:
    sizes = nl.read_sizes(CASE, tile)
    netlist = tmp_path / f"{tile}.spice"
    netlist.write_text(nl.render(sizes, str(CASE)))
    deck = tmp_path / "table.sp"
    deck.write_text(_table_deck(tile, netlist))
    values = sim.run_point("table", spec.corner("tt_27"), None, tmp_path, tmp_path / "run", deck=deck)
    assert all(len(values[key]) == 8 for key in ("pcb_v", "bl_v", "blb_v")), values
    half = 0.6
    return [(values["pcb_v"][k] > half, values["bl_v"][k] < half, values["blb_v"][k] < half) for k in range(8)]


@pytest.mark.parametrize("tile", ["colza", "col6t"])
def test_the_column_gate_and_driver_follow_their_truth_table(tile, tmp_path):
    """PCB = NAND(PCH, NAND(WE, MOVING)), MOVING = DIN on colza and high on col6t; colza pulls BLB
    only for WE and DIN; col6t pulls BLB for WE and DIN and BL for WE and not DIN."""
    found = _table(tile, tmp_path)
    k = 0
    for pch in (0, 1):
        for we in (0, 1):
            for din in (0, 1):
                moving = din if tile == "colza" else 1
                pcb = not (pch and not (we and moving))
                bl_low = tile == "col6t" and we and not din
                blb_low = bool(we and din)
                assert found[k] == (pcb, bl_low, blb_low), (pch, we, din, found[k])
                k += 1


def test_a_column_that_writes_0_keeps_its_pull_up_on(tmp_path):
    """The point of the ZA column: with PCH asserted, WE high and DIN low, PCB stays low."""
    found = _table("colza", tmp_path)
    pcb_high, _, blb_low = found[4 + 2 + 0]     # PCH 1, WE 1, DIN 0
    assert not pcb_high and not blb_low


# ---- sizes -------------------------------------------------------------------------------------

@pytest.mark.parametrize("tile", ["colza", "col6t"])
def test_devices_of_gives_every_device_on_the_grid(tile):
    devices = colperiph.devices_of(tile, 0.4, 2.0)
    assert set(devices) == set(nl.TOPOLOGY[tile])
    assert devices["PEQ"]["w"] == 0.24 and devices["NW2"]["w"] == 2.0 and devices["PP1"]["w"] == 0.3
    assert colperiph.devices_of(tile, 1.5, 0.3)["PP1"]["w"] == 0.75


def test_worst_of_in_both_orders_and_a_missing_figure_is_the_worst():
    assert colperiph.worst_of([120.0, 180.0]) == (1, 180.0)
    assert colperiph.worst_of([180.0, 120.0]) == (0, 180.0)
    assert colperiph.worst_of([120.0, math.inf]) == (1, math.inf)
    with pytest.raises(SpecError, match="no figures"):
        colperiph.worst_of([])


@pytest.mark.parametrize("q, din, written", [(1.081, 1, True), (1.079, 1, False), (0.119, 0, True), (0.121, 0, False)])
def test_a_written_state_just_past_each_rail_band(q, din, written):
    assert colperiph.flipped(q, din, 1.2) == written


class FakeColumn:
    """A column whose WZ fall time and restore time follow the widths: fall = 400 / driver ps,
    restore = 320 / pull-up ps, for every corner and DIN, times `slower` on the drawn cell."""

    def __init__(self, tile="colza", slower=1.0):
        self.tile, self.spec, self.runs, self.slower = tile, SPEC, 0, slower

    def run(self, devices, points, drawn=False):
        self.runs += len(points)
        scale = self.slower if drawn else 1.0
        return [{"wz_ps": [scale * 400 / devices["NW1"]["w"]], "restore_ps": [scale * 320 / devices["PBL"]["w"]]}
                for _ in points]


def test_size_takes_the_least_width_that_meets_each_target():
    devices = colperiph.size(FakeColumn(), log=lambda line: None)
    assert devices["NW1"]["w"] == 2.0          # 400 / 1.5 = 266.7 > 200, 400 / 2 = 200 meets
    assert devices["PBL"]["w"] == 0.4          # 320 / 0.3 = 1067 > 1000, 320 / 0.4 = 800 meets


def test_a_drawn_cell_that_misses_steps_each_width_up():
    """Drawn 1.3 times slower: the driver needs 400 x 1.3 / w <= 200, so 2.6 um, the next width 3.0;
    the pull-up 320 x 1.3 / w <= 1000, so 0.416 um, the next width 0.5."""
    devices = colperiph.size(FakeColumn(slower=1.3), log=lambda line: None)
    assert devices["NW1"]["w"] == 3.0 and devices["PBL"]["w"] == 0.5


def test_a_drawn_cell_that_never_meets_fails():
    with pytest.raises(SpecError, match="widest driver tried"):
        colperiph.size(FakeColumn(slower=2.0), log=lambda line: None)


def test_size_fails_when_no_width_meets():
    class Slow(FakeColumn):
        def run(self, devices, points, drawn=False):
            return [{"wz_ps": [1e6], "restore_ps": [1.0]} for _ in points]
    with pytest.raises(SpecError, match="no driver width"):
        colperiph.size(Slow(), log=lambda line: None)


def test_a_run_that_printed_no_fall_counts_as_never_reached():
    class Never(FakeColumn):
        def run(self, devices, points, drawn=False):
            return [{"restore_ps": [1.0]} for _ in points]
    with pytest.raises(SpecError, match="no driver width"):
        colperiph.size(Never(), log=lambda line: None)


def _periphery(restore, wz, written=True, write_fc=0.2, leak_fc=0.01):
    corners = {"tt_27": {"din1": {"restore_ps": restore[0], "written": written, "wz_ps": wz[0]},
                         "din0": {"restore_ps": 0.0, "written": True}},
               "ss_125": {"din1": {"restore_ps": restore[1], "written": True, "wz_ps": wz[1]},
                          "din0": {"restore_ps": 0.0, "written": True}}}
    return {"colza": {"corners": corners, "zero_word": {"tt_27": {"write_fc": write_fc, "leak_fc": leak_fc},
                                                        "ss_125": {"write_fc": 0.1, "leak_fc": 0.05}}},
            "col6t": {"corners": corners}}


def test_predicted_takes_each_worst_in_both_orders():
    one = colperiph.predicted(_periphery((600.0, 860.0), (120.0, 160.0)))
    other = colperiph.predicted(_periphery((860.0, 600.0), (160.0, 120.0)))
    assert one["colza_precharge_ps"] == {"figure": 860.0, "corner": "ss_125"}
    assert other["colza_precharge_ps"] == {"figure": 860.0, "corner": "tt_27"}
    assert one["col6t_write_line_fall_ps"] == {"figure": 160.0, "corner": "ss_125"}
    assert one["colza_zero_word_excess_fc"] == {"figure": 0.19, "corner": "tt_27"}
    assert one["colza_writes_missed"]["figure"] == 0


def test_predicted_counts_a_missed_write():
    found = colperiph.predicted(_periphery((600.0, 860.0), (120.0, 160.0), written=False))
    assert found["colza_writes_missed"] == {"figure": 1, "corner": "tt_27 DIN=1"}


# ---- the command -------------------------------------------------------------------------------

def _conserve(*args, cwd=ROOT):
    return subprocess.run([sys.executable, "-m", "conserve", *args], cwd=cwd, capture_output=True, text=True,
                          env={"PYTHONPATH": str(ROOT / "src"), "PATH": "/usr/bin:/bin", "PDK_ROOT": "/opt/pdk"})


def test_from_a_column_file_of_other_rows_fails_and_writes_nothing(tmp_path):
    start = tmp_path / "start"
    start.mkdir()
    doc = json.loads((ROOT / "sizes/column.json").read_text())
    doc["rows"] = 32
    (start / "column.json").write_text(json.dumps(doc))
    out = tmp_path / "out"
    done = _conserve("size", "column", "--rows", "16", "--bits", "16", "--from", str(start), "--out", str(out))
    assert done.returncode != 0
    assert len(done.stderr.strip().splitlines()) == 1 and "sized for 32 rows" in done.stderr
    assert not out.exists()


def test_a_spec_without_the_column_table_fails(tmp_path):
    text = (ROOT / "spec/za8t.toml").read_text()
    start, end = text.index("[column]"), text.index("[targets]")
    bare = tmp_path / "bare.toml"
    bare.write_text(text[:start] + text[end:])
    done = _conserve("size", "column", "--rows", "16", "--bits", "16", "--spec", str(bare), "--out", str(tmp_path / "o"))
    assert done.returncode != 0 and "no [column] table" in done.stderr
    assert not (tmp_path / "o").exists()


@pytest.mark.parametrize("key, value, words", [("restore_ps", 20, "outside"), ("wz_mv", "60", "must be a number"),
                                               ("spare", 1, "unknown entries")])
def test_a_garbled_column_table_fails(tmp_path, key, value, words):
    text = (ROOT / "spec/za8t.toml").read_text()
    line = f"{key} = {json.dumps(value)}\n"
    text = text.replace("[column]\n", "[column]\n" + line, 1) if key == "spare" else \
        "\n".join(f"{key} = {json.dumps(value)}" if row.startswith(f"{key} =") else row for row in text.split("\n"))
    bad = tmp_path / "bad.toml"
    bad.write_text(text)
    with pytest.raises(SpecError, match=words):
        spec.load(bad)

"""The generators' own connectivity check (conserve.layout.connect): drawn nets against the
nets the generator meant. These tests plant shorts and opens in drawn cells and check that
the check names them, and that build() then writes nothing.

Signoff's LVS (Magic and netgen) is not run or wrapped here.
"""

import copy
import json
import random
from pathlib import Path

import pytest

from conserve.layout import cells, connect
from conserve.layout.draw import Canvas
from conserve.netlist import read_sizes
from conserve.spec import SpecError

ROOT = Path(__file__).resolve().parents[1]


def sizes(cell, **changes):
    data = copy.deepcopy(read_sizes(ROOT / f"sizes/{cell}.json"))
    for name, (w, l) in changes.items():
        data["devices"][name] = {"w": w, "l": l}
    return data


def drawn(cell, **changes) -> Canvas:
    return cells.draw(cell, sizes(cell, **changes))


def vdd_rail(canvas):
    """The VDD rail's Metal1 box: the pin box labelled VDD."""
    for layer, label, x, y in canvas.texts:
        if label == "VDD":
            return next(b for b in canvas.boxes["Metal1.pin"] if b[0] <= x <= b[2] and b[1] <= y <= b[3])
    raise AssertionError("no VDD label")


def blb_line(canvas):
    for layer, label, x, y in canvas.texts:
        if label == "BLB" and layer == "Metal2.text":
            return next(b for b in canvas.boxes["Metal2.pin"] if b[0] <= x <= b[2])
    raise AssertionError("no BLB label")


# ---- the committed sizes and the case of issue 2 --------------------------------------------

@pytest.mark.parametrize("cell", ["za8t", "ref6t"])
def test_committed_sizes_connect_as_meant(cell):
    assert cells.connectivity(cell, sizes(cell)) == []


def test_the_sizes_of_issue_2_draw_with_bitline_and_supply_apart():
    # N4 0.27/0.5 with P1 0.15/0.2, N1 0.3/0.2, N2 = N3 0.305: the landing of N4's BLB contact
    # used to grow up into the VDD rail (BLB shorted to VDD)
    data = sizes("za8t", P1=(0.15, 0.2), N1=(0.3, 0.2), N2=(0.305, 0.13), N3=(0.305, 0.13), N4=(0.27, 0.5))
    assert cells.connectivity("za8t", data) == []


@pytest.mark.parametrize("n4_l", [0.13, 0.4, 0.5, 0.6])
def test_long_n4_keeps_its_blb_landing_clear_of_the_vdd_rail(n4_l):
    canvas = drawn("za8t", N4=(0.27, n4_l))
    rail = vdd_rail(canvas)
    line = blb_line(canvas)
    # Metal1 under the BLB line, below the rail: none of it may reach within M1_b of the rail
    m1s = canvas.r("M1_b")
    below = [b for b in canvas.boxes["Metal1.drawing"]
             if b[0] < line[2] and b[2] > line[0] and b[1] < rail[1]]
    assert below and max(b[3] for b in below) <= rail[1] - m1s
    assert connect.check(canvas) == []


def test_random_sizes_that_draw_connect_as_meant():
    """Seeded random za8t sizes (N1, N4, P1: W 0.15-0.6, L 0.13-0.5; N2 = N3 and RB W 0.15-1.0)."""
    rng = random.Random(5)
    checked = 0
    for _ in range(60):
        def g(lo, hi):
            return round(round(rng.uniform(lo, hi) / 0.005) * 0.005, 3)
        changes = {k: (g(0.15, 0.6), g(0.13, 0.5)) for k in ("N1", "N4", "P1")}
        n23 = g(0.15, 1.0)
        changes.update(N2=(n23, 0.13), N3=(n23, 0.13), RB=(g(0.15, 1.0), 0.13))
        try:
            canvas = drawn("za8t", **changes)
        except SpecError:
            continue                         # sizes the generator refuses (one line) are not drawn
        assert connect.check(canvas) == [], changes
        checked += 1
    assert checked >= 40


# ---- planted shorts and opens ------------------------------------------------------------------

def plant_blb_to_vdd(canvas, gap):
    """A Metal1 bar from the BLB line's Via1 landing near the top up to GAP nm below the rail."""
    rail = vdd_rail(canvas)
    line = blb_line(canvas)
    top = max((b for b in canvas.boxes["Metal1.drawing"] if b[0] < line[2] and b[2] > line[0] and b[3] < rail[1]),
              key=lambda b: b[3])
    canvas.box("Metal1.drawing", top[0], top[1], top[0] + 200, rail[1] - gap)
    return canvas


def test_a_planted_short_names_both_nets():
    errors = connect.check(plant_blb_to_vdd(drawn("za8t"), 0))
    assert len(errors) == 1 and errors[0].startswith("nets BLB and VDD are joined")


def test_a_bar_5nm_short_of_the_rail_is_no_short():
    assert connect.check(plant_blb_to_vdd(drawn("za8t"), 5)) == []


def test_the_short_reads_the_same_whatever_the_order_of_the_marks():
    one = plant_blb_to_vdd(drawn("za8t"), 0)
    other = plant_blb_to_vdd(drawn("za8t"), 0)
    other.probes.reverse()
    other.texts.reverse()
    assert connect.check(one)[0].split(" (")[0] == connect.check(other)[0].split(" (")[0] == "nets BLB and VDD are joined"


def test_a_short_through_a_tie_in_the_well_is_found():
    # n+ diffusion of BL's contact drawn into the NWell would be a well tie (VDD) to an extractor
    canvas = drawn("ref6t")
    x0, y0, x1, y1 = canvas.bbox()
    bl = next(p for p in canvas.probes if p[0] == "BL" and p[1] == "Cont.drawing")
    canvas.box("NWell.drawing", bl[2] - 300, bl[3] - 300, bl[2] + 300, y1)   # joined to the cell's NWell
    errors = connect.check(canvas)
    assert any(e.startswith("nets BL and VDD are joined") for e in errors), errors


def test_a_missing_via_is_an_open():
    canvas = drawn("za8t")
    line = blb_line(canvas)
    vias = canvas.boxes["Via1.drawing"]
    top_via = max((v for v in vias if line[0] <= v[0] and v[2] <= line[2]), key=lambda v: v[1])
    vias.remove(top_via)                     # N4's BLB landing loses its via to the BLB line
    errors = connect.check(canvas)
    assert len(errors) == 1 and errors[0].startswith("net BLB is split into 2 pieces")


def test_a_mark_on_nothing_fails():
    canvas = drawn("za8t")
    canvas.probe("Q", "Metal3.drawing", -1000, -1000)
    errors = connect.check(canvas)
    assert any("Q at (-1.000, -1.000) um on Metal3.drawing lies on no drawn shape" in e for e in errors)


def test_a_label_on_an_untraced_layer_fails():
    canvas = drawn("za8t")
    canvas.text("Metal5.text", "Q", 100, 100)
    assert any("the connectivity check traces no such layer" in e for e in connect.check(canvas))


def test_a_canvas_without_marks_fails():
    canvas = drawn("za8t")
    canvas.probes.clear()
    canvas.texts.clear()
    assert connect.check(canvas) == ["the generator marked no net, so there is nothing to compare the drawing with"]


# ---- build() writes nothing that does not connect as meant ---------------------------------------

def test_build_refuses_a_short_with_one_line_and_keeps_the_old_file(tmp_path, monkeypatch):
    plain = cells.GENERATORS["za8t"]

    def shorted(canvas, data):
        result = plain(canvas, data)
        plant_blb_to_vdd(canvas, 0)
        return result

    monkeypatch.setitem(cells.GENERATORS, "za8t", shorted)
    out = tmp_path / "za8t.gds"
    out.write_bytes(b"previous")
    with pytest.raises(SpecError) as caught:
        cells.build("za8t", ROOT / "sizes/za8t.json", out)
    message = str(caught.value)
    assert "\n" not in message and "nets BLB and VDD are joined" in message
    assert out.read_bytes() == b"previous" and sorted(p.name for p in tmp_path.iterdir()) == ["za8t.gds"]

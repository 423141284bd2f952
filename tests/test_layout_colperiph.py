"""The column periphery's generator (colza, col6t): the bitcell's pitch and bitlines, its own
nets at several sizes, bad sizes."""

import copy
import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

from conserve.layout import cells
from conserve.netlist import read_sizes

ROOT = Path(__file__).resolve().parents[1]
PROVISIONAL = ROOT / "tests/cases/column_sizes.json"
BITCELL = {"colza": "za8t", "col6t": "ref6t"}


def sizes(cell, **changes):
    data = copy.deepcopy(read_sizes(PROVISIONAL, cell))
    for name, (w, l) in changes.items():
        data["devices"][name] = {"w": w, "l": l}
    return data


def every(cell, w=None, l=None):
    data = sizes(cell)
    for device in data["devices"].values():
        device["w"] = device["w"] if w is None else w
        device["l"] = device["l"] if l is None else l
    return data


def run(*args):
    env = dict(os.environ, PYTHONPATH=str(ROOT / "src"))
    return subprocess.run([sys.executable, "-m", "conserve", *args], cwd=ROOT, env=env, capture_output=True, text=True)


def pins(canvas, metal, names):
    """Each named pin's box (nm) on METAL, from its text on the pin shape."""
    found = {}
    for layer, label, x, y in canvas.texts:
        if layer == f"{metal}.text" and label in names:
            found[label] = next(b for b in canvas.boxes[f"{metal}.pin"] if b[0] <= x <= b[2] and b[1] <= y <= b[3])
    return found


@pytest.mark.parametrize("cell", ["colza", "col6t"])
def test_width_and_bitlines_are_the_bitcells(cell):
    bitcell = read_sizes(ROOT / f"sizes/{BITCELL[cell]}.json")
    column = cells.draw(BITCELL[cell], bitcell)
    periphery = cells.draw(cell, sizes(cell))
    assert cells.footprint(cell, sizes(cell))[0] == cells.footprint(BITCELL[cell], bitcell)[0]
    ours, theirs = pins(periphery, "Metal2", ("BL", "BLB")), pins(column, "Metal2", ("BL", "BLB"))
    for line in ("BL", "BLB"):
        assert (ours[line][0], ours[line][2]) == (theirs[line][0], theirs[line][2])
        assert ours[line][1] == 0                        # enters at the bottom edge


@pytest.mark.parametrize("cell", ["colza", "col6t"])
def test_ports_are_labelled_on_their_layers(cell):
    canvas = cells.draw(cell, sizes(cell))
    width = cells.footprint(cell, sizes(cell))[0] * 1000
    lines = pins(canvas, "Metal3", ("PCH", "WE", "DIN"))
    assert set(lines) == {"PCH", "WE", "DIN"}
    for box in lines.values():
        assert (box[0], box[2]) == (0, width)            # across the cell, shared along a row
    rails = pins(canvas, "Metal1", ("VDD", "VSS"))
    assert rails["VSS"][1] == 0                          # VSS rail on the bottom edge
    assert rails["VDD"][3] == canvas.bbox()[3]           # VDD rail on the top edge


@pytest.mark.parametrize("cell,changes", [
    ("colza", {}),
    ("colza", {"NW1": (3.0, 0.13), "NW2": (3.0, 0.13)}),
    ("colza", {"PBL": (2.0, 0.13), "PBLB": (2.0, 0.13), "PEQ": (1.0, 0.15)}),
    ("colza", {"NM1": (0.6, 0.2), "PM2": (1.2, 0.15), "NP2": (0.9, 0.3), "PP2": (0.5, 0.18)}),
    ("col6t", {}),
    ("col6t", {"NW1": (2.5, 0.13), "NW2": (2.5, 0.13), "NW3": (2.0, 0.13), "NW4": (2.0, 0.13)}),
    ("col6t", {"PI": (0.3, 0.16), "NI": (1.4, 0.18), "PM1": (2.5, 0.15), "NM1": (3.0, 0.16)}),
], ids=["colza", "colza_wide_driver", "colza_wide_pullup", "colza_mixed_lengths",
        "col6t", "col6t_wide_driver", "col6t_mixed"])
def test_sizes_connect_as_meant(cell, changes):
    assert cells.connectivity(cell, sizes(cell, **changes)) == []


@pytest.mark.parametrize("cell,w,l", [("colza", 0.15, 0.13), ("colza", 5.0, 0.13), ("colza", None, 0.5),
                                      ("col6t", 0.15, 0.13), ("col6t", 5.0, 0.13), ("col6t", None, 0.2)],
                         ids=["colza_min", "colza_5um", "colza_l0.5", "col6t_min", "col6t_5um", "col6t_l0.2"])
def test_extreme_sizes_connect_as_meant(cell, w, l):
    assert cells.connectivity(cell, every(cell, w, l)) == []


def test_the_wider_device_makes_the_cell_taller_not_wider():
    small = cells.footprint("colza", sizes("colza"))
    large = cells.footprint("colza", sizes("colza", NW1=(3.0, 0.13), NW2=(3.0, 0.13)))
    assert large[0] == small[0] and large[1] > small[1]


@pytest.mark.parametrize("text", ['{"cell": "column", "colza": {"devices": {"PBL": ', None], ids=["garbled", "missing"])
def test_bad_sizes_file_fails_with_one_line_and_writes_nothing(tmp_path, text):
    path = tmp_path / "column.json"
    if text is not None:
        path.write_text(text)
    out = tmp_path / "gds" / "colza.gds"
    result = run("layout", "cell", "colza", "--sizes", str(path), "--out", str(out))
    assert result.returncode != 0
    assert len(result.stderr.strip().splitlines()) == 1
    assert not out.exists()


@pytest.mark.parametrize("cell,changes,words", [
    ("colza", {"NW1": (5.05, 0.13)}, "NW1 w = 5.05 um is past the generator's range"),
    ("col6t", {"PEQ": (0.3, 1.05)}, "PEQ l = 1.05 um is past the generator's range"),
    ("col6t", {name: (0.8, 0.285) for name in ("NW1", "NW2", "NW3", "NW4")}, "the write driver is 2.58 um wide"),
], ids=["w_past", "l_past", "does_not_fit"])
def test_size_past_the_range_fails_with_one_clear_line(tmp_path, cell, changes, words):
    path = tmp_path / "column.json"
    path.write_text(json.dumps({"cell": "column", cell: sizes(cell, **changes)}))
    out = tmp_path / f"{cell}.gds"
    result = run("layout", "cell", cell, "--sizes", str(path), "--out", str(out))
    assert result.returncode != 0
    assert len(result.stderr.strip().splitlines()) == 1 and words in result.stderr
    assert not out.exists()


@pytest.mark.parametrize("cell,changes", [
    ("colza", {"NW1": (5.0, 0.13)}),
    ("col6t", {name: (0.8, 0.28) for name in ("NW1", "NW2", "NW3", "NW4")}),
], ids=["w_at_most", "driver_just_fits"])
def test_just_inside_the_range_draws(cell, changes):
    assert cells.connectivity(cell, sizes(cell, **changes)) == []


@pytest.mark.parametrize("cell", ["colza", "col6t"])
def test_the_drawing_does_not_depend_on_the_hash_seed(cell, tmp_path):
    """Two processes with other string hashes draw the same shapes: the generator once picked a
    shared net of two gates in set order."""
    import klayout.db as db

    drawn = []
    for seed in ("1", "2"):
        out = tmp_path / f"{cell}_{seed}.gds"
        done = subprocess.run([sys.executable, "-m", "conserve", "layout", "cell", cell, "--sizes", str(PROVISIONAL),
                               "--out", str(out)], cwd=ROOT, capture_output=True, text=True,
                              env=dict(os.environ, PYTHONPATH=str(ROOT / "src"), PYTHONHASHSEED=seed))
        assert done.returncode == 0, done.stderr
        layout = db.Layout()
        layout.read(str(out))
        drawn.append(layout)
    assert db.LayoutDiff().compare(drawn[0], drawn[1], db.LayoutDiff.Silent)

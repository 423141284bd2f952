"""The sense amplifier's generator: the column's pitch and bitlines, its own nets, bad sizes."""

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


def sizes(**changes):
    data = copy.deepcopy(read_sizes(PROVISIONAL, "senseamp"))
    for name, (w, l) in changes.items():
        data["devices"][name] = {"w": w, "l": l}
    return data


def run(*args):
    env = dict(os.environ, PYTHONPATH=str(ROOT / "src"))
    return subprocess.run([sys.executable, "-m", "conserve", *args], cwd=ROOT, env=env, capture_output=True, text=True)


def bitlines(canvas):
    """x of the BL and BLB lines (nm) and the top of each, from their Metal2 pins."""
    found = {}
    for layer, label, x, y in canvas.texts:
        if layer == "Metal2.text" and label in ("BL", "BLB"):
            box = next(b for b in canvas.boxes["Metal2.pin"] if b[0] <= x <= b[2] and b[1] <= y <= b[3])
            found[label] = ((box[0] + box[2]) // 2, box[3])
    return found


def test_width_and_bitlines_are_the_columns():
    column = cells.draw("za8t", read_sizes(ROOT / "sizes/za8t.json"))
    amplifier = cells.draw("senseamp", sizes())
    width, height = cells.footprint("senseamp", sizes())
    assert width == cells.footprint("za8t", read_sizes(ROOT / "sizes/za8t.json"))[0]
    ours, theirs = bitlines(amplifier), bitlines(column)
    for line in ("BL", "BLB"):
        assert ours[line][0] == theirs[line][0]
        assert ours[line][1] == round(height * 1000)      # reaches the top edge


@pytest.mark.parametrize("changes", [
    {},
    {"M3": (2.0, 0.3), "M4": (2.0, 0.3), "M5": (4.0, 0.3)},
    {"M3": (6.0, 0.3), "M4": (6.0, 0.3), "M5": (12.0, 0.3)},
    {"M1": (0.3, 0.3), "M2": (0.3, 0.3)},
    {"M1": (0.8, 0.8), "M2": (0.8, 0.8)},
], ids=["provisional", "M3_2um", "M3_6um", "M1_0.3", "M1_0.8"])
def test_sizes_connect_as_meant(changes):
    assert cells.connectivity("senseamp", sizes(**changes)) == []


@pytest.mark.parametrize("text", ['{"cell": "column", "senseamp": {"devices": {"M1": ', None],
                         ids=["garbled", "missing"])
def test_bad_sizes_file_fails_with_one_line_and_writes_nothing(tmp_path, text):
    path = tmp_path / "column.json"
    if text is not None:
        path.write_text(text)
    out = tmp_path / "gds" / "senseamp.gds"
    result = run("layout", "cell", "senseamp", "--sizes", str(path), "--out", str(out))
    assert result.returncode != 0
    assert len(result.stderr.strip().splitlines()) == 1
    assert not out.exists()


@pytest.mark.parametrize("device,w,l,words", [
    ("M5", 25.0, 0.3, "M5 w = 25 um is past the generator's range"),
    ("M1", 0.4, 1.5, "M1 l = 1.5 um is past the generator's range"),
])
def test_size_past_the_range_fails_with_one_clear_line(tmp_path, device, w, l, words):
    path = tmp_path / "column.json"
    path.write_text(json.dumps({"cell": "column", "senseamp": sizes(**{device: (w, l)})}))
    out = tmp_path / "senseamp.gds"
    result = run("layout", "cell", "senseamp", "--sizes", str(path), "--out", str(out))
    assert result.returncode != 0
    assert len(result.stderr.strip().splitlines()) == 1 and words in result.stderr
    assert not out.exists()

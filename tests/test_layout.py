"""Layout generators: the kit's rule reader, footprints that follow sizes, and bad input.

DRC, LVS and extraction of the drawn cells are signoff's (signoff run ... --only drc,lvs,pex);
these tests cover the project's own code around them.
"""

import copy
import json
import os
import subprocess
import sys
import time
from pathlib import Path

import klayout.db as kdb
import pytest

from conserve.layout import cells, rules
from conserve.netlist import PORTS, read_sizes
from conserve.spec import SpecError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"


def run(*args):
    env = dict(os.environ, PYTHONPATH=str(ROOT / "src"))
    return subprocess.run([sys.executable, "-m", "conserve", *args], cwd=ROOT, env=env, capture_output=True, text=True)


def sizes(cell, **changes):
    data = copy.deepcopy(read_sizes(ROOT / f"sizes/{cell}.json"))
    for name, (w, l) in changes.items():
        data["devices"][name] = {"w": w, "l": l}
    return data


# ---- the rule and layer readers -------------------------------------------------------------

def test_known_rule_is_the_kits_value():
    table = json.loads(rules.rule_table_path().read_text())["drc_rules"]
    kit = rules.Rules()
    assert kit.um("Act_b") == table["Act_b"]
    assert kit.nm("Cnt_a") == round(table["Cnt_a"] * 1000)
    assert kit.area_nm2("M1_d") == round(table["M1_d"] * 1e6)


def test_unknown_rule_fails():
    with pytest.raises(SpecError, match="unknown design rule 'Act_zz'"):
        rules.Rules().um("Act_zz")


def test_missing_rule_table_fails(tmp_path):
    with pytest.raises(SpecError, match="cannot read the kit's rule table"):
        rules.Rules(tmp_path / "no_such.json")


def test_rule_table_without_drc_rules_fails():
    with pytest.raises(SpecError, match="has no drc_rules"):
        rules.Rules(CASES / "rules_no_table.json")


def test_layer_names_and_unknown_layer():
    layers = rules.Layers()
    assert layers["Metal1.pin"][0] == layers["Metal1.drawing"][0]
    assert layers["Metal1.pin"] != layers["Metal1.drawing"]
    with pytest.raises(SpecError, match="unknown layer"):
        layers["Metal9.drawing"]


# ---- footprints follow the sizes ---------------------------------------------------------------

def area(cell, data):
    w, h = cells.footprint(cell, data)
    return w * h


@pytest.mark.parametrize("cell,device,w,l", [
    ("za8t", "P1", 0.15, 1.0),      # a longer P1 widens the PMOS strip
    ("za8t", "N1", 1.0, 0.13),      # a wider N1 makes the NMOS strip taller
    ("za8t", "N4", 0.6, 0.13),      # a wider N4 widens its column
    ("ref6t", "N1", 0.6, 0.13),
    ("ref6t", "A2", 0.15, 0.4),     # a longer access device widens the strip
])
def test_footprint_grows_when_a_device_grows(cell, device, w, l):
    assert area(cell, sizes(cell, **{device: (w, l)})) > area(cell, sizes(cell))


def test_strip_height_takes_the_wider_device_in_either_order():
    base = area("ref6t", sizes("ref6t"))
    one = area("ref6t", sizes("ref6t", N1=(0.6, 0.13)))
    other = area("ref6t", sizes("ref6t", N2=(0.6, 0.13)))
    assert one > base and other > base and one == other


def test_footprint_is_fast_and_writes_nothing(tmp_path):
    before = set(os.listdir(ROOT / "build")) if (ROOT / "build").exists() else set()
    start = time.perf_counter()
    for cell in ("za8t", "ref6t"):
        cells.footprint(cell, sizes(cell))
    assert (time.perf_counter() - start) / 2 < 0.2
    after = set(os.listdir(ROOT / "build")) if (ROOT / "build").exists() else set()
    assert before == after


def test_footprint_refuses_sizes_of_the_other_cell():
    with pytest.raises(SpecError, match="not sizes of za8t"):
        cells.footprint("za8t", sizes("ref6t"))


# ---- build -------------------------------------------------------------------------------------

@pytest.mark.parametrize("cell", ["za8t", "ref6t"])
def test_build_labels_every_port_on_metal(cell, tmp_path):
    out = cells.build(cell, ROOT / f"sizes/{cell}.json", tmp_path / f"{cell}.gds")
    layout = kdb.Layout()
    layout.read(str(out))
    top = layout.top_cell()
    assert top.name == cell
    layers = rules.Layers()
    found = {}
    for metal in ("Metal1", "Metal2", "Metal3"):
        index = layout.find_layer(*layers[f"{metal}.text"])
        if index is None:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text():
                found.setdefault(shape.text.string, metal)
    for port in PORTS[cell].split():
        assert port in found, f"{cell}: port {port} has no label on metal"
    w, h = cells.footprint(cell, sizes(cell))
    box = top.bbox()
    assert (box.width() / 1000, box.height() / 1000) == (w, h)


def test_build_with_garbled_sizes_fails_with_one_line_and_writes_nothing(tmp_path):
    out = tmp_path / "za8t.gds"
    result = run("layout", "cell", "za8t", "--sizes", str(CASES / "garbled_sizes_za8t.json"), "--out", str(out))
    assert result.returncode != 0
    assert len(result.stderr.strip().splitlines()) == 1 and "not valid JSON" in result.stderr
    assert not out.exists() and os.listdir(tmp_path) == []


def test_build_with_garbled_sizes_keeps_an_old_layout(tmp_path):
    out = tmp_path / "za8t.gds"
    out.write_bytes(b"previous")
    result = run("layout", "cell", "za8t", "--sizes", str(CASES / "garbled_sizes_za8t.json"), "--out", str(out))
    assert result.returncode != 0
    assert out.read_bytes() == b"previous" and os.listdir(tmp_path) == ["za8t.gds"]


@pytest.mark.parametrize("w,ok", [(0.15, True), (0.145, False)])
def test_width_just_past_the_minimum_fails(tmp_path, w, ok):
    data = sizes("za8t", RA=(w, 0.13))
    path = tmp_path / "s.json"
    path.write_text(json.dumps(data))
    if ok:
        cells.build("za8t", path, tmp_path / "z.gds")
    else:
        with pytest.raises(SpecError, match="below the minimum"):
            cells.build("za8t", path, tmp_path / "z.gds")
        assert not (tmp_path / "z.gds").exists()


def test_sizes_of_the_wrong_cell_fail_and_write_nothing(tmp_path):
    result = run("layout", "cell", "za8t", "--sizes", "sizes/ref6t.json", "--out", str(tmp_path / "z.gds"))
    assert result.returncode != 0 and len(result.stderr.strip().splitlines()) == 1
    assert os.listdir(tmp_path) == []

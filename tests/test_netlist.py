"""Netlists from sizes, and the command line's handling of bad input."""

import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

from conserve import netlist
from conserve.spec import SpecError

ROOT = Path(__file__).resolve().parents[1]


def run(*args, cwd=ROOT):
    env = dict(os.environ, PYTHONPATH=str(ROOT / "src"))
    return subprocess.run([sys.executable, "-m", "conserve", *args], cwd=cwd, env=env, capture_output=True, text=True)


@pytest.mark.parametrize("cell", ["za8t", "ref6t"])
def test_netlist_has_the_ports_and_every_device(cell, tmp_path):
    out = tmp_path / f"{cell}.spice"
    assert netlist.write(ROOT / f"sizes/{cell}.json", out) == cell
    text = out.read_text()
    assert f".subckt {cell} {netlist.PORTS[cell]}" in text
    sizes = json.loads((ROOT / f"sizes/{cell}.json").read_text())["devices"]
    for name, size in sizes.items():
        line = next(line for line in text.splitlines() if line.startswith(f"X{name} "))
        assert f"w={size['w']:.3f}u" in line and f"l={size['l']:.3f}u" in line


def test_za8t_topology_follows_the_thesis():
    top = netlist.TOPOLOGY["za8t"]
    assert top["N3"][:3] == ("T", "WS", "VSS")      # tail under inverter B, gate WS
    assert top["N2"][2] == "T"
    assert top["N4"][:3] == ("BLB", "WWL", "QB")    # WZ is the wire BLB
    assert top["P1"][:2] == ("Q", "QB") and top["P2"][:2] == ("QB", "Q")


def _sizes(tmp_path, change):
    data = json.loads((ROOT / "sizes/za8t.json").read_text())
    change(data)
    path = tmp_path / "za8t.json"
    path.write_text(json.dumps(data))
    return path


@pytest.mark.parametrize("change, words", [
    (lambda d: d["devices"].pop("N3"), "exactly the devices"),
    (lambda d: d["devices"]["N4"].update(w=0.145), "below the minimum"),
    (lambda d: d["devices"]["N4"].update(w=0.152), "off the 5 nm grid"),
    (lambda d: d["devices"]["N4"].update(l="long"), "not a number"),
    (lambda d: d.update(cell="nokit"), "no known cell"),
])
def test_bad_sizes_fail(tmp_path, change, words):
    with pytest.raises(SpecError, match=words):
        netlist.read_sizes(_sizes(tmp_path, change))


def test_garbled_sizes_give_one_line_and_overwrite_nothing(tmp_path):
    bad = tmp_path / "bad.json"
    bad.write_text('{"cell": "za8t", "devices": {')
    out = tmp_path / "out.spice"
    out.write_text("keep me\n")
    done = run("netlist", "za8t", "--sizes", str(bad), "--out", str(out))
    assert done.returncode != 0
    assert len(done.stderr.strip().splitlines()) == 1 and "not valid JSON" in done.stderr
    assert out.read_text() == "keep me\n"


def test_unknown_cell_and_corner_fail_with_one_line():
    done = run("netlist", "nokit")
    assert done.returncode != 0 and len(done.stderr.strip().splitlines()) == 1
    done = run("bench", "hold", "--corner", "nokit")
    assert done.returncode != 0 and "unknown corner 'nokit'" in done.stderr


def test_size_cell_with_a_missing_spec_fails(tmp_path):
    done = run("size", "cell", "--vdd", "1.2", "--spec", str(tmp_path / "none.toml"), "--out", str(tmp_path / "o"))
    assert done.returncode != 0 and "cannot read spec" in done.stderr
    assert not (tmp_path / "o").exists()


def test_a_missing_kit_or_simulator_fails_with_one_line(tmp_path):
    env = dict(os.environ, PYTHONPATH=str(ROOT / "src"), PDK_ROOT=str(tmp_path / "nokit"))
    done = subprocess.run([sys.executable, "-m", "conserve", "bench", "leak", "--corner", "tt_27", "--jobs", "1"],
                          cwd=ROOT, env=env, capture_output=True, text=True)
    assert done.returncode != 0 and len(done.stderr.strip().splitlines()) == 1, done.stderr
    assert "the kit ihp-sg13g2 is not under PDK_ROOT" in done.stderr
    env = dict(os.environ, PYTHONPATH=str(ROOT / "src"), PATH=str(tmp_path))
    done = subprocess.run([sys.executable, "-m", "conserve", "bench", "leak", "--corner", "tt_27", "--jobs", "1"],
                          cwd=ROOT, env=env, capture_output=True, text=True)
    assert done.returncode != 0 and "ngspice is not on PATH" in done.stderr, done.stderr

"""Case C1 on the row pair at ss_125: how late WZ may be restored after a write of 1.

tests/cases/wz_restore.sp writes a word of 0->1 into row 0 of the row pair (the committed
periphery, the schematic of the committed za8t, which make test has before any layout or
extraction) and raises both BLB lines t_wz after WSEL falls through half supply. A bisection
on t_wz, to 5 ps, finds the latest restore that still loses the fresh 1s; a restore 5 ps
before that edge loses them, and one at the published hold (spec/za8t.toml [write] hold_ps)
keeps them all. The edge found is EDGE_PS, the figure the write study gives.
"""

from pathlib import Path

import pytest

from conserve import benchparams, netlist, sim, spec
from conserve.netlist import periphery

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests/cases/wz_restore.sp"
CORNER = "ss_125"
STEP_PS = 5.0
# The bisection's result on the schematic cell at ss_125 (write study, section The write's hold).
EDGE_PS = 237.2


@pytest.fixture(scope="module")
def pair(tmp_path_factory):
    work = tmp_path_factory.mktemp("wz_restore")
    cells = work / "cells"
    netlist.write(ROOT / "sizes/za8t.json", cells / "za8t.spice")
    periphery.write(ROOT / "sizes/periphery.json", work / "periphery.spice", "tests/test_write_hold.py")
    the_spec = spec.load(ROOT / "spec/za8t.toml")
    benchparams.write(the_spec, work / "write.spice")
    return work, cells, the_spec.write[spec.HOLD_KEY], {}


def lost(pair, t_wz: float) -> int:
    """Cells of row 0 (of 16) that do not hold the written 1, WZ restored t_wz ps after WSEL falls.

    The run is deterministic, so each t_wz runs once in the module and later asks reuse its count."""
    work, cells, _, known = pair
    if t_wz in known:
        return known[t_wz]
    text = DECK.read_text()
    assert "t_wz=460p" in text
    text = text.replace("t_wz=460p", f"t_wz={t_wz:g}p")
    text = text.replace("$ROOT/build/benches/periphery.spice", str(work / "periphery.spice"))
    text = text.replace("$ROOT/build/benches/write.spice", str(work / "write.spice"))
    folder = work / f"t{t_wz:g}"
    folder.mkdir()
    (folder / "deck.sp").write_text(text)
    values = sim.run_point("wz_restore", spec.corner(CORNER), None, cells, folder / "run", deck=folder / "deck.sp")
    assert len(values["lost"]) == 1
    known[t_wz] = int(values["lost"][0])
    return known[t_wz]


def latest_losing(pair, low: float, high: float) -> float:
    """The latest t_wz in low .. high, to STEP_PS, at which the write loses a 1; low must lose, high keep."""
    assert lost(pair, low) > 0, f"a restore at {low} ps keeps the word: no edge above it"
    assert lost(pair, high) == 0, f"a restore at {high} ps loses the word"
    while high - low > STEP_PS:
        middle = (low + high) / 2
        if lost(pair, middle) > 0:
            low = middle
        else:
            high = middle
    return low


@pytest.fixture(scope="module")
def edge(pair):
    return latest_losing(pair, 0.0, pair[2])


def test_the_edge_is_the_one_the_study_gives(edge):
    assert edge == pytest.approx(EDGE_PS, abs=STEP_PS)


def test_a_restore_just_before_the_edge_loses_the_fresh_ones(pair, edge):
    assert lost(pair, edge - STEP_PS) > 0


def test_a_restore_at_the_published_hold_keeps_them(pair):
    assert pair[2] == 460
    assert lost(pair, pair[2]) == 0

"""The write-trip search (benches/writetrip.ctl, through benches/wtrip.sp), run with ngspice on a stand-in cell whose trip is known.

tests/cases/za8t_standin.spice is an ideal latch: its write path opens when WWL passes lth, in
both directions, so the lowest level that flips is lth (less about 1 mV: the 0.2 mV wide step
already passes enough current in a 2 ns pulse a little below lth). The search halves [0, vdd] ten
times (1.2 mV) and prints the lowest level found to flip.
"""

import re
from pathlib import Path

import pytest

from conserve import benchparams, sim, spec
from conserve.sim import SimError

ROOT = Path(__file__).resolve().parents[1]
STANDIN = ROOT / "tests/cases/za8t_standin.spice"
WRITE = ROOT / "build/benches/write.spice"


@pytest.fixture(scope="module", autouse=True)
def write_parameters():
    """The deck includes build/benches/write.spice (`make benches`); made from spec/za8t.toml if missing."""
    if not WRITE.exists():
        benchparams.write(spec.load(ROOT / "spec/za8t.toml"), WRITE)


def standin(folder: Path, **values) -> Path:
    """A netlist folder whose za8t.spice is the stand-in with its .subckt defaults replaced."""
    text = STANDIN.read_text()
    for name, value in values.items():
        text, count = re.subn(rf"(\.subckt za8t .*\b{name}=)\S+", rf"\g<1>{value}", text)
        assert count == 1, name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "za8t.spice").write_text(text)
    return folder


def wtrip(tmp_path, **values) -> dict:
    cells = standin(tmp_path / "cells", **values)
    return sim.run_point("wtrip", spec.corner("tt_27"), None, cells, tmp_path / "run")


def test_written_at_0_89_prints_at_most_0_9(tmp_path):
    values = wtrip(tmp_path, lth=0.89)
    for name in ("wwl_0to1_v", "wwl_1to0_v"):
        assert len(values[name]) == 1
        assert 0.89 - 2e-3 <= values[name][0] <= 0.89 + 1.5e-3
        assert values[name][0] <= 0.9


def test_written_at_0_91_prints_more_than_0_9(tmp_path):
    values = wtrip(tmp_path, lth=0.91)
    for name in ("wwl_0to1_v", "wwl_1to0_v"):
        assert 0.9 < values[name][0] <= 0.91 + 1.5e-3


def test_never_written_prints_the_top_of_the_range(tmp_path):
    values = wtrip(tmp_path, lth=5)
    assert values["wwl_0to1_v"] == [1.2] and values["wwl_1to0_v"] == [1.2]
    log = (tmp_path / "run/run.log").read_text()
    assert "not written at the top of the range" in log


def test_a_state_lost_without_wwl_prints_the_top_not_zero(tmp_path):
    """A cell that flips with WWL at 0 V (here the write path is always open) holds nothing while WS
    is low: the search must not report 0 V (design review DR1) but the top of the range."""
    values = wtrip(tmp_path, lth=-1)
    assert values["wwl_0to1_v"] == [1.2] and values["wwl_1to0_v"] == [1.2]
    assert "flips with WWL at 0 V" in (tmp_path / "run/run.log").read_text()


def test_a_cell_without_the_storage_nodes_fails(tmp_path):
    """The deck sets the state by .ic on xdut.q and xdut.qb: a netlist without them is an error, never a figure."""
    cells = tmp_path / "cells"
    cells.mkdir()
    text = STANDIN.read_text().replace(" q ", " qx ").replace("(q,", "(qx,").replace(",q)", ",qx)")
    (cells / "za8t.spice").write_text(text)
    with pytest.raises(SimError):
        sim.run_point("wtrip", spec.corner("tt_27"), None, cells, tmp_path / "run")

"""benches/leak.sp run with ngspice on the stand-in cell (tests/cases/za8t_standin.spice), whose
leakage is three resistors of known power."""

import re
from pathlib import Path

import pytest

from conserve import sim, spec
from conserve.sim import SimError

ROOT = Path(__file__).resolve().parents[1]
STANDIN = ROOT / "tests/cases/za8t_standin.spice"


def leak(tmp_path, **values):
    text = STANDIN.read_text()
    for name, value in values.items():
        text, count = re.subn(rf"(\.subckt za8t .*\b{name}=)\S+", rf"\g<1>{value}", text)
        assert count == 1, name
    cells = tmp_path / "cells"
    cells.mkdir()
    (cells / "za8t.spice").write_text(text)
    return sim.run_point("leak", spec.corner("tt_27"), None, cells, tmp_path / "run")


def test_power_of_each_state_is_the_sum_over_the_supplies(tmp_path):
    """At 1.2 V: VDD to VSS through 14.4 GOhm is 1.44 / 14.4e9 = 100 pW; BL to VSS through 28.8 GOhm
    is 50 pW (the bitline's leakage counts); VDD to qb through 7.2 GOhm is 200 pW, drawn only while
    qb is low (the stored 1). So the stored 0 gives 150 pW and the stored 1 350 pW, in that order."""
    values = leak(tmp_path, rvv="14.4e9", rbl="28.8e9", rvqb="7.2e9")
    assert values["cell_pw"] == pytest.approx([150.0, 350.0], rel=1e-3)


def test_a_state_not_held_stops_the_run(tmp_path):
    with pytest.raises(SimError, match="leak"):
        leak(tmp_path, keep="0")
    assert "the stored 1 was not held" in (tmp_path / "run/run.log").read_text()

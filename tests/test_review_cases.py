"""Second review of the plan (issue 5), case C1 of the review table, run at the cell level.

One za8t of the committed sizes at tt_27: a write of 1 whose bitline BLB returns
to the precharge level while WWL is still high loses the written 1 (the case held
for the plan); the same write with BLB rising after WWL has fallen keeps it.
The tile's rule (DIN, WE and PCH_B hold until WWL has fallen) is pending until
the tile exists: signoff/pending row todo:case:precharge_hold.
"""

import os
import subprocess
from pathlib import Path

import pytest

from conserve import benchparams, netlist, sim, spec

ROOT = Path(__file__).resolve().parents[1]


def q_end(tmp_path: Path, overlap: str) -> float:
    cells = tmp_path / "cells"
    netlist.write(ROOT / "sizes/za8t.json", cells / "za8t.spice")
    write = tmp_path / "write.spice"
    benchparams.write(spec.load(ROOT / "spec/za8t.toml"), write)
    body = (ROOT / "tests/cases/precharge_overlap.sp").read_text().split("\n", 1)[1]
    body = body.replace("$ROOT/build/netlist/za8t.spice", str(cells / "za8t.spice"))
    body = body.replace("$ROOT/build/benches/write.spice", str(write)).replace(".param overlap=500p", f".param overlap={overlap}")
    (tmp_path / ".spiceinit").write_text(sim.spiceinit())
    (tmp_path / "run.sp").write_text("* precharge overlap\n" + sim.header(spec.corner("tt_27"), None) + body + "\n.end\n")
    env = dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path))
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, env=env, capture_output=True, text=True)
    values = sim.parse_values(done.stdout)
    assert done.returncode == 0 and "q_end" in values, done.stdout[-2000:]
    return values["q_end"][0]


def test_precharge_while_wwl_is_high_loses_the_written_one(tmp_path):
    assert q_end(tmp_path, "500p") == 0


def test_precharge_after_wwl_has_fallen_keeps_the_written_one(tmp_path):
    assert q_end(tmp_path, "-300p") == 1

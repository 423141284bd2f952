"""Plain TPE of the sizing study's comparison, on a synthetic cell with no ngspice."""

import json
import subprocess
import sys
from pathlib import Path

import pytest

from conserve import spec as specmod
from conserve.sizing import cell as cellmod, compare, evaluate

ROOT = Path(__file__).resolve().parents[1]
SPEC = specmod.load(ROOT / "spec/za8t.toml")


class SyntheticSizer:
    """Figures that follow the widths; held says whether the mismatch check holds."""

    def __init__(self, held=True):
        self.spec = SPEC
        self.corners = [specmod.corner("ss_m40"), specmod.corner("ff_125")]
        self.targets = SPEC.targets
        self.counter = evaluate.Counter()
        self.held = held
        self.checked = 0

    def run(self, cell, devices, corners, benches):
        self.counter.runs += len(corners) * len(benches)
        read = 400 * devices["N2"]["w"] - 60 * devices["N4"]["w"]
        trip = 1.1 - 0.8 * devices["N4"]["w"] + 0.2 * devices["P1"]["l"]
        return {c.name: {"hold0": 300.0, "hold1": 300.0, "read0": read, "read1": read, "w0to1": trip,
                         "w1to0": trip, "drv0": 0.2, "drv1": 0.2} for c in corners}

    def mismatch(self, cell, devices, result):
        self.checked += 1
        self.counter.runs += 100
        return {row: {"margin_sigma": 5.0 if self.held else 1.0, "met": self.held} for row in cellmod.rows_in(result)}


def _search(sizer, bound=11.35, trials=30):
    plain = compare.Plain(sizer, bound, 1, log=lambda line: None)
    plain.search(trials)
    return plain


def test_plain_stops_at_the_first_design_that_meets_and_holds():
    sizer = SyntheticSizer()
    plain = _search(sizer)
    assert plain.found is not None and sizer.checked == 1
    assert plain.trials == plain.found["trial"] + 1
    assert plain.found["runs"] == sizer.counter.runs
    assert plain.found["area_um2"] <= 11.35 + 1e-9


def test_a_design_that_fails_under_mismatch_is_not_found_and_the_search_goes_on():
    sizer = SyntheticSizer(held=False)
    plain = _search(sizer, trials=15)
    assert plain.found is None and plain.trials == 15 and sizer.checked >= 1


def test_a_trial_past_the_area_bound_runs_nothing():
    sizer = SyntheticSizer()
    plain = _search(sizer, bound=1.0, trials=5)
    assert plain.found is None and sizer.counter.runs == 0 and plain.trials == 5


def _compare(args, out):
    out.mkdir(parents=True, exist_ok=True)
    (out / "plain.json").write_text("keep\n")
    return subprocess.run([sys.executable, "-m", "conserve.sizing.compare", *args, "--out", str(out)],
                          cwd=ROOT, capture_output=True, text=True)


@pytest.mark.parametrize("args, message", [
    (["--seed", "1", "--trials", "0"], "outside 1 .. 1000"),
    (["--seed", "1", "--trials", "2", "--jobs", "0"], "below 1"),
    (["--seed", "1", "--trials", "2", "--ref", "sizes/za8t.json"], "not ref6t"),
    (["--seed", "1", "--trials", "2", "--ref", "tests/cases/none_such.json"], "cannot read"),
    (["--seed", "1", "--trials", "2", "--spec", "tests/cases/sizing_garbled_spec.toml"], "not valid TOML"),
])
def test_bad_input_fails_with_one_line_and_writes_nothing(tmp_path, args, message):
    done = _compare(args, tmp_path / "out")
    assert done.returncode != 0
    lines = [line for line in done.stderr.splitlines() if line.strip()]
    assert len(lines) == 1 and message in lines[0], done.stderr
    assert (tmp_path / "out/plain.json").read_text() == "keep\n"
    assert sorted(p.name for p in (tmp_path / "out").iterdir()) == ["plain.json"]

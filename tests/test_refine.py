"""optuna refinement of za8t: scores, guards, ranking and repeatability on a synthetic cell."""

import json
import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from conserve import spec as specmod
from conserve.sizing import cell as cellmod, energy, evaluate, refine
from conserve.spec import SpecError

ROOT = Path(__file__).resolve().parents[1]
SPEC = specmod.load("spec/za8t.toml")
BOUND = 11.35


def test_score_just_past_the_area_bound():
    assert refine.score(BOUND, BOUND, 0.0) == BOUND
    assert refine.score(BOUND + 0.001, BOUND, 0.0) == pytest.approx(refine.AREA_MISS + 0.001)


def test_a_short_trial_scores_above_every_met_trial():
    assert refine.score(9.0, BOUND, -1e-6) > refine.score(BOUND, BOUND, 0.0)
    assert refine.score(9.0, BOUND, -0.2) > refine.score(9.0, BOUND, -0.1)


def _result(**rows):
    """One corner's figures at given row values (mV for SNM, V for trips)."""
    base = {"hold0": 300.0, "hold1": 300.0, "read0": 60.0, "read1": 60.0, "w0to1": 0.8, "w1to0": 0.8}
    return {"tt_27": base | rows}


def test_row_margin_is_the_lesser_of_target_and_limit_less_guard():
    read = SPEC.targets["read_snm_mv"]
    limit = read.min
    scale = cellmod.ROW_SCALE["read_snm"]
    result = _result(read1=limit + 40.0, read0=limit + 50.0)
    plain = cellmod.margins(result, SPEC.targets)["read_snm"]
    assert refine.row_margins(result, SPEC.targets, {})["read_snm"] == pytest.approx(min(plain, 40.0 / scale))
    # a guard of 0.5 units (50 mV) leaves the row 10 mV short of limit + guard
    assert refine.row_margins(result, SPEC.targets, {"read_snm": 0.5})["read_snm"] == pytest.approx(-10.0 / scale)
    others = sum(min(0.0, m) for r, m in refine.row_margins(result, SPEC.targets, {}).items() if r != "read_snm")
    assert refine.guarded_shortfall(result, SPEC.targets, {"read_snm": 0.5}) == pytest.approx(-10.0 / scale + others)


def test_write_guard_is_taken_below_the_upper_limit():
    trip = SPEC.targets["write_trip_1to0_v"]
    scale = cellmod.ROW_SCALE["write_trip_1to0"]
    just_in = _result(w1to0=trip.max - 0.0501)
    just_out = _result(w1to0=trip.max - 0.0499)
    guard = {"write_trip_1to0": 0.05 / scale}
    assert refine.row_margins(just_in, SPEC.targets, guard)["write_trip_1to0"] >= 0
    assert refine.row_margins(just_out, SPEC.targets, guard)["write_trip_1to0"] < 0


def test_rows_are_judged_on_the_corners_that_ran_them():
    """wtrip ran at ss_m40 only and hold and read at ff_125 only, as the screen runs them."""
    trip = SPEC.targets["write_trip_1to0_v"]
    result = {"ss_m40": {"w0to1": 0.8, "w1to0": trip.max + 0.1},
              "ff_125": {"hold0": 300.0, "hold1": 300.0, "read0": 60.0, "read1": 60.0}}
    margins = refine.row_margins(result, SPEC.targets, {})
    assert set(margins) == set(refine.SCREEN_ROWS)
    assert margins["write_trip_1to0"] < 0
    assert refine.guarded_shortfall(result, SPEC.targets, {}) < 0
    del result["ss_m40"]
    with pytest.raises(SpecError, match="write_trip_1to0: no corner of the trial holds w1to0"):
        refine.row_margins(result, SPEC.targets, {})


def test_guard_bands_in_row_units_and_a_garbled_sigma_fails():
    found = {"read_snm": {"worst_corner": "fs_125", "corners": {"fs_125": {"sigma": 17.0}}},
             "write_trip_1to0": {"worst_corner": "ss_m40", "corners": {"ss_m40": {"sigma": 0.016}}}}
    bands = refine.guard_bands(found, 3.0)
    assert bands["read_snm"] == pytest.approx(3.0 * 17.0 / cellmod.ROW_SCALE["read_snm"])
    assert bands["write_trip_1to0"] == pytest.approx(3.0 * 0.016 / cellmod.ROW_SCALE["write_trip_1to0"])
    found["read_snm"]["corners"]["fs_125"]["sigma"] = math.nan
    with pytest.raises(SpecError, match="read_snm: the sigma of its samples is not a number"):
        refine.guard_bands(found, 3.0)


def test_values_are_clipped_into_the_space_and_snapped():
    devices = cellmod.za_devices(0.9, 0.5, 0.13, 0.352, 0.4, 0.305, 0.15)
    values = refine.values_of(devices)
    assert values["N1w"] == refine.SPACE["N1w"][1]
    assert values["N4w"] == 0.35
    assert refine.devices_of(values)["N2"] == {"w": 0.305, "l": 0.13}


class FakeSizer:
    """A cell whose figures follow its widths, so that the study has something to find."""

    def __init__(self):
        self.corners = [specmod.corner("ss_m40"), specmod.corner("ff_125")]
        self.targets = SPEC.targets
        self.spec = SPEC
        self.counter = evaluate.Counter()

    def run(self, cell, devices, corners, benches):
        self.counter.runs += len(corners) * len(benches)
        read = 400 * devices["N2"]["w"] - 60 * devices["N4"]["w"]
        trip = 1.1 - 0.8 * devices["N4"]["w"] + 0.2 * devices["P1"]["l"]
        return {c.name: {"hold0": 300.0, "hold1": 300.0, "read0": read, "read1": read, "w0to1": trip, "w1to0": trip}
                for c in corners}


def _study(seed, trials=12):
    sizer = FakeSizer()
    screen = {"hold": ["ff_125"], "read": ["ff_125"], "wtrip": ["ss_m40"]}
    refiner = refine.Refiner(sizer, screen, {}, 1e9, seed)
    refiner.study(None, trials)
    return refiner


def test_same_seed_same_trials_and_another_seed_differs():
    first, second = _study(3), _study(3)
    assert [json.dumps(d, sort_keys=True) for _, _, d, _ in first.trials] == \
           [json.dumps(d, sort_keys=True) for _, _, d, _ in second.trials]
    other = _study(4)
    assert [d for _, _, d, _ in other.trials] != [d for _, _, d, _ in first.trials]


def test_every_trial_is_on_the_grid_and_in_the_space():
    for _, _, devices, _ in _study(5).trials:
        values = refine.values_of(devices)
        for key, value in values.items():
            assert abs(value / cellmod.GRID_UM - round(value / cellmod.GRID_UM)) < 1e-6
        assert refine.devices_of(values) == devices


def test_ranked_is_least_area_first_whatever_the_trial_order():
    bound = 20.0
    refiner = refine.Refiner(FakeSizer(), {}, {}, bound, 1)
    small = cellmod.za_devices(0.3, 0.2, 0.13, 0.3, 0.4, 0.3, 0.15)
    large = cellmod.za_devices(0.5, 0.5, 0.13, 0.4, 0.5, 0.4, 0.15)
    a_small, a_large = cellmod.area("za8t", small), cellmod.area("za8t", large)
    assert a_small < a_large
    for order in ((small, large), (large, small)):
        refiner.trials = [(cellmod.area("za8t", d), cellmod.area("za8t", d), d, {}) for d in order]
        assert [d for _, d in refiner.ranked()] == [small, large]
    refiner.trials = [(bound + 1.0, a_small, small, {}), (a_large, a_large, large, {})]
    assert [d for _, d in refiner.ranked()] == [large]


def test_equal_areas_rank_by_the_zero_write_energy_in_both_orders():
    """Two trials of one area (stated equal here) differ only in N3, whose WS gate the
    energy estimate counts: the narrower ranks first whatever the trial order."""
    refiner = refine.Refiner(FakeSizer(), {}, {}, 20.0, 1)
    lean = cellmod.za_devices(0.3, 0.2, 0.13, 0.3, 0.4, 0.2, 0.15)
    wide = cellmod.za_devices(0.3, 0.2, 0.13, 0.3, 0.4, 0.25, 0.15)
    assert energy.zero_write(lean, 1.2)["zero"] < energy.zero_write(wide, 1.2)["zero"]
    for order in ((lean, wide), (wide, lean)):
        refiner.trials = [(10.0, 10.0, d, {}) for d in order]
        assert [d for _, d in refiner.ranked()] == [lean, wide]
        assert [d for _, d in refiner.ranked(by_energy=False)] == sorted(
            order, key=lambda d: json.dumps(d, sort_keys=True))


def test_the_refinement_does_not_import_the_sizing():
    """conserve.sizing.refine takes the rows it shares with conserve.sizing.cell from
    conserve.sizing.rows, so neither imports the other's module (no import circle)."""
    code = "import sys, conserve.sizing.refine; sys.exit('conserve.sizing.cell' in sys.modules)"
    done = subprocess.run([sys.executable, "-c", code], env=dict(os.environ, PYTHONPATH=str(ROOT / "src")),
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr

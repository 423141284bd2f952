"""Margins in mismatch sigma (src/conserve/margins.py), on hand-made values with hand-computed answers."""

import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

from conserve import margins
from conserve.margins import MarginError

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "tests/cases/margins/signoff/config.toml"
VALUES = ROOT / "tests/cases/margins_values.csv"
SIGNOFF_VALUES = ROOT / "tests/fixtures/signoff_values_issue7.csv"
SIGNOFF_CONFIG = ROOT / "tests/fixtures/signoff_issue7/signoff/za16x16.toml"   # the configuration of commit 577f82c


def by_row(found):
    return {m.row: m for m in found}


def test_hand_computed_margins():
    found = by_row(margins.margins(CONFIG, VALUES, ("za8t",)))
    hold = found["hold_snm"]
    assert (hold.corner, hold.lobe, hold.nominal) == ("ff_125", 1, 200)
    # lobe 1 at ff_125: 190 200 210 170, mean 192.5, deviations squared 875 over 3
    assert hold.sigma == pytest.approx(math.sqrt(875 / 3), rel=1e-12)
    assert hold.sigmas == pytest.approx(20 / math.sqrt(875 / 3), rel=1e-12)
    assert (hold.worst_sample, hold.past, hold.total) == (170, 1, 8)
    trip = found["write_trip_1to0"]
    assert (trip.corner, trip.nominal) == ("ss_m40", 0.88)
    assert trip.sigma == pytest.approx(0.0305505, rel=1e-5)
    assert trip.sigmas == pytest.approx(0.02 / 0.0305505, rel=1e-5)
    assert trip.worst_sample == 0.92 and trip.worst_where.endswith("ss_m40 sample 3")
    assert (trip.past, trip.total) == (1, 6)


def write_values(tmp_path, lines):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + "\n".join(lines) + "\n")
    return path


def trip_values(nominal, samples=(0.85, 0.86, 0.87)):
    lines = [f"write_trip_1to0,ss_m40,{nominal},V,layout", "write_trip_1to0,tt_27,0.7,V,layout"]
    lines += [f"write_trip_1to0_mc_worst,ss_m40 sample {i},{v},V,layout" for i, v in enumerate(samples, 1)]
    return lines


def hold_values(first, second):
    lines = [f"hold_snm,ff_125,{first},mV,layout", f"hold_snm,tt_27,{second},mV,layout"]
    lines += [f"hold_snm_mc_worst,{corner} sample {i},{v},mV,layout"
              for corner in ("ff_125", "tt_27") for i, v in enumerate((300, 310, 320, 330), 1)]
    return lines


def test_just_past_the_upper_limit_gives_a_negative_margin(tmp_path):
    hold = hold_values(250, 260)
    inside = by_row(margins.margins(CONFIG, write_values(tmp_path, trip_values(0.8999) + hold), ("za8t",)))
    assert inside["write_trip_1to0"].sigmas > 0
    past = by_row(margins.margins(CONFIG, write_values(tmp_path, trip_values(0.9001) + hold), ("za8t",)))
    assert past["write_trip_1to0"].sigmas == pytest.approx(-0.0001 / 0.01, rel=1e-6)


def test_just_past_the_lower_limit_gives_a_negative_margin(tmp_path):
    trip = trip_values(0.8)
    inside = by_row(margins.margins(CONFIG, write_values(tmp_path, hold_values(180.1, 260) + trip), ("za8t",)))
    assert inside["hold_snm"].sigmas > 0
    past = by_row(margins.margins(CONFIG, write_values(tmp_path, hold_values(179.9, 260) + trip), ("za8t",)))
    assert past["hold_snm"].sigmas == pytest.approx(-0.1 / numpy.std([300, 310, 320, 330], ddof=1), rel=1e-9)


def test_a_tie_at_the_worst_takes_the_corner_with_samples(tmp_path):
    lines = ["write_trip_1to0,ff_m40,0.85,V,layout"] + trip_values(0.85) + hold_values(250, 260)
    assert by_row(margins.margins(CONFIG, write_values(tmp_path, lines), ("za8t",)))["write_trip_1to0"].corner == "ss_m40"


@pytest.mark.parametrize("first, second, worst", [(250, 260, "ff_125"), (260, 250, "tt_27")])
def test_the_least_corner_is_worst_for_a_lower_limit_in_either_order(tmp_path, first, second, worst):
    path = write_values(tmp_path, hold_values(first, second) + trip_values(0.8))
    assert by_row(margins.margins(CONFIG, path, ("za8t",)))["hold_snm"].corner == worst


@pytest.mark.parametrize("order", [("ss_m40", "sf_m40"), ("sf_m40", "ss_m40")])
def test_the_greatest_corner_is_worst_for_an_upper_limit_in_either_order(tmp_path, order):
    lines = [f"write_trip_1to0,{order[0]},0.81,V,layout", f"write_trip_1to0,{order[1]},0.83,V,layout"]
    lines += [f"write_trip_1to0_mc_worst,{corner} sample {i},{v},V,layout"
              for corner in order for i, v in enumerate((0.8, 0.82), 1)]
    found = by_row(margins.margins(CONFIG, write_values(tmp_path, lines + hold_values(250, 260)), ("za8t",)))
    assert found["write_trip_1to0"].corner == order[1]


def test_a_worst_corner_without_samples_fails(tmp_path):
    lines = trip_values(0.8) + ["write_trip_1to0,ff_m40,0.89,V,layout"] + hold_values(250, 260)
    with pytest.raises(MarginError, match="worst corner ff_m40 has no mismatch samples"):
        margins.margins(CONFIG, write_values(tmp_path, lines), ("za8t",))


def test_a_row_without_values_fails(tmp_path):
    with pytest.raises(MarginError, match="row hold_snm has no values"):
        margins.margins(CONFIG, write_values(tmp_path, trip_values(0.8)), ("za8t",))


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(MarginError, match="cannot read values file"):
        margins.margins(CONFIG, tmp_path / "none.csv", ("za8t",))


@pytest.mark.parametrize("text, message", [
    ("row;where;value\n", "does not begin with the header"),
    ("", "does not begin with the header"),
    ("row,where,value,unit,netlist\n", "holds no values"),
    ("row,where,value,unit,netlist\nhold_snm,ff_125,abc,mV,layout\n", "is not a number"),
    ("row,where,value,unit,netlist\nhold_snm,ff_125,nan,mV,layout\n", "not finite"),
    ("row,where,value,unit,netlist\nhold_snm,ff_125,300,mV\n", "4 fields where 5 belong"),
    ("row,where,value,unit,netlist\nhold_snm,nokit,300,mV,layout\n", "is no corner or sample"),
    ('row,where,value,unit,netlist\nsense_offset_mean,"tt_27, median of 40 samples",-4,mV,layout\n',
     "is no corner or sample"),
    ('row,where,value,unit,netlist\nsense_offset_sigma,"tt_27, sigma of 40 samples",abc,mV,layout\n', "is not a number"),
])
def test_garbled_values_file_fails(tmp_path, text, message):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(MarginError, match=message):
        margins.read_values(path)


def test_a_statistic_over_samples_is_read_and_not_kept(tmp_path):
    """signoff prints a row with a statistic (sense_offset_mean) as one figure at its corner."""
    path = tmp_path / "values.csv"
    path.write_text('row,where,value,unit,netlist\nsense_offset_mean,"tt_27, mean of 40 samples",-4.05,mV,layout\n'
                    "hold_snm,ff_125,300,mV,layout\n")
    assert margins.read_values(path) == {"hold_snm": {"ff_125": {0: [300.0]}}}


def test_sigma_agrees_with_numpy_on_a_signoff_run():
    """The fixture is spec/values.csv of the sign-off run of issue 7 with that run's configuration, the za8t rows only."""
    found = by_row(margins.margins(SIGNOFF_CONFIG, SIGNOFF_VALUES, ("za8t",)))
    values = margins.read_values(SIGNOFF_VALUES)
    for m in found.values():
        runs = values[m.samples_row][m.corner]
        spread = numpy.array([runs[sample][m.lobe] for sample in sorted(runs)])
        assert m.sigma == pytest.approx(numpy.std(spread, ddof=1), rel=1e-9)
        assert m.mean == pytest.approx(numpy.mean(spread), rel=1e-12)


def run(*args, cwd=ROOT):
    env = dict(os.environ, PYTHONPATH=str(ROOT / "src"))
    return subprocess.run([sys.executable, "-m", "conserve", *args], cwd=cwd, env=env, capture_output=True, text=True)


def test_command_writes_the_table(tmp_path):
    out = tmp_path / "margins.md"
    done = run("margins", "--values", str(VALUES), "--config", str(CONFIG), "--cell", "za8t",
               "--run", "the test values", "--out", str(out))
    assert done.returncode == 0, done.stderr
    assert "| hold_snm | za8t | ff_125 |" in done.stdout
    assert "+1.17 |" in out.read_text() and "the test values" in out.read_text()


def test_command_on_bad_values_fails_with_one_line_and_keeps_the_old_file(tmp_path):
    out = tmp_path / "margins.md"
    out.write_text("old\n")
    bad = tmp_path / "values.csv"
    shutil.copy(VALUES, bad)
    bad.write_text(bad.read_text().replace("0.92", "x"))
    done = run("margins", "--values", str(bad), "--config", str(CONFIG), "--cell", "za8t", "--out", str(out))
    assert done.returncode != 0
    assert len(done.stderr.strip().splitlines()) == 1 and "is not a number" in done.stderr
    assert out.read_text() == "old\n"


def test_a_limited_row_that_no_row_samples_gets_no_margin_and_is_named(tmp_path):
    config = tmp_path / "signoff/config.toml"
    config.parent.mkdir()
    (tmp_path / "signoff/limits.toml").write_text((CONFIG.parent / "limits.toml").read_text())
    config.write_text(CONFIG.read_text() + '''
[[spec]]
name = "assist_flips"
figure = "rowpair.flips"
max = 0
unit = "cells"
cell = "za8t"
''')
    found = by_row(margins.margins(config, VALUES, ("za8t",)))
    assert "assist_flips" not in found and "hold_snm" in found
    assert margins.unsampled(config, ("za8t",)) == ["assist_flips"]
    assert margins.unsampled(CONFIG, ("za8t",)) == []

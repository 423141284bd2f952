"""The spec reader and the worst-corner reduction (src/conserve/spec.py)."""

import math
import re
import shutil
from pathlib import Path

import pytest

from conserve import benchparams, spec

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "spec/za8t.toml"


def test_default_spec_reads_the_locks_fifteen_corners():
    s = spec.load(SPEC)
    assert s.vdd == 1.2
    assert len(s.corners) == 15
    assert {c.process for c in s.corners} == {"tt", "ff", "ss", "fs", "sf"}
    assert {c.temp for c in s.corners} == {-40.0, 27.0, 125.0}
    assert s.mc_samples == 40
    assert s.write["pulse_ns"] > 0


def test_corner_names():
    assert spec.corner("ss_m40") == spec.Corner("ss_m40", "ss", -40.0, 1.2)
    assert spec.corner("fs_125").temp == 125.0


@pytest.mark.parametrize("name", ["nokit", "xx", "tt_26", "ts_27", "", "TT_27"])
def test_unknown_corner_fails(name):
    with pytest.raises(spec.SpecError, match="unknown corner"):
        spec.corner(name)


def test_missing_spec_fails(tmp_path):
    with pytest.raises(spec.SpecError, match="cannot read spec"):
        spec.load(tmp_path / "none.toml")


def test_garbled_spec_fails():
    with pytest.raises(spec.SpecError, match="not valid TOML"):
        spec.load(ROOT / "tests/cases/garbled_spec.toml")


def _edited(tmp_path, old, new):
    """The default spec with the first line matching the regular expression old replaced."""
    text, count = re.subn(old, new, SPEC.read_text(), count=1, flags=re.M)
    assert count == 1, old
    path = tmp_path / "za8t.toml"
    path.write_text(text)
    return path


def test_unknown_corner_in_spec_fails(tmp_path):
    with pytest.raises(spec.SpecError, match="unknown corner 'nokit'"):
        spec.load(_edited(tmp_path, r'"tt_m40", "tt_27"', '"nokit", "tt_27"'))


def test_missing_target_fails(tmp_path):
    with pytest.raises(spec.SpecError, match="retention_v"):
        spec.load(_edited(tmp_path, r"^retention_v = .*$", ""))


def test_non_number_fails(tmp_path):
    with pytest.raises(spec.SpecError, match="pulse_ns"):
        spec.load(_edited(tmp_path, r"^pulse_ns = \S+", 'pulse_ns = "two"'))


def test_the_published_hold_reaches_the_benches():
    s = spec.load(SPEC)
    assert s.write[spec.HOLD_KEY] == 460
    assert spec.HOLD_KEY not in spec.WRITE_KEYS
    assert ".param t_hold=460p\n" in benchparams.params(s.write)


def test_a_sizing_candidates_pulse_has_no_hold():
    s = spec.load(SPEC)
    candidate = {key: s.write[key] for key in spec.WRITE_KEYS}
    assert "t_hold" not in benchparams.params(candidate)


@pytest.mark.parametrize("line", ["", 'hold_ps = "late"', "hold_ps = 0.5"])
def test_a_missing_or_garbled_hold_fails(tmp_path, line):
    with pytest.raises(spec.SpecError, match="hold_ps"):
        spec.load(_edited(tmp_path, r"^hold_ps = .*$", line))


def test_guarded_bound_and_margin():
    low = spec.Target("hold_snm_mv", 180.0, None, 20.0)
    assert low.bound == 200.0
    assert low.margin(201.0) == pytest.approx(1.0)
    assert low.margin(199.0) == pytest.approx(-1.0)
    high = spec.Target("write_trip_1to0_v", None, 0.9, 0.03)
    assert high.bound == pytest.approx(0.87)
    assert high.margin(0.86) == pytest.approx(0.01)
    assert high.margin(0.88) == pytest.approx(-0.01)


def test_worst_of_a_lower_limit_is_the_least_in_both_orders():
    assert spec.worst({"ss_m40": 150.0, "tt_27": 300.0}, "min") == ("ss_m40", 150.0)
    assert spec.worst({"tt_27": 300.0, "ss_m40": 150.0}, "min") == ("ss_m40", 150.0)


def test_worst_of_an_upper_limit_is_the_greatest_in_both_orders():
    assert spec.worst({"ss_m40": 0.95, "ff_125": 0.6}, "max") == ("ss_m40", 0.95)
    assert spec.worst({"ff_125": 0.6, "ss_m40": 0.95}, "max") == ("ss_m40", 0.95)


@pytest.mark.parametrize("values", [{}, {"tt_27": math.nan}, {"tt_27": None}, {"tt_27": "0.5"}])
def test_worst_refuses_missing_values(values):
    with pytest.raises(spec.SpecError):
        spec.worst(values, "min")


def test_worst_refuses_an_unknown_sense():
    with pytest.raises(spec.SpecError):
        spec.worst({"tt_27": 1.0}, "best")


def test_process_names_stand_for_their_three_temperatures():
    names = [c.name for c in spec.corners("ff,tt")]
    assert names == ["ff_m40", "ff_27", "ff_125", "tt_m40", "tt_27", "tt_125"]
    assert len(spec.corners("ff,ss,fs,sf,tt")) == 15


def test_corner_names_still_work_and_mix_with_process_names():
    assert [c.name for c in spec.corners("ss_m40,sf_125")] == ["ss_m40", "sf_125"]
    assert [c.name for c in spec.corners("ss_m40,ff,ff_27")] == ["ss_m40", "ff_m40", "ff_27", "ff_125"]


@pytest.mark.parametrize("text", ["nokit", "ff,nokit", "xx_27", ",", ""])
def test_a_wrong_corner_word_fails(text):
    with pytest.raises(spec.SpecError):
        spec.corners(text)


def test_mismatch_check_of_the_default_spec():
    s = spec.load(SPEC)
    assert (s.mc_worst, s.mc_guard_sigma, s.mc_seed) == (2, 3.0, 1)


@pytest.mark.parametrize("old, new, message", [
    (r"^mc_worst = 2", "mc_worst = 1.5", "whole numbers"),
    (r"^mc_worst = 2", "mc_worst = 16", "outside"),
    (r"^mc_guard_sigma = 3.0", 'mc_guard_sigma = "three"', "must be a number"),
    (r"^mc_samples = 40", "mc_samples = 0", "needs corners.mc_samples above zero"),
])
def test_bad_mismatch_check_fails(tmp_path, old, new, message):
    with pytest.raises(spec.SpecError, match=message):
        spec.load(_edited(tmp_path, old, new))

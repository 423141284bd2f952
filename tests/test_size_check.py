"""`conserve size check` on stand-in benches, and twice on the real hold deck at tt_27."""

import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

from conserve import cli, sim
from conserve.sizing import check

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
HOLD_CASE = CASES / "size_check_hold_tt27.json"
ENV = dict(os.environ, PYTHONPATH=str(ROOT / "src"), OMP_NUM_THREADS="1")

# bench -> figures printed, as the decks print them
STANDIN = {
    "hold": {"snm_mv": [430.0, 410.0]},
    "read": {"snm_mv": [120.0, 70.0]},
    "wtrip": {"assist_level_v": [1.0], "wwl_0to1_v": [0.85], "wwl_1to0_v": [0.86]},
    "drv": {"drv_v": [0.05, 0.28]},
    "hold6t": {"snm_mv": [415.0, 415.0]},
}


def _sizes(tmp_path, predicted, cell="za8t", name="sizes.json"):
    doc = json.loads(HOLD_CASE.read_text())
    if cell == "ref6t":
        doc["devices"] = json.loads((ROOT / "sizes/ref6t.json").read_text())["devices"]
    doc["cell"] = cell
    doc["predicted"] = predicted
    path = tmp_path / name
    path.write_text(json.dumps(doc))
    return path


@pytest.fixture
def runs(monkeypatch):
    """Stands in for ngspice with STANDIN; records each (bench, corner) run."""
    done = []

    def run_point(name, corner, seed, netlist_dir, folder, **kwargs):
        assert (Path(netlist_dir) / "za8t.spice").is_file() or (Path(netlist_dir) / "ref6t.spice").is_file()
        assert Path(kwargs["write_file"]).is_file()
        done.append((name, corner.name))
        return {key: list(values) for key, values in STANDIN[name].items()}

    monkeypatch.setattr(check.sim, "run_point", run_point)
    return done


def _check(monkeypatch, *args):
    monkeypatch.setattr(sys, "argv", ["conserve", "size", "check", *args])
    try:
        cli.main()
    except SystemExit as exit_:
        return exit_.code
    return 0


def _errors(capsys):
    return [line for line in capsys.readouterr().err.splitlines() if line.strip()]


# ---- tolerance ------------------------------------------------------------------------------------

@pytest.mark.parametrize("row, corner, measured", [
    ("hold_snm", "ff_125", 410.0),
    ("read_snm", "fs_125", 70.0),
    ("write_trip_0to1", "sf_125", 0.85),
    ("write_trip_1to0", "sf_m40", 0.86),
    ("retention", "fs_125", 0.28),
])
@pytest.mark.parametrize("side", [1, -1])
def test_just_inside_and_just_outside_the_tolerance(tmp_path, runs, row, corner, measured, side):
    tolerance = check.TOLERANCE[row]
    for scale, within in ((0.99, True), (1.01, False)):
        path = _sizes(tmp_path, {row: {"figure": measured + side * scale * tolerance, "corner": corner}})
        outcome, = check.measure(check.read([path], check.specmod.load(ROOT / "spec/za8t.toml")), tmp_path / "work")
        assert outcome.measured == measured
        assert outcome.within is within, (row, scale, outcome.difference)


def test_the_command_passes_inside_and_fails_outside(tmp_path, monkeypatch, capsys, runs):
    inside = _sizes(tmp_path, {"hold_snm": {"figure": 410.99, "corner": "tt_27"}}, name="inside.json")
    outside = _sizes(tmp_path, {"hold_snm": {"figure": 411.01, "corner": "tt_27"}}, name="outside.json")
    assert _check(monkeypatch, "--sizes", str(inside), "--work", str(tmp_path / "work")) == 0
    out = capsys.readouterr().out
    row = next(line for line in out.splitlines() if "inside.json" in line)
    assert row.split()[3:] == ["tt_27", "410.990", "mV", "410.000", "mV", "-0.990", "mV", "1", "mV", "pass"], out
    assert _check(monkeypatch, "--sizes", str(inside), "--sizes", str(outside), "--work", str(tmp_path / "work")) != 0
    captured = capsys.readouterr()
    assert "FAIL" in captured.out
    errors = [line for line in captured.err.splitlines() if line.strip()]
    assert len(errors) == 1 and "outside.json hold_snm at tt_27 (-1.010 mV, tolerance 1 mV)" in errors[0], errors
    assert "inside.json" not in errors[0]


def test_every_row_outside_is_named(tmp_path, monkeypatch, capsys, runs):
    path = _sizes(tmp_path, {"hold_snm": {"figure": 400.0, "corner": "tt_27"},
                             "read_snm": {"figure": 70.5, "corner": "tt_27"},
                             "retention": {"figure": 0.3, "corner": "tt_27"}})
    assert _check(monkeypatch, "--sizes", str(path), "--work", str(tmp_path / "work")) != 0
    errors = _errors(capsys)
    assert len(errors) == 1
    assert "hold_snm at tt_27" in errors[0] and "retention at tt_27" in errors[0] and "read_snm" not in errors[0]


# ---- the worst of two figures ---------------------------------------------------------------------

@pytest.mark.parametrize("bench, key, row, first, second, worst", [
    ("hold", "snm_mv", "hold_snm", 430.0, 410.0, 410.0),
    ("hold", "snm_mv", "hold_snm", 410.0, 430.0, 410.0),
    ("read", "snm_mv", "read_snm", 120.0, 70.0, 70.0),
    ("read", "snm_mv", "read_snm", 70.0, 120.0, 70.0),
    ("drv", "drv_v", "retention", 0.05, 0.28, 0.28),
    ("drv", "drv_v", "retention", 0.28, 0.05, 0.28),
])
def test_the_worst_lobe_or_state_in_both_orders(tmp_path, monkeypatch, runs, bench, key, row, first, second, worst):
    monkeypatch.setitem(STANDIN, bench, {key: [first, second]})
    path = _sizes(tmp_path, {row: {"figure": worst, "corner": "ss_27"}})
    outcome, = check.measure(check.read([path], check.specmod.load(ROOT / "spec/za8t.toml")), tmp_path / "work")
    assert outcome.measured == worst and outcome.difference == 0.0


def test_each_bench_runs_once_per_corner_and_ref6t_runs_sign_offs_6t_deck(tmp_path, monkeypatch, capsys, runs):
    za8t = _sizes(tmp_path, {"write_trip_0to1": {"figure": 0.85, "corner": "ss_m40"},
                             "write_trip_1to0": {"figure": 0.86, "corner": "ss_m40"}})
    ref6t = _sizes(tmp_path, {"hold_snm": {"figure": 415.0, "corner": "ff_125"}}, cell="ref6t", name="ref6t.json")
    assert _check(monkeypatch, "--sizes", str(za8t), "--sizes", str(ref6t), "--work", str(tmp_path / "work")) == 0
    assert sorted(runs) == [("hold6t", "ff_125"), ("wtrip", "ss_m40")]
    assert "3 of 3 predicted figures within tolerance" in capsys.readouterr().out


def test_a_write_pulse_other_than_the_specs_is_noted(tmp_path, monkeypatch, capsys, runs):
    doc = json.loads(HOLD_CASE.read_text())
    doc["write"]["pulse_ns"] = 4.0
    path = tmp_path / "pulse.json"
    path.write_text(json.dumps(doc))
    assert _check(monkeypatch, "--sizes", str(path), "--work", str(tmp_path / "work")) != 0   # 429.013 against 410
    assert "pulse_ns 4 against 5" in capsys.readouterr().out


# ---- input that can't be checked -------------------------------------------------------------------

@pytest.mark.parametrize("sizes, message", [
    (str(CASES / "none_such_sizes.json"), "cannot read sizes"),
    (str(CASES / "garbled_sizes_za8t.json"), "is not valid JSON"),
    (str(CASES / "size_check_no_predicted.json"), 'holds no "predicted" table'),
    (str(CASES / "size_check_unknown_corner.json"), "names corner 'tt_85', which is not one of the 15 corners"),
    (str(CASES / "size_check_unknown_row.json"), "unknown predicted row 'static_noise'"),
])
def test_bad_sizes_fail_with_one_line_and_run_nothing(tmp_path, monkeypatch, capsys, runs, sizes, message):
    work = tmp_path / "work"
    assert _check(monkeypatch, "--sizes", str(HOLD_CASE), "--sizes", sizes, "--work", str(work)) != 0
    errors = _errors(capsys)
    assert len(errors) == 1 and message in errors[0], errors
    assert runs == [] and not work.exists()


@pytest.mark.parametrize("predicted, cell, message", [
    ({"retention": {"figure": 0.2, "corner": "tt_27"}}, "ref6t", "no sign-off row of za16x16.toml measures retention of ref6t"),
    ({"hold_snm": {"figure": "429", "corner": "tt_27"}}, "za8t", "predicted hold_snm has no finite figure"),
    ({"hold_snm": {"figure": 429.0}}, "za8t", "names corner None"),
    ({"hold_snm": 429.0}, "za8t", "predicted hold_snm has no finite figure"),
    ({}, "za8t", 'holds no "predicted" table'),
])
def test_garbled_predictions_fail(tmp_path, monkeypatch, capsys, runs, predicted, cell, message):
    path = _sizes(tmp_path, predicted, cell=cell)
    assert _check(monkeypatch, "--sizes", str(path), "--work", str(tmp_path / "work")) != 0
    errors = _errors(capsys)
    assert len(errors) == 1 and message in errors[0], errors
    assert runs == []


def test_no_sizes_file_fails(tmp_path, monkeypatch, capsys):
    assert _check(monkeypatch, "--work", str(tmp_path / "work")) != 0
    errors = _errors(capsys)
    assert len(errors) == 1 and "--sizes" in errors[0], errors


def test_a_bench_without_its_figure_fails_not_passes(tmp_path, monkeypatch, capsys, runs):
    monkeypatch.setitem(STANDIN, "hold", {"snm_mv": [float("nan"), 410.0]})
    path = _sizes(tmp_path, {"hold_snm": {"figure": 410.0, "corner": "tt_27"}})
    assert _check(monkeypatch, "--sizes", str(path), "--work", str(tmp_path / "work")) != 0
    captured = capsys.readouterr()
    errors = [line for line in captured.err.splitlines() if line.strip()]
    assert len(errors) == 1 and "expected 2 finite value(s) of snm_mv" in errors[0], errors
    assert "pass" not in captured.out


# ---- ngspice ----------------------------------------------------------------------------------------

def _real(tmp_path, sizes):
    return subprocess.run([sys.executable, "-m", "conserve", "size", "check", "--sizes", str(sizes),
                           "--work", str(tmp_path / "work"), "--jobs", "1"],
                          cwd=ROOT, env=ENV, capture_output=True, text=True)


def test_the_hold_deck_reproduces_the_measured_prediction(tmp_path):
    done = _real(tmp_path, HOLD_CASE)
    assert done.returncode == 0, done.stderr
    line = next(line for line in done.stdout.splitlines() if "hold_snm" in line)
    assert "tt_27" in line and line.endswith("pass"), done.stdout
    assert (tmp_path / "work").is_dir() and not any((tmp_path / "work").glob("*/netlist/ref6t.spice"))
    assert next((tmp_path / "work").glob("za8t_*/runs/hold_tt_27/run.log")).is_file()


def test_the_hold_deck_rejects_a_prediction_just_past_the_tolerance(tmp_path):
    doc = json.loads(HOLD_CASE.read_text())
    doc["predicted"]["hold_snm"]["figure"] += 1.01
    path = tmp_path / "past.json"
    path.write_text(json.dumps(doc))
    done = _real(tmp_path, path)
    assert done.returncode != 0
    errors = [line for line in done.stderr.splitlines() if line.strip()]
    assert len(errors) == 1 and "past.json hold_snm at tt_27 (-1.010 mV, tolerance 1 mV)" in errors[0], errors


def test_the_accepted_sizes_hold_their_predictions(tmp_path):
    """Every predicted figure of sizes/za8t.json and sizes/ref6t.json, rerun on the schematic at its corner."""
    spec = check.specmod.load(ROOT / "spec/za8t.toml")
    predictions = check.read([ROOT / "sizes/za8t.json", ROOT / "sizes/ref6t.json"], spec)
    assert {(p.cell, p.row) for p in predictions} >= {("za8t", row) for row in check.sizing.ROWS}
    outcomes = check.measure(predictions, tmp_path, jobs=2)
    assert check.verdict(outcomes).startswith(f"size check: {len(outcomes)} of {len(outcomes)}")

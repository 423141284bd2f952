"""`conserve size cell` (src/conserve/sizing/cell.py): worst-corner and lobe picking, margins,
ordering by area, the 5 nm grid, the output documents, and bad input (one error line,
non-zero exit, nothing written). No ngspice here; tests/test_sizing_equations.py runs it."""

import dataclasses
import json
import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from conserve import spec
from conserve import spec as specmod
from conserve.spec import SpecError
from conserve.sizing import cell, evaluate, runner

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "spec/za8t.toml"
ENV = dict(os.environ, PYTHONPATH=str(ROOT / "src"))


def _targets():
    return spec.load(SPEC).targets


def _res(**per_corner):
    return {name: dict(values) for name, values in per_corner.items()}


# ---- worst lobe and worst corner -----------------------------------------------------------------

def test_row_worst_takes_the_smaller_lobe_in_both_orders():
    a = _res(tt_27={"hold0": 300.0, "hold1": 250.0})
    b = _res(tt_27={"hold0": 250.0, "hold1": 300.0})
    assert cell.row_worst(a, "hold_snm") == ("tt_27", 250.0)
    assert cell.row_worst(b, "hold_snm") == ("tt_27", 250.0)


def test_row_worst_takes_the_least_snm_corner_in_both_orders():
    a = _res(tt_27={"read0": 90.0, "read1": 80.0}, ff_125={"read0": 60.0, "read1": 45.0})
    b = _res(ff_125={"read0": 60.0, "read1": 45.0}, tt_27={"read0": 90.0, "read1": 80.0})
    assert cell.row_worst(a, "read_snm") == ("ff_125", 45.0)
    assert cell.row_worst(b, "read_snm") == ("ff_125", 45.0)


def test_row_worst_takes_the_highest_write_trip_in_both_orders():
    a = _res(ss_m40={"w1to0": 0.88, "w0to1": 0.7}, tt_27={"w1to0": 0.75, "w0to1": 0.8})
    b = _res(tt_27={"w1to0": 0.75, "w0to1": 0.8}, ss_m40={"w1to0": 0.88, "w0to1": 0.7})
    for r in (a, b):
        assert cell.row_worst(r, "write_trip_1to0") == ("ss_m40", 0.88)
        assert cell.row_worst(r, "write_trip_0to1") == ("tt_27", 0.8)


def test_row_worst_takes_the_higher_retention_state_in_both_orders():
    for d0, d1 in ((0.2, 0.3), (0.3, 0.2)):
        assert cell.row_worst(_res(fs_125={"drv0": d0, "drv1": d1}), "retention") == ("fs_125", 0.3)


def test_a_missing_figure_fails_not_skipped():
    with pytest.raises(spec.SpecError):
        cell.row_worst(_res(tt_27={"hold0": 300.0, "hold1": float("nan")}), "hold_snm")


# ---- margins just past each guarded target ---------------------------------------------------------

@pytest.mark.parametrize("row, fig, inside, outside", [
    ("hold_snm", ("hold0", "hold1"), 200.5, 199.5),          # 180 mV + 20 mV guard
    ("read_snm", ("read0", "read1"), 40.5, 39.5),            # 0 mV + 40 mV guard
    ("write_trip_0to1", ("w0to1",), 0.869, 0.871),           # 0.9 V - 0.03 V guard
    ("write_trip_1to0", ("w1to0",), 0.869, 0.871),
    ("retention", ("drv0", "drv1"), 0.499, 0.501),           # 0.55 V - 0.05 V guard
])
def test_margin_sign_just_inside_and_just_past_each_target(row, fig, inside, outside):
    targets = _targets()
    good = _res(tt_27={f: inside for f in fig})
    bad = _res(tt_27={f: inside for f in fig})
    bad["tt_27"][fig[-1]] = outside
    assert cell.margins(good, targets)[row] > 0
    assert cell.margins(bad, targets)[row] < 0
    assert cell.shortfall(good, targets) == 0
    assert cell.shortfall(bad, targets) < 0


def test_shortfall_ranks_the_less_short_candidate_higher():
    targets = _targets()
    near = _res(ss_m40={"w1to0": 0.88})
    far = _res(ss_m40={"w1to0": 1.0})
    assert cell.shortfall(near, targets) > cell.shortfall(far, targets)


# ---- ordering by drawn area, grid ------------------------------------------------------------------

def test_by_area_orders_candidates_whatever_the_input_order():
    small = cell.ref_devices((0.15, 0.13), (0.15, 0.13), (0.15, 0.13))
    large = cell.ref_devices((0.15, 0.13), (0.6, 0.13), (0.15, 0.13))
    a = cell.by_area("ref6t", [large, small])
    b = cell.by_area("ref6t", [small, large])
    assert [d for _, d in a] == [d for _, d in b]
    assert a[0][0] < a[1][0]


@pytest.mark.parametrize("value, down, up", [(0.3, 0.3, 0.3), (0.3012, 0.3, 0.305), (0.2649, 0.265, 0.265),
                                             (0.13, 0.13, 0.13)])
def test_snap_to_the_5nm_grid(value, down, up):
    assert cell.snap(value) == down
    assert cell.snap_up(value) == up


class _SyntheticSizer(cell.Sizer):
    """A Sizer whose figures follow the widths, with no ngspice and no equations."""

    def equations_answer(self):
        devices = cell.za_devices(0.3, 0.2, 0.3, 0.2, 0.4, 0.2, 0.15)
        return devices, self.figures(devices, self.corners, ("wtrip", "hold", "read"))

    def run(self, cell_name, devices, corners, benches):
        self.counter.runs += len(corners) * len(benches)
        return self.figures(devices, corners, benches)

    @staticmethod
    def figures(devices, corners, benches):
        read = 400 * devices["N2"]["w"] - 60 * devices["N4"]["w"]
        trip = 1.1 - 0.8 * devices["N4"]["w"] / devices["N4"]["l"] * 0.4 + 0.2 * devices["P1"]["l"]
        figures = {"wtrip": {"w0to1": trip, "w1to0": trip}, "hold": {"hold0": 300.0, "hold1": 300.0},
                   "read": {"read0": read, "read1": read}, "drv": {"drv0": 0.2, "drv1": 0.2}}
        return {c.name: {k: v for b in benches for k, v in figures[b].items()} for c in corners}

    def mismatch(self, cell_name, devices, result):
        return {row: {"corners": {c: {"worst": 0.0, "mean": 0.0, "sigma": 0.01 * cell.ROW_SCALE[row], "misses": 0}
                                  for c in cell.worst_corners(result, row, self.spec.mc_worst)},
                      "worst_corner": cell.worst_corners(result, row, 1)[0], "margin_sigma": 5.0, "met": True}
                for row in cell.rows_in(result)}


def _synthetic(tmp_path, name):
    chosen = dataclasses.replace(spec.load(SPEC), refine_trials=12, refine_verify=3)
    chosen = dataclasses.replace(chosen, corners=tuple(c for c in chosen.corners if c.name in ("ss_m40", "ff_125")))
    sizer = _SyntheticSizer(chosen, tmp_path / name, log=lambda line: None)
    return sizer, sizer.size_za8t(8.7292)


def test_refinement_returns_a_verified_candidate_inside_the_area_goal(tmp_path):
    sizer, (devices, area_um2, result, found) = _synthetic(tmp_path, "one")
    assert area_um2 <= 1.3 * 8.7292 + 1e-9
    assert sizer.meets(result) and found and all(m["met"] for m in found.values())
    for d in devices.values():
        assert abs(d["w"] / 0.005 - round(d["w"] / 0.005)) < 1e-6 and abs(d["l"] / 0.005 - round(d["l"] / 0.005)) < 1e-6
    assert devices["N2"] == devices["N3"]
    assert sizer.runs_to_met is not None


def test_refinement_repeats_itself(tmp_path):
    first = _synthetic(tmp_path, "one")[1]
    second = _synthetic(tmp_path, "two")[1]
    assert json.dumps(first[0]) == json.dumps(second[0]) and first[1] == second[1]


# ---- the document -----------------------------------------------------------------------------------

def test_document_is_deterministic_and_names_each_rows_worst_corner():
    s = spec.load(SPEC)
    devices = cell.za_devices(0.35, 0.2, 0.2, 0.315, 0.4, 0.335, 0.15)
    result = _res(ss_m40={"w1to0": 0.869, "w0to1": 0.7, "hold0": 500, "hold1": 460, "read0": 300, "read1": 200,
                          "drv0": 0.1, "drv1": 0.12},
                  ff_125={"w1to0": 0.4, "w0to1": 0.76, "hold0": 450, "hold1": 340, "read0": 180, "read1": 45.8,
                          "drv0": 0.2, "drv1": 0.22})
    one = json.dumps(cell.document("za8t", devices, 10.1, result, s), indent=2)
    two = json.dumps(cell.document("za8t", devices, 10.1, result, s), indent=2)
    assert one == two
    doc = json.loads(one)
    assert doc["predicted"]["write_trip_1to0"] == {"figure": 0.869, "corner": "ss_m40"}
    assert doc["predicted"]["read_snm"] == {"figure": 45.8, "corner": "ff_125"}
    assert doc["predicted"]["retention"] == {"figure": 0.22, "corner": "ff_125"}
    assert set(doc) == {"cell", "generated_by", "devices", "area_um2", "write", "predicted", "energy_fj"}
    assert doc["energy_fj"]["zero"] == pytest.approx(doc["energy_fj"]["e00"] + doc["energy_fj"]["e10"], abs=0.02)


# ---- runner and figures: missing or garbled input ------------------------------------------------

def test_a_figure_with_the_wrong_count_or_a_nan_fails():
    with pytest.raises(runner.sim.SimError):
        runner.figure({"snm_mv": [300.0]}, "snm_mv", 2, "hold at tt_27")
    with pytest.raises(runner.sim.SimError):
        runner.figure({"snm_mv": [300.0, float("nan")]}, "snm_mv", 2, "hold at tt_27")
    with pytest.raises(runner.sim.SimError):
        runner.figure({}, "wwl_1to0_v", 1, "wtrip at tt_27")
    assert runner.figure({"snm_mv": [1.0, 2.0]}, "snm_mv", 2, "x") == [1.0, 2.0]


def test_a_missing_deck_fails(tmp_path):
    with pytest.raises(runner.sim.SimError, match="missing"):
        runner.run_bench("x", spec.corner("tt_27"), tmp_path, tmp_path / "run", deck=tmp_path / "none.sp")


def test_a_writing_deck_without_write_parameters_fails(tmp_path):
    with pytest.raises(runner.sim.SimError, match="write.spice"):
        runner.run_bench("ref6t_wtrip", spec.corner("tt_27"), tmp_path, tmp_path / "run",
                         deck=evaluate.DECKS / "ref6t_wtrip.sp")


def test_unknown_bench_or_cell_fails(tmp_path):
    with pytest.raises(spec.SpecError):
        evaluate.evaluate("za8t", {}, {}, [spec.corner("tt_27")], ("nosuch",), tmp_path)
    with pytest.raises(spec.SpecError):
        evaluate.evaluate("nocell", {}, {}, [spec.corner("tt_27")], ("hold",), tmp_path)


# ---- the command line: bad spec, one error line, nothing written ---------------------------------

def _size(args, out):
    out.mkdir(parents=True, exist_ok=True)
    (out / "za8t.json").write_text("keep\n")
    done = subprocess.run([sys.executable, "-m", "conserve", "size", "cell", *args, "--out", str(out)],
                          cwd=ROOT, env=ENV, capture_output=True, text=True)
    return done


@pytest.mark.parametrize("args, message", [
    (["--vdd", "1.2", "--spec", "tests/cases/none_such_spec.toml"], "cannot read spec"),
    (["--vdd", "1.2", "--spec", "tests/cases/sizing_garbled_spec.toml"], "not valid TOML"),
    (["--vdd", "1.0", "--spec", "spec/za8t.toml"], "differs from the spec"),
    (["--vdd", "1.2", "--from", "tests/cases/no_such_folder"], "is no folder"),
    (["--vdd", "1.2", "--from", "sizes", "--trials", "0"], "outside 1 .. 1000"),
    (["--vdd", "1.2", "--from", "sizes", "--samples", "1"], "outside 2 .. 10000"),
    (["--vdd", "1.2", "--from", "tests/cases"], "cannot read"),
    (["--vdd", "1.2", "--seed", "-1"], "outside 0 .. 2^32 - 1"),
    (["--vdd", "1.2", "--seed", str(2 ** 32)], "outside 0 .. 2^32 - 1"),
])
def test_bad_input_fails_with_one_line_and_writes_nothing(tmp_path, args, message):
    done = _size(args, tmp_path / "out")
    assert done.returncode != 0
    lines = [line for line in done.stderr.splitlines() if line.strip()]
    assert len(lines) == 1 and message in lines[0], done.stderr
    assert (tmp_path / "out/za8t.json").read_text() == "keep\n"
    assert sorted(p.name for p in (tmp_path / "out").iterdir()) == ["za8t.json"]


# ---- a target that no size can meet -------------------------------------------------------------

class _StandinSizer:
    """Stands in for the ngspice-driven Sizer with the committed cells' worst figures after extraction."""

    def __init__(self, spec, out_dir, work=None, log=print):
        self.notes, self.log = [], log
        self.counter = evaluate.Counter()

    def fit_models(self):
        pass

    def size_ref6t(self):
        devices = {n: {"w": 0.15, "l": 0.13} for n in ("P1", "N1", "P2", "N2", "A1", "A2")}
        result = _res(ss_m40={"w1to0": 0.845, "w0to1": 0.845, "hold0": 416, "hold1": 416, "read0": 147, "read1": 147})
        return devices, 8.729, result

    def size_za8t(self, ref_area):
        devices = cell.za_devices(0.3, 0.2, 0.2, 0.305, 0.4, 0.385, 0.15)
        result = _res(ss_m40={"w1to0": 0.866, "w0to1": 0.72, "hold0": 500, "hold1": 345, "read0": 300, "read1": 42,
                              "drv0": 0.1, "drv1": 0.22})
        return devices, 10.112, result, self.found

    found: dict = {}


def _size_in_process(monkeypatch, spec_path, out):
    from conserve import cli
    monkeypatch.setattr(cell, "Sizer", _StandinSizer)
    monkeypatch.setattr(sys, "argv", ["conserve", "size", "cell", "--vdd", "1.2", "--spec", str(spec_path),
                                      "--out", str(out)])
    try:
        cli.main()
    except SystemExit as exit_:
        return exit_.code
    return 0


def test_sizes_that_meet_every_target_exit_zero_unmarked(tmp_path, monkeypatch):
    assert _size_in_process(monkeypatch, SPEC, tmp_path / "sizes") == 0
    assert "unmet" not in json.loads((tmp_path / "sizes/za8t.json").read_text())


def test_a_target_no_size_meets_writes_the_best_marked_unmet_and_exits_non_zero(tmp_path, monkeypatch, capsys):
    impossible = tmp_path / "za8t.toml"
    impossible.write_text(SPEC.read_text().replace("read_snm_mv = { min = 0, guard = 40 }",
                                                   "read_snm_mv = { min = 1000, guard = 40 }"))
    assert "min = 1000" in impossible.read_text()
    out = tmp_path / "sizes"
    assert _size_in_process(monkeypatch, impossible, out) != 0
    errors = [line for line in capsys.readouterr().err.splitlines() if line.strip()]
    assert len(errors) == 1 and "misses za8t read_snm, ref6t read_snm" in errors[0], errors
    assert json.loads((out / "za8t.json").read_text())["unmet"] == ["read_snm"]
    assert json.loads((out / "ref6t.json").read_text())["unmet"] == ["read_snm"]


def test_a_row_unmet_under_mismatch_is_written_unmet(tmp_path, monkeypatch, capsys):
    found = {"write_trip_1to0": {"worst_corner": "ss_m40", "margin_sigma": 1.2, "met": False,
                                 "corners": {"ss_m40": {"worst": 0.91, "mean": 0.85, "sigma": 0.02, "misses": 1}}}}
    monkeypatch.setattr(_StandinSizer, "found", found)
    out = tmp_path / "sizes"
    assert _size_in_process(monkeypatch, SPEC, out) != 0
    errors = [line for line in capsys.readouterr().err.splitlines() if line.strip()]
    assert len(errors) == 1 and "misses za8t write_trip_1to0_mc_worst" in errors[0], errors
    doc = json.loads((out / "za8t.json").read_text())
    assert doc["unmet"] == ["write_trip_1to0_mc_worst"]
    assert doc["mismatch"]["write_trip_1to0"]["margin_sigma"] == 1.2


# ---- the mismatch check at each row's worst corners -----------------------------------------------

def _nominal(**corners):
    return {name: {"w1to0": value} for name, value in corners.items()}


def _targets():
    return specmod.load(SPEC).targets


def test_worst_corners_in_both_orders():
    assert cell.worst_corners(_nominal(ss_m40=0.84, sf_m40=0.85, tt_27=0.7), "write_trip_1to0", 2) == ["sf_m40", "ss_m40"]
    assert cell.worst_corners(_nominal(sf_m40=0.84, ss_m40=0.85, tt_27=0.7), "write_trip_1to0", 2) == ["ss_m40", "sf_m40"]
    read = {"ff_125": {"read0": 90.0, "read1": 40.0}, "fs_125": {"read0": 30.0, "read1": 80.0}, "tt_27": {"read0": 99.0, "read1": 99.0}}
    assert cell.worst_corners(read, "read_snm", 1) == ["fs_125"]


def test_mismatch_sigma_against_numpy_and_the_margin():
    import numpy
    values = [0.80, 0.83, 0.86, 0.81, 0.85]
    nominal = _nominal(ss_m40=0.84, sf_m40=0.83, tt_27=0.7)
    samples = {("wtrip", "ss_m40"): {"w1to0": values}, ("wtrip", "sf_m40"): {"w1to0": [0.82, 0.83]}}
    found = cell.mismatch_margins(nominal, samples, _targets(), 2, 3.0)["write_trip_1to0"]
    sigma = float(numpy.std(values, ddof=1))
    assert found["worst_corner"] == "ss_m40"
    assert found["corners"]["ss_m40"]["sigma"] == pytest.approx(sigma, rel=1e-9)
    assert found["margin_sigma"] == pytest.approx((0.9 - 0.84) / sigma, rel=1e-9)
    assert found["corners"]["ss_m40"]["worst"] == 0.86 and found["corners"]["ss_m40"]["misses"] == 0
    assert found["met"] == (found["margin_sigma"] >= 3.0)


def test_a_sample_just_past_the_limit_is_a_miss():
    nominal = _nominal(ss_m40=0.80, sf_m40=0.79)
    inside = {("wtrip", "ss_m40"): {"w1to0": [0.80, 0.8999]}, ("wtrip", "sf_m40"): {"w1to0": [0.79, 0.8]}}
    past = {("wtrip", "ss_m40"): {"w1to0": [0.80, 0.9001]}, ("wtrip", "sf_m40"): {"w1to0": [0.79, 0.8]}}
    assert cell.mismatch_margins(nominal, inside, _targets(), 2, 0.0)["write_trip_1to0"]["corners"]["ss_m40"]["misses"] == 0
    found = cell.mismatch_margins(nominal, past, _targets(), 2, 0.0)["write_trip_1to0"]
    assert found["corners"]["ss_m40"]["misses"] == 1 and not found["met"]


def test_a_margin_just_under_the_guard_is_unmet():
    samples = {("wtrip", "ss_m40"): {"w1to0": [0.83, 0.85]}, ("wtrip", "sf_m40"): {"w1to0": [0.8, 0.81]}}
    sigma = math.sqrt(2 * 0.01 ** 2)
    under = _nominal(ss_m40=0.9 - 3 * sigma + 1e-6, sf_m40=0.8)
    over = _nominal(ss_m40=0.9 - 3 * sigma - 1e-6, sf_m40=0.8)
    assert not cell.mismatch_margins(under, samples, _targets(), 2, 3.0)["write_trip_1to0"]["met"]
    assert cell.mismatch_margins(over, samples, _targets(), 2, 3.0)["write_trip_1to0"]["met"]


@pytest.mark.parametrize("samples, message", [
    ({("wtrip", "ss_m40"): {"w1to0": [0.8, 0.81]}}, "no samples of bench wtrip at its worst corner sf_m40"),
    ({("wtrip", "ss_m40"): {"w1to0": [0.8]}, ("wtrip", "sf_m40"): {"w1to0": [0.8]}}, "needs at least two samples"),
    ({("wtrip", "ss_m40"): {}, ("wtrip", "sf_m40"): {"w1to0": [0.8, 0.8]}}, "missing"),
])
def test_missing_samples_fail(samples, message):
    with pytest.raises(SpecError, match=message):
        cell.mismatch_margins(_nominal(ss_m40=0.85, sf_m40=0.84), samples, _targets(), 2, 3.0)


# ---- re-size from committed sizes (the worst_swap fault's build) ----------------------------------

def test_a_resize_from_committed_sizes_takes_its_guard_from_them(tmp_path):
    chosen = dataclasses.replace(spec.load(SPEC), refine_trials=12, refine_verify=3)
    chosen = dataclasses.replace(chosen, corners=tuple(c for c in chosen.corners if c.name in ("ss_m40", "ff_125")))
    sizer = _SyntheticSizer(chosen, tmp_path / "out", log=lambda line: None)
    start = cell.za_devices(0.3, 0.2, 0.3, 0.4, 0.4, 0.3, 0.15)
    # 3 sigma of 5 mV on top of the 40 mV read target: every trial that counts reads at least 55 mV
    found = {"read_snm": {"worst_corner": "ss_m40", "corners": {"ss_m40": {"sigma": 5.0}}}}
    devices, area_um2, result, _ = sizer.size_za8t_from(start, found, 8.7292, 6)
    assert area_um2 <= cell.area("za8t", start) + 1e-9
    assert sizer.meets(result)
    assert min(v["read0"] for v in result.values()) >= 55 - 1e-9
    assert sizer.models == {}        # no device model: the equations stage does not run


def _committed(tmp_path, edit=None):
    folder = tmp_path / "committed"
    folder.mkdir()
    for name in ("za8t", "ref6t"):
        doc = json.loads((ROOT / f"sizes/{name}.json").read_text())
        if edit:
            edit(name, doc)
        (folder / f"{name}.json").write_text(json.dumps(doc, indent=2) + "\n")
    return folder


def test_the_committed_sizes_hold_what_a_resize_needs(tmp_path):
    docs = cell.committed(_committed(tmp_path))
    assert docs["za8t"]["devices"]["N4"] == {"w": 0.395, "l": 0.42}
    assert "sigma" in docs["za8t"]["mismatch"]["read_snm"]["corners"]["fs_125"]


@pytest.mark.parametrize("edit, message", [
    (lambda name, doc: doc.pop("mismatch", None), "holds no mismatch margins"),
    (lambda name, doc: doc.update(unmet=["read_snm"]) if name == "za8t" else None, "marked unmet"),
    (lambda name, doc: doc["mismatch"]["read_snm"].update(worst_corner="tt_27") if name == "za8t" else None,
     "no sigma at its worst corner"),
])
def test_a_resize_from_unfit_sizes_fails(tmp_path, edit, message):
    with pytest.raises(spec.SpecError, match=message):
        cell.committed(_committed(tmp_path, edit))


def test_a_resize_from_garbled_or_missing_sizes_fails(tmp_path):
    folder = _committed(tmp_path)
    (folder / "ref6t.json").write_text("{ not json")
    with pytest.raises(spec.SpecError):
        cell.committed(folder)
    (folder / "ref6t.json").unlink()
    with pytest.raises(spec.SpecError):
        cell.committed(folder)

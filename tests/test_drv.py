"""The DRV search (src/conserve/measure/drv.py) and benches/post.py drv, on butterflies and restore
tables written here with known answers (ideal step inverters whose thresholds follow the level)."""

import os
import subprocess
from pathlib import Path

import pytest

from conserve import sim
from conserve.measure import MeasureError, drv

ROOT = Path(__file__).resolve().parents[1]
TOP = 1.2
LEVELS = [round(TOP - 0.05 * i, 4) for i in range(12)] + [round(0.6 - 0.01 * i, 4) for i in range(56)]
STEP = 1e-6


def curves(level, close_one, close_zero):
    """Butterfly at a supply level of ideal step inverters: A's threshold level - close_one, B's
    level - close_zero, each kept 2 uV inside [0, level]. The stored 1's lobe is min(level - vm_b, vm_a): it closes when
    vm_a reaches 0, at level <= close_one; the stored 0's lobe min(vm_b, level - vm_a) closes at
    level <= close_zero."""
    vm_a = min(max(level - close_one, 2 * STEP), level - 2 * STEP)
    vm_b = min(max(level - close_zero, 2 * STEP), level - 2 * STEP)
    curve_b = [(0.0, level), (vm_b - STEP, level), (vm_b + STEP, 0.0), (level, 0.0)]
    curve_a = [(level, 0.0), (level, vm_a - STEP), (0.0, vm_a + STEP), (0.0, level)]
    return curve_b, curve_a


def write_case(folder, close_one, close_zero, lost_after=None, levels=LEVELS):
    """drv_b.dat, drv_a.dat (one table per level) and drv_restore_S.dat (the start, then one row a
    level); lost_after = {state: level after which the restore finds the other state}."""
    lost_after = lost_after or {}
    tables = {"drv_b.dat": [], "drv_a.dat": []}
    for level in levels:
        curve_b, curve_a = curves(level, close_one, close_zero)
        tables["drv_b.dat"].append(" v-sweep supply q qb")
        tables["drv_b.dat"] += [f" {q:.9e} {level:.9e} {q:.9e} {qb:.9e}" for q, qb in curve_b]
        tables["drv_a.dat"].append(" v-sweep supply q qb")
        tables["drv_a.dat"] += [f" {qb:.9e} {level:.9e} {q:.9e} {qb:.9e}" for q, qb in curve_a]
    for name, lines in tables.items():
        (folder / name).write_text("\n".join(lines) + "\n")
    for state in (0, 1):
        lines = [" time supply q qb", f" 0 {TOP} {TOP * state} {TOP * (1 - state)}"]
        lost = False
        for index, level in enumerate(levels):
            found = 1 - state if lost or level == lost_after.get(state) else state
            lost = lost or found != state
            lines.append(f" {index + 1}e-6 {level} {TOP * found} {TOP * (1 - found)}")
        (folder / f"drv_restore_{state}.dat").write_text("\n".join(lines) + "\n")


def post(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run(["python3", str(ROOT / "benches/post.py"), "drv"], cwd=ROOT, env=env,
                          capture_output=True, text=True)


def figures(folder):
    done = post(folder)
    assert done.returncode == 0, done.stderr
    return sim.parse_values(done.stdout)["drv_v"]


@pytest.mark.parametrize("close_one, expected_one", [
    (0.555, 0.56),   # lobe open at 0.56 V (5 mV), closed at 0.55 V: drv 0.56, just past the 0.55 V limit
    (0.545, 0.55),   # open at 0.55 V (5 mV), closed at 0.54 V: drv 0.55, just inside
])
def test_drv_just_past_and_just_inside_the_limit(tmp_path, close_one, expected_one):
    write_case(tmp_path, close_one=close_one, close_zero=0.305)
    assert figures(tmp_path) == pytest.approx([0.31, expected_one], abs=1e-9)


def test_each_state_keeps_its_own_figure_in_both_orders(tmp_path):
    write_case(tmp_path, close_one=0.305, close_zero=0.455)
    assert figures(tmp_path) == pytest.approx([0.46, 0.31], abs=1e-9)
    write_case(tmp_path, close_one=0.455, close_zero=0.305)
    assert figures(tmp_path) == pytest.approx([0.31, 0.46], abs=1e-9)


def test_the_higher_of_butterfly_and_restore_in_both_orders(tmp_path):
    """The restore losing the stored 1 after 0.7 V (kept down to 0.75 V) lifts its figure above the
    butterfly's 0.31 V; losing it after 0.2 V, below the butterfly's level, leaves 0.31 V."""
    write_case(tmp_path, close_one=0.305, close_zero=0.105, lost_after={1: 0.7})
    assert figures(tmp_path) == pytest.approx([0.11, 0.75], abs=1e-9)
    write_case(tmp_path, close_one=0.305, close_zero=0.105, lost_after={1: 0.2})
    assert figures(tmp_path) == pytest.approx([0.11, 0.31], abs=1e-9)
    found = drv.findings(*drv.read(str(tmp_path)))
    assert found[1].restore_v == pytest.approx(0.21) and "confirms" in found[1].note


def test_a_lobe_closed_at_the_top_gives_the_top_and_one_never_closed_the_floor(tmp_path):
    write_case(tmp_path, close_one=1.25, close_zero=0.0)
    assert figures(tmp_path) == pytest.approx([0.05, 1.2], abs=1e-9)


def test_search_functions_on_their_own():
    levels = [0.3, 0.2, 0.1]
    assert drv.static_levels(levels, [0.1, 0.0, 0.05])[0] == 0.3     # the first closing counts
    assert drv.static_levels(levels, [0.0, 0.1, 0.1])[0] == 0.3      # closed at the top: the top
    assert drv.restore_level(levels, [1, 1, None, 1], 1)[0] == 0.3    # unresolved counts as lost
    assert drv.restore_level(levels, [1, 0, 0, 0], 1)[0] == 0.3
    with pytest.raises(MeasureError, match="did not start"):
        drv.restore_level(levels, [0, 1, 1, 1], 1)


@pytest.mark.parametrize("damage", ["missing_restore", "missing_b", "fewer_a", "rising", "rows", "start", "word"])
def test_garbled_or_missing_input_fails(tmp_path, damage):
    write_case(tmp_path, close_one=0.305, close_zero=0.105)
    if damage == "missing_restore":
        (tmp_path / "drv_restore_1.dat").unlink()
    elif damage == "missing_b":
        (tmp_path / "drv_b.dat").unlink()
    elif damage == "fewer_a":
        text = (tmp_path / "drv_a.dat").read_text()
        (tmp_path / "drv_a.dat").write_text(text[:text.rindex(" v-sweep")])
    elif damage == "rising":
        write_case(tmp_path, close_one=0.305, close_zero=0.105, levels=LEVELS[:20] + [LEVELS[5]] + LEVELS[20:])
    elif damage == "rows":
        lines = (tmp_path / "drv_restore_0.dat").read_text().splitlines()
        (tmp_path / "drv_restore_0.dat").write_text("\n".join(lines[:-1]) + "\n")
    elif damage == "start":
        lines = (tmp_path / "drv_restore_1.dat").read_text().splitlines()
        lines[1] = f" 0 {TOP} 0 {TOP}"
        (tmp_path / "drv_restore_1.dat").write_text("\n".join(lines) + "\n")
    else:
        text = (tmp_path / "drv_b.dat").read_text()
        (tmp_path / "drv_b.dat").write_text(text.replace("e-01", "e-0l", 1))
    done = post(tmp_path)
    assert done.returncode == 1
    assert "drv_v" not in done.stdout
    assert len(done.stderr.strip().splitlines()) == 1 and "error" in done.stderr

"""The SNM largest square (src/conserve/measure/snm.py), benches/post.py snm, and the hold bench's
figure for the real za8t schematic against an independent ngspice-only construction."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

from conserve import netlist, sim, spec
from conserve.measure import MeasureError, snm

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.2
STEP = 1e-6  # width of an ideal step's transition, V


def step_b(vm):
    """Curve B of an ideal step inverter (threshold vm), Q forced: QB = VDD below vm, 0 above."""
    return [(0.0, VDD), (vm - STEP, VDD), (vm + STEP, 0.0), (VDD, 0.0)]


def step_a(vm):
    """Curve A of an ideal step inverter, QB forced: Q = VDD below vm, 0 above."""
    return [(VDD, 0.0), (VDD, vm - STEP), (0.0, vm + STEP), (0.0, VDD)]


def pwl_inverter(vin, gain, vm):
    """A piecewise-linear inverter: VDD, then a slope of -gain through (vm, vm), then 0."""
    return min(VDD, max(0.0, vm - gain * (vin - vm)))


def grid(step=0.01):
    return [round(i * step, 9) for i in range(round(VDD / step) + 1)]


@pytest.mark.parametrize("vm_b, vm_a, one, zero", [
    (0.5, 0.4, 0.4, 0.5),   # stored 1's lobe the smaller
    (0.7, 0.8, 0.5, 0.4),   # stored 0's lobe the smaller
])
def test_step_inverters_give_the_rectangles_of_their_lobes(vm_b, vm_a, one, zero):
    """Ideal steps make each lobe a rectangle. The stored 1's lobe (Q high, QB low) spans Q from
    vm_b to VDD and QB from 0 to vm_a, so its largest square is min(VDD - vm_b, vm_a); the stored
    0's lobe spans Q from 0 to vm_b and QB from vm_a to VDD: min(vm_b, VDD - vm_a).
    (0.5, 0.4): 1 -> min(0.7, 0.4) = 0.4, 0 -> min(0.5, 0.8) = 0.5; (0.7, 0.8): 0.5 and 0.4."""
    got_one, got_zero = snm.lobes(step_b(vm_b), step_a(vm_a))
    assert got_one == pytest.approx(one, abs=1e-5)
    assert got_zero == pytest.approx(zero, abs=1e-5)


def test_symmetric_piecewise_linear_inverters():
    """Both inverters VDD - gain * (x - vm) clipped to [0, VDD], vm = VDD / 2, gain 4. The transition
    has half-width a = vm / gain = 0.15 V. Along QB = Q + c the side of the square is piecewise
    linear in c, so its maximum lies at a corner: the square whose lower-left corner is the foot of
    curve B's transition, (vm + a, 0), and whose upper-right corner lies on curve A. That side s
    satisfies vm + a + s = VDD (curve A at its clip for QB = s <= vm - a), so s = vm - a = 0.45 V,
    the same in both lobes: SNM = (VDD / 2) * (1 - 1 / gain). Sampled at 10 mV, the corners of the
    clipped curves fall on the grid, so the answer is exact there too."""
    vm, gain = VDD / 2, 4.0
    curve_b = [(x, pwl_inverter(x, gain, vm)) for x in grid()]
    curve_a = [(pwl_inverter(y, gain, vm), y) for y in grid()]
    one, zero = snm.lobes(curve_b, curve_a)
    assert one == pytest.approx(0.45, abs=1e-6)
    assert zero == pytest.approx(0.45, abs=1e-6)


def test_skewed_piecewise_linear_lobes_in_both_orders():
    """Inverter A moved down (vm_a = 0.4 V) shrinks the stored 1's lobe and grows the stored 0's;
    moved up (0.8 V) the reverse. The bigger lobe must follow the skew, and swapping the two
    inverters' roles mirrors the butterfly, which swaps the lobes exactly."""
    curve_b = [(x, pwl_inverter(x, 4.0, 0.6)) for x in grid()]
    low = snm.lobes(curve_b, [(pwl_inverter(y, 4.0, 0.4), y) for y in grid()])
    high = snm.lobes(curve_b, [(pwl_inverter(y, 4.0, 0.8), y) for y in grid()])
    assert low[0] < low[1] and high[0] > high[1]
    mirrored = snm.lobes([(x, pwl_inverter(x, 4.0, 0.4)) for x in grid()],
                         [(pwl_inverter(y, 4.0, 0.6), y) for y in grid()])
    assert mirrored[0] == pytest.approx(low[1], abs=1e-9) and mirrored[1] == pytest.approx(low[0], abs=1e-9)


def test_a_lost_lobe_is_zero_and_a_barely_open_one_is_not():
    """Just past the lobe's closing: with inverter A's threshold at 1 mV the stored 1's lobe is a
    1 mV square (min(VDD - 0.5, 0.001)); at 0 V it has closed and must read 0, not a tail."""
    assert snm.lobes(step_b(0.5), step_a(0.001 + STEP))[0] == pytest.approx(0.001, abs=1e-5)
    monostable = [(VDD, 0.0), (VDD, VDD)]          # inverter A stuck high: Q = VDD for every QB
    one, zero = snm.lobes(step_b(0.5), monostable)
    assert zero == 0.0
    assert one == pytest.approx(0.7, abs=1e-5)     # what is left: Q from 0.5 to VDD


def test_curves_that_are_not_a_butterfly_fail():
    with pytest.raises(MeasureError, match="not monotone"):
        snm.lobes([(0.0, 0.0), (0.5, 1.0), (1.0, 0.0)], step_a(0.6))
    with pytest.raises(MeasureError, match="swept upward"):
        snm.lobes([(0.5, 1.0), (0.2, 0.0)], step_a(0.6))
    with pytest.raises(MeasureError, match="at least 2"):
        snm.lobes([(0.5, 1.0)], step_a(0.6))


def write_curves(folder, curve_b, curve_a):
    for name, curve in (("snm_b.dat", curve_b), ("snm_a.dat", curve_a)):
        lines = [" v-sweep           q                 qb"]
        lines += [f" {x if name == 'snm_b.dat' else y:.10e}  {x:.10e}  {y:.10e}" for x, y in curve]
        (folder / name).write_text("\n".join(lines) + "\n")


def post(folder, mode="snm"):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run(["python3", str(ROOT / "benches/post.py"), mode], cwd=ROOT, env=env,
                          capture_output=True, text=True)


def test_post_prints_both_lobes_stored_0_first(tmp_path):
    write_curves(tmp_path, step_b(0.5), step_a(0.4))
    done = post(tmp_path)
    assert done.returncode == 0, done.stderr
    values = sim.parse_values(done.stdout)["snm_mv"]
    assert values == pytest.approx([500.0, 400.0], abs=0.02)


@pytest.mark.parametrize("damage", ["missing", "empty", "word", "short", "nan", "header"])
def test_post_fails_on_a_missing_or_garbled_curve(tmp_path, damage):
    write_curves(tmp_path, step_b(0.5), step_a(0.4))
    target = tmp_path / "snm_a.dat"
    lines = target.read_text().splitlines()
    if damage == "missing":
        target.unlink()
    elif damage == "empty":
        target.write_text("")
    elif damage == "word":
        target.write_text("\n".join(lines[:2] + [lines[2].replace("e+00", "e+0x", 1)] + lines[3:]))
    elif damage == "short":
        target.write_text("\n".join(lines[:2] + [" ".join(lines[2].split()[:2])] + lines[3:]))
    elif damage == "nan":
        target.write_text("\n".join(lines[:2] + [lines[2].split()[0] + " nan 0.5"] + lines[3:]))
    else:
        target.write_text("\n".join(lines[1:]))
    before = sorted(path.name for path in tmp_path.iterdir())
    done = post(tmp_path)
    assert done.returncode == 1
    assert "snm_mv" not in done.stdout
    assert len(done.stderr.strip().splitlines()) == 1 and "error" in done.stderr
    assert sorted(path.name for path in tmp_path.iterdir()) == before


def test_post_without_a_run_folder_fails(tmp_path):
    done = post(tmp_path / "nowhere")
    assert done.returncode == 1 and "SIGNOFF_DIR" in done.stderr and "snm_mv" not in done.stdout
    done = post(tmp_path, mode="bogus")
    assert done.returncode == 1 and "usage" in done.stderr


def test_hold_figure_of_the_real_cell_matches_the_rotated_axis_construction(tmp_path):
    """The hold bench (10 mV samples, largest square in Python) against tests/cases/snm_rotated.sp
    (two copies held on lines of slope 1 by controlled sources, 1 mV steps, ngspice alone), on the
    committed sizes at tt_27. A swapped lobe moves a figure by their difference (about 70 mV with
    the starting sizes); a factor of 2 by hundreds of mV. They must agree within 2 mV."""
    cells = tmp_path / "netlist"
    netlist.write(ROOT / "sizes/za8t.json", cells / "za8t.spice")
    corner = spec.corner("tt_27")
    bench = sim.run_point("hold", corner, None, cells, tmp_path / "hold")
    one_zero = bench["snm_mv"]
    assert len(one_zero) == 2
    folder = tmp_path / "rotated"
    folder.mkdir()
    (folder / ".spiceinit").write_text(sim.spiceinit())
    body = sim.deck_body(ROOT / "tests/cases/snm_rotated.sp", cells)
    (folder / "run.sp").write_text(f"* rotated\n{sim.header(corner, None)}{body}\n.end\n")
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=env, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout[-2000:]
    rotated = sim.parse_values(done.stdout)
    zero, one = one_zero                       # the post prints the stored 0 first
    assert zero == pytest.approx(rotated["rot_zero_mv"][0], abs=2.0)
    assert one == pytest.approx(rotated["rot_one_mv"][0], abs=2.0)
    assert abs(zero - one) > 4.0, "the lobes are too close to tell a swap with this cell"

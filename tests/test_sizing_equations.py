"""The sizing's margin equations (src/conserve/sizing/equations.py) and device model
(devmodel.py) against ngspice at one point, tt_27: each equation's figure beside the same
figure from the sign-off bench deck (a second, independent simulation), tight enough to
catch a factor of 2 or a swapped sense. Runs ngspice (about 10 runs, one at a time)."""

import json
from pathlib import Path

import numpy as np
import pytest

from conserve import spec
from conserve.sizing import devmodel, equations, evaluate

ROOT = Path(__file__).resolve().parents[1]
POINT = json.loads((ROOT / "tests/cases/sizing_point_za8t.json").read_text())["devices"]
REF = {"P1": {"w": 0.15, "l": 0.18}, "N1": {"w": 0.3, "l": 0.13}, "P2": {"w": 0.15, "l": 0.18},
       "N2": {"w": 0.3, "l": 0.13}, "A1": {"w": 0.15, "l": 0.13}, "A2": {"w": 0.15, "l": 0.13}}
WRITE = dict(spec.load(ROOT / "spec/za8t.toml").write)
CORNER = spec.corner("tt_27")



@pytest.fixture(scope="module")
def work(tmp_path_factory):
    return tmp_path_factory.mktemp("sizing_eq")


@pytest.fixture(scope="module")
def model(work):
    return devmodel.fit(CORNER, work / "devmodel")


@pytest.fixture(scope="module")
def benches(work):
    return evaluate.evaluate("za8t", POINT, WRITE, [CORNER], ("hold", "read", "wtrip"), work / "runs", jobs=1)


def _folder(work, bench):
    return next((work / "runs").glob("za8t_*")) / "runs" / f"{bench}_{CORNER.name}"


def _close(eq, sim, rel):
    assert abs(eq - sim) <= rel * abs(sim), f"equation {eq:.4g} against ngspice {sim:.4g}"


def test_device_current_against_a_second_simulation(model, work):
    """nMOS 0.4/0.22 and pMOS 0.2/0.3 (sizes between the fitted grid's) at one bias each, in a deck of their own."""
    folder = work / "one_device"
    folder.mkdir()
    (folder / ".spiceinit").write_text(devmodel.sim.spiceinit())
    (folder / "run.sp").write_text(
        f"* one bias point\n{devmodel.sim.header(CORNER, None)}"
        "vg g 0 0.6\nvd d 0 0.8\nvm d dn 0\nxn dn g 0 0 sg13_lv_nmos w=0.4u l=0.22u ng=1 m=1\n"
        "vpg pg 0 0.5\nvpd pd 0 0.4\nvpm vdd pdd 0\nvdd vdd 0 1.2\nxp pd pg pdd vdd sg13_lv_pmos w=0.2u l=0.3u ng=1 m=1\n"
        ".control\nop\nlet idn = abs(i(vm))\nlet idp = abs(i(vpm))\nprint idn\nprint idp\n.endc\n.end\n")
    out = devmodel.subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                                  env=dict(devmodel.os.environ, SPICE_USERINIT_DIR=str(folder))).stdout
    values = devmodel.sim.parse_values(out)
    i_n, i_p = values["idn"][0], values["idp"][0]
    _close(model.current("n", 0.4, 0.22, 0.6, 0.8), i_n, 0.25)
    _close(model.current("p", 0.2, 0.3, 1.2 - 0.5, 1.2 - 0.4), i_p, 0.25)


def test_trip_point_of_inverter_a_against_the_hold_bench_curve(model, benches, work):
    q, qb = np.loadtxt(_folder(work, "hold") / "snm_a.dat", skiprows=1, usecols=(1, 2)).T
    crossing = float(qb[np.argmin(abs(q - qb))])
    _close(equations.Cell("za8t", POINT, model).trip_a(), crossing, 0.15)


def test_read_level_against_the_read_bench_curve(model, benches, work):
    q, qb = np.loadtxt(_folder(work, "read") / "snm_b.dat", skiprows=1, usecols=(1, 2)).T
    _close(equations.Cell("za8t", POINT, model).read_level(), float(qb[-1]), 0.3)


def test_snm_estimates_against_the_hold_and_read_benches(model, benches):
    c = equations.Cell("za8t", POINT, model)
    hold0, hold1 = c.snm("hold")
    read0, read1 = c.snm("read")
    sim = benches[CORNER.name]
    _close(hold0, sim["hold0"], 0.1)
    _close(hold1, sim["hold1"], 0.1)
    _close(read0, sim["read0"], 0.3)
    _close(read1, sim["read1"], 0.3)


def test_write_trips_against_the_wtrip_bench(model, benches):
    c = equations.Cell("za8t", POINT, model)
    sim = benches[CORNER.name]
    _close(c.write_1to0(WRITE["pulse_ns"] * 1e-9, WRITE["assist_vdd"]), sim["w1to0"], 0.15)
    _close(c.write_0to1(WRITE["assist_vdd"]), sim["w0to1"], 0.15)


def test_ref6t_write_trip_against_its_deck(model, work):
    sim = evaluate.evaluate("ref6t", REF, WRITE, [CORNER], ("wtrip",), work / "runs6", jobs=1)[CORNER.name]
    w01, w10 = equations.Cell("ref6t", REF, model).write_6t()
    _close(w01, sim["w0to1"], 0.15)
    _close(w10, sim["w1to0"], 0.15)


def _with(devices, **sizes):
    out = json.loads(json.dumps(devices))
    for name, (w, l) in sizes.items():
        out[name] = {"w": w, "l": l}
    return out


def test_senses_of_the_equations(model):
    """A stronger N1 lowers inverter A's trip; a wider N4 lowers the 1->0 write trip; wider N2 = N3 raise the
    read margin of the stored 1; a weaker P2 (longer) lowers the 0->1 write trip."""
    base = equations.Cell("za8t", POINT, model)
    assert equations.Cell("za8t", _with(POINT, N1=(0.7, 0.2)), model).trip_a() < base.trip_a()
    pulse = WRITE["pulse_ns"] * 1e-9
    assert equations.Cell("za8t", _with(POINT, N4=(0.6, 0.4)), model).write_1to0(pulse, 1.2) < \
        base.write_1to0(pulse, 1.2)
    assert equations.Cell("za8t", _with(POINT, N2=(0.6, 0.13), N3=(0.6, 0.13)), model).snm("read")[1] > \
        base.snm("read")[1]
    assert equations.Cell("za8t", _with(POINT, P2=(0.15, 0.3)), model).write_0to1(1.2) < base.write_0to1(1.2)


def test_retention_against_the_drv_bench(model, work):
    """The equation gives the static level of drv.sp; on the accepted za8t the restore confirms it
    there, and the device model's subthreshold leaves the stored 1 about 50 mV low."""
    accepted = json.loads((ROOT / "sizes/za8t.json").read_text())["devices"]
    sim = evaluate.evaluate("za8t", accepted, WRITE, [CORNER], ("drv",), work / "drv_runs", jobs=1)[CORNER.name]
    drv0, drv1 = equations.Cell("za8t", accepted, model).retention()
    assert drv0 == pytest.approx(sim["drv0"][0] if isinstance(sim["drv0"], list) else sim["drv0"], abs=0.011)
    _close(drv1, sim["drv1"][0] if isinstance(sim["drv1"], list) else sim["drv1"], 0.35)


class _Lobes:
    """Stands in for conserve.measure.snm: the lobes of a butterfly that retention() asks for, by its supply."""

    def __init__(self, zero_closes, one_closes):
        self.closes = (zero_closes, one_closes)

    def lobes(self, curve_b, curve_a):
        level = curve_b[-1][0]
        zero, one = (level - close for close in self.closes)
        return one, zero


class _Cell(equations.Cell):
    def __init__(self):
        self.vdd = 1.2

    def butterfly(self, mode, points=121, vsup=None):
        return [(0.0, 0.0), (vsup, 0.0)], [(0.0, 0.0)]


@pytest.mark.parametrize("zero_closes, one_closes, expected", [
    (0.2, 0.3, (0.21, 0.31)),          # each lobe closes at its own level, in both orders
    (0.3, 0.2, (0.31, 0.21)),
    (0.205, 0.0, (0.21, 0.05)),        # just past a level; open at the floor gives the floor
    (2.0, 0.2, (1.2, 0.21)),           # closed at the top gives the top
])
def test_retention_walks_the_drv_levels(monkeypatch, zero_closes, one_closes, expected):
    monkeypatch.setattr(equations, "snmmod", _Lobes(zero_closes, one_closes))
    assert _Cell().retention() == pytest.approx(expected, abs=1e-9)


def test_the_drv_levels_are_the_decks():
    levels = equations.drv_levels(1.2)
    assert levels[:3] == [1.2, 1.15, 1.1] and levels[11:14] == [0.65, 0.6, 0.59] and levels[-1] == 0.05
    assert len(levels) == 68

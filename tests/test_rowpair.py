"""The row-pair decks (benches/rowpair.sp, benches/rdaw.sp) run on stand-ins whose figures are known.

tests/cases/rowpair_standin.spice replaces the periphery: VR settles at vcol - N ivr rs in a write
of row 0 (N cells of row 0 that hold or are written a 1) and recovers as an RC of rh cvr from the
half-supply fall of WWL0. tests/cases/za8t_standin.spice is the ideal latch of the wtrip tests; its
rvqb draws from VR in each cell that stores 1, which is the standby current. The decks' 20 ps step
puts the start of the stand-in's recovery about 15 ps early, hence the tolerances.
"""

import math
import re
from pathlib import Path

import pytest

from conserve import benchparams, sim, spec
from conserve.sim import SimError

ROOT = Path(__file__).resolve().parents[1]
CELL = ROOT / "tests/cases/za8t_standin.spice"
PAIR = ROOT / "tests/cases/rowpair_standin.spice"
WRITE = ROOT / "build/benches/write.spice"
PERIPHERY = "$ROOT/build/benches/periphery.spice"
VDD = 1.2

# stand-in defaults used below: ivr for the cells; the pair's own are on its .subckt line
IVR = 0.5e-3
RVQB = 1e10
RH = 140
CVR = 1e-12
CELL_VALUES = {"ivr": IVR, "rvqb": RVQB}


@pytest.fixture(scope="module", autouse=True)
def write_parameters():
    if not WRITE.exists():
        benchparams.write(spec.load(ROOT / "spec/za8t.toml"), WRITE)


def defaults(path: Path, name: str, values: dict) -> str:
    text = path.read_text()
    for key, value in values.items():
        text, count = re.subn(rf"(\.subckt {name} .*\b{key}=)\S+", rf"\g<1>{value}", text)
        assert count == 1, key
    return text


def run(tmp_path, bench: str, cell: dict | None = None, pair: dict | None = None, edit=None,
        cell_text: str | None = None, pair_text: str | None = None) -> dict:
    cells = tmp_path / "cells"
    cells.mkdir(parents=True, exist_ok=True)
    (cells / "za8t.spice").write_text(cell_text or defaults(CELL, "za8t", {**CELL_VALUES, **(cell or {})}))
    periphery = tmp_path / "periphery.spice"
    periphery.write_text(pair_text or defaults(PAIR, "rowpair_za", pair or {}))
    text = (ROOT / f"benches/{bench}.sp").read_text()
    assert PERIPHERY in text
    text = text.replace(PERIPHERY, str(periphery))
    if edit:
        text = edit(text)
    deck = tmp_path / f"{bench}.sp"
    deck.write_text(text)
    return sim.run_point(bench, spec.corner("tt_27"), None, cells, tmp_path / "run", deck=deck)


def one(values: dict, name: str) -> float:
    assert len(values[name]) == 1, name
    return values[name][0]


def recovery_ns(low: float, rh: float, cvr: float) -> float:
    """Time for an RC from low to within 20 mV of VDD."""
    return rh * cvr * math.log((VDD - low) / 0.02) * 1e9


def read_level(low: float, rh: float, cvr: float, after_ns: float = 0.7) -> float:
    return VDD - (VDD - low) * math.exp(-after_ns * 1e-9 / (rh * cvr))


# VR in a write: 0.9 V with no 1 on row 0 (a word of 0s), 0.9 - 15 ivr rs among 1->1, 0.9 - 16 ivr rs
# for a word of 0->1
LEVEL = 0.9
FLOOR = 0.9 - 16 * IVR * 20


def test_rowpair_figures_of_the_stand_in(tmp_path):
    values = run(tmp_path, "rowpair")
    assert one(values, "vr_level_v") == pytest.approx(LEVEL, abs=2e-3)
    assert one(values, "vr_floor_v") == pytest.approx(FLOOR, abs=2e-3)
    assert one(values, "recover_ns") == pytest.approx(recovery_ns(FLOOR, RH, CVR), rel=0.05)
    assert one(values, "flips") == 0
    assert one(values, "leak_na") == pytest.approx(16 * VDD / RVQB * 1e9, rel=0.01)


def reversed_patterns(text: str) -> str:
    def flip(match):
        return f"compose {match[1]} values {' '.join(reversed(match[2].split()))}"
    text, count = re.subn(r"compose (pattern_\w+) values ([01 ]+?)$", flip, text, flags=re.M)
    assert count == 4
    return text


def test_rowpair_worst_patterns_in_both_orders(tmp_path):
    """The level is the highest of the 1->0 patterns and the floor and recovery the worst of all,
    whichever pattern runs first; the 1->1 pattern's 0.75 V is neither."""
    forward = run(tmp_path / "forward", "rowpair")
    backward = run(tmp_path / "backward", "rowpair", edit=reversed_patterns)
    for name in ("vr_level_v", "vr_floor_v", "recover_ns"):
        assert one(backward, name) == pytest.approx(one(forward, name), rel=1e-3)
    assert one(backward, "vr_level_v") > 0.85


@pytest.mark.parametrize("recover, rh", [(0.45, 143.6), (0.55, 175.4)])
def test_rowpair_recovery_either_side_of_half_a_nanosecond(tmp_path, recover, rh):
    values = run(tmp_path, "rowpair", pair={"rh": rh})
    assert one(values, "recover_ns") == pytest.approx(recover, abs=0.02)
    assert (one(values, "recover_ns") <= 0.5) == (recover < 0.5)


def test_rowpair_not_recovered_prints_the_end_of_the_run(tmp_path):
    values = run(tmp_path, "rowpair", pair={"rh": "20k"})
    assert one(values, "recover_ns") > 3.5
    assert "recover_ns is a lower bound" in (tmp_path / "run/run.log").read_text()


def test_rowpair_without_collapse_recovers_at_once(tmp_path):
    values = run(tmp_path, "rowpair", cell={"ivr": 0}, pair={"vcol": VDD})
    assert one(values, "recover_ns") == 0
    assert one(values, "vr_floor_v") == pytest.approx(VDD, abs=1e-3)


@pytest.mark.parametrize("cell, flips", [
    # every stored 1 lost: 15 + 8, 8, 8 and 16 + 8 cells of the four patterns
    ({"keep": 0}, 63),
    # nothing written: the 1->0 cell of the first two patterns and the 16 of each word
    ({"lth": 5}, 34),
])
def test_rowpair_counts_every_wrong_cell(tmp_path, cell, flips):
    assert one(run(tmp_path, "rowpair", cell=cell), "flips") == flips


@pytest.mark.parametrize("level", [LEVEL - 0.005, LEVEL + 0.005])
def test_rowpair_level_follows_the_collapse(tmp_path, level):
    values = run(tmp_path, "rowpair", pair={"vcol": level})
    assert one(values, "vr_level_v") == pytest.approx(level, abs=2e-3)


@pytest.mark.parametrize("bench", ["rowpair", "rdaw", "whold"])
def test_a_periphery_without_the_pair_fails(tmp_path, bench):
    with pytest.raises(SimError):
        run(tmp_path, bench, pair_text=PAIR.read_text().replace("rowpair_za", "rowpair_nokit"))


@pytest.mark.parametrize("bench", ["rowpair", "rdaw", "whold"])
def test_a_cell_without_its_storage_nodes_fails(tmp_path, bench):
    """The decks set and judge the states on q and qb of each cell: a netlist without them is an error."""
    text = defaults(CELL, "za8t", CELL_VALUES).replace(" q ", " qx ").replace("(q,", "(qx,").replace(",q)", ",qx)")
    with pytest.raises(SimError):
        run(tmp_path, bench, cell_text=text)


def test_a_garbled_periphery_fails(tmp_path):
    with pytest.raises(SimError):
        run(tmp_path, "rowpair", pair_text=PAIR.read_text()[:400])


# rdaw: a word of 0->1 leaves VR at FLOOR; RWL0 rises 0.7 ns after WWL0 falls
@pytest.mark.parametrize("rh", [204.5, 240.4])
def test_rdaw_level_at_the_read_either_side_of_20_mv(tmp_path, rh):
    values = run(tmp_path, "rdaw", pair={"rh": rh})
    expected = read_level(FLOOR, rh, CVR)
    assert one(values, "vr_at_read_v") == pytest.approx(expected, abs=3e-3)
    assert (one(values, "vr_at_read_v") >= VDD - 0.02) == (expected >= VDD - 0.02)
    assert one(values, "flips") == 0


def test_rdaw_counts_lost_cells_of_both_rows(tmp_path):
    # the 16 written 1s of row 0 and the 8 of row 1; row 0 is already wrong before its read
    assert one(run(tmp_path, "rdaw", cell={"keep": 0}), "flips") == 24
    assert "16 cells of row 0 do not hold the written word" in (tmp_path / "run/run.log").read_text()


def timing(tmp_path) -> list:
    log = (tmp_path / "run/run.log").read_text()
    found = re.search(r"RWL0 rises (\S+) ps after WWL0 falls and is high (\S+) ps, RWL1 rises (\S+) ps later "
                      r"\((\d) runs\)", log)
    assert found
    assert "do not hold the written word" not in log
    return [float(x) for x in found.groups()]


def test_rdaw_reads_on_time(tmp_path):
    # The stand-in's word lines copy the selects, so the second run lands in the middle of the
    # 20 ps window on the harder side of each timing: 10 ps early, 10 ps long.
    run(tmp_path, "rdaw")
    gap, read, following, runs = timing(tmp_path)
    assert [gap, read, following] == pytest.approx([690, 1510, 190], abs=1)
    assert runs == 2


@pytest.mark.parametrize("delay, ok", [("19p", True), ("21p", False), ("-1p", False)])
def test_rdaw_window_either_side_of_its_edges(tmp_path, delay, ok):
    """RWL0 rises up to t_win (20 ps) before its timing, never after: the first run, with RWL0
    rising delay early, counts only inside the window (a negative delay is late)."""
    def edit(text):
        old = ".param rs0={tw2+200p+t_gap}"
        assert old in text
        # the stand-in's WWL0 falls 200 ps after WSEL, so the first run's read is delay early
        return text.replace(old, f".param rs0={{tw2+tr/2+200p+t_gap-{delay}}}")
    run(tmp_path, "rdaw", edit=edit)
    gap, _, _, runs = timing(tmp_path)
    assert (runs == 1) == ok


# whold: the stand-in's WWL0 falls 200 ps after WSEL0 through the ideal line
def hold_pair(first_ps: str, second_ps: str) -> str:
    """The stand-in pair with WWL0 delay first_ps in a word of 0->1 writes and second_ps in one of 1->0."""
    text = defaults(PAIR, "rowpair_za", {})
    old = "td d1 VSS WWL0 VSS z0=50 td=200p"
    assert old in text
    return text.replace(old, f"td d1 VSS WWL0 VSS z0=50 td={{{first_ps}*wr_t+{second_ps}*(1-wr_t)}}")


def test_whold_is_the_line_delay_of_the_stand_in(tmp_path):
    assert one(run(tmp_path, "whold"), "hold_ps") == pytest.approx(200, abs=1)


@pytest.mark.parametrize("first, second", [("300p", "200p"), ("200p", "300p")])
def test_whold_takes_the_longer_of_both_words(tmp_path, first, second):
    assert one(run(tmp_path, "whold", pair_text=hold_pair(first, second)), "hold_ps") == pytest.approx(300, abs=1)


def test_whold_with_a_word_line_that_never_falls_fails(tmp_path):
    # the line's delay outlasts the run, so WWL0 never crosses half supply on its way down
    with pytest.raises(SimError):
        run(tmp_path, "whold", pair_text=hold_pair("3n", "3n"))

"""The column's sense amplifier: rules of thumb, the offset search, the picks and bad input."""

import json
import math
import subprocess
import sys
from pathlib import Path

import pytest

from conserve import netlist as nl
from conserve import sim, spec
from conserve.sizing import column
from conserve.spec import SpecError

ROOT = Path(__file__).resolve().parents[1]
GOOD = column.devices_of((0.4, 0.4), (4.0, 0.3))


def _edit(name, side, value):
    devices = json.loads(json.dumps(GOOD))
    devices[name][side] = value
    return devices


# ---- rules of thumb ---------------------------------------------------------------------------

def test_the_candidates_keep_every_rule():
    for m1, m3 in column.CANDIDATES:
        assert column.rule_misses(column.devices_of(m1, m3)) == []


@pytest.mark.parametrize("name, side, value, words", [
    ("M2", "w", 0.405, "W(M1) = 0.4 um differs from W(M2) = 0.405 um"),
    ("M4", "w", 3.995, "W(M3) = 4 um differs from W(M4) = 3.995 um"),
    ("M2", "l", 0.395, "L(M1) = 0.4 um differs from L(M2) = 0.395 um"),
    ("NA", "l", 0.19, "L(NA) = 0.19 um is below 1.5 Lmin = 0.195 um"),
    ("M5", "w", 8.005, "W(M5) = 8.005 um is not 2 W(M3) = 8 um"),
    ("M5", "w", 7.995, "W(M5) = 7.995 um is not 2 W(M3) = 8 um"),
])
def test_a_size_just_past_each_rule_is_named(name, side, value, words):
    assert column.rule_misses(_edit(name, side, value)) == [words]


def test_the_least_length_itself_keeps_the_rule():
    assert column.rule_misses(_edit("NA", "l", 0.195)) == []


def test_a_missing_device_is_named():
    devices = {k: v for k, v in GOOD.items() if k != "PKB"}
    assert column.rule_misses(devices) == ["no size for PKB"]


def test_a_sizes_file_that_breaks_a_rule_fails(tmp_path):
    path = tmp_path / "column.json"
    path.write_text(json.dumps({"cell": "column", "senseamp": {"devices": _edit("M5", "w", 7.0)}}))
    with pytest.raises(SpecError, match="breaks a rule of thumb: W\\(M5\\) = 7 um"):
        column.read(path)


@pytest.mark.parametrize("text, words", [("{ not json", "is not valid JSON"),
                                          ('{"cell": "column"}', "must give exactly the devices")])
def test_a_garbled_sizes_file_fails(tmp_path, text, words):
    path = tmp_path / "column.json"
    path.write_text(text)
    with pytest.raises(SpecError, match=words):
        column.read(path)


# ---- the offset search (benches/offset.sp) on an ideal comparator -----------------------------

def _offset(tmp_path, netlist_text):
    folder = tmp_path / "netlist"
    folder.mkdir()
    (folder / "senseamp.spice").write_text(netlist_text)
    return sim.run_point("offset", spec.corner("tt_27"), None, folder, tmp_path / "run", deck=column.OFFSET_DECK)


def _standin(off):
    text = (ROOT / "tests/cases/senseamp_standin.spice").read_text()
    return text.replace(".param off=0", f".param off={off}")


@pytest.mark.parametrize("off", [0.1, -0.0731, 0.2499, -0.2499])
def test_the_search_finds_a_known_offset_of_either_sign(tmp_path, off):
    assert _offset(tmp_path, _standin(off))["offset_mv"][-1] == pytest.approx(off * 1000, abs=0.05)


@pytest.mark.parametrize("off", [0.2501, -0.2501])
def test_an_offset_just_past_the_range_prints_no_figure(tmp_path, off):
    values = _offset(tmp_path, _standin(off))
    assert "offset_mv" not in values
    assert "past the range" in (tmp_path / "run/run.log").read_text()


def test_a_garbled_amplifier_netlist_fails_the_run(tmp_path):
    with pytest.raises(sim.SimError, match="ngspice failed for offset"):
        _offset(tmp_path, (ROOT / "tests/cases/senseamp_garbled.spice").read_text())


# ---- the picks --------------------------------------------------------------------------------

def test_spread_against_a_hand_calculation():
    found = column.spread([1.0, -3.0, 5.0])
    assert found["mean"] == pytest.approx(1.0) and found["sigma"] == pytest.approx(4.0)
    assert found["score"] == pytest.approx(13.0)


@pytest.mark.parametrize("values", [[1.0], [1.0, math.nan], [], [1.0, None]])
def test_spread_of_missing_or_undecided_samples_fails(values):
    with pytest.raises(SpecError, match="missing or undecided"):
        column.spread(values)


def _key(m1, m3):
    return json.dumps(column.devices_of(m1, m3), sort_keys=True)


SMALL, LARGE = _key((0.4, 0.4), (4.0, 0.3)), _key((0.4, 0.4), (6.0, 0.45))


def test_gate_area_by_hand():
    """M1, M2 0.4 x 0.4; M3, M4 4 x 0.3; M5 8 x 0.3; the logic: four nMOS 0.3 x 0.195, six pMOS 0.6 x 0.195 and the four keepers 0.15 x 0.5, 1.236 um2."""
    logic = sum(w * l for w, l in column.LOGIC.values())
    assert logic == pytest.approx(4 * 0.0585 + 6 * 0.117 + 4 * 0.075)
    assert logic == pytest.approx(1.236)
    assert column.gate_area_um2(json.loads(SMALL)) == pytest.approx(0.32 + 2.4 + 2.4 + logic)


@pytest.mark.parametrize("small_ps, large_ps, kept", [
    (630.0, 600.0, SMALL),     # 5.0 % slower: the smaller one is kept
    (630.1, 600.0, LARGE),     # just past the slack: the faster one is kept
    (600.0, 630.0, SMALL),     # the smaller one is also the faster
])
def test_pick_in_both_orders(small_ps, large_ps, kept):
    small, large = {"score": small_ps}, {"score": large_ps}
    assert column.pick({SMALL: small, LARGE: large}) == kept
    assert column.pick({LARGE: large, SMALL: small}) == kept


def test_pick_of_equal_area_takes_the_faster_in_both_orders():
    same = _key((0.32, 0.5), (4.0, 0.3))  # M1 of the same area, another shape
    assert column.gate_area_um2(json.loads(same)) == pytest.approx(column.gate_area_um2(json.loads(SMALL)))
    a, b = {"score": 610.0}, {"score": 600.0}
    assert column.pick({SMALL: a, same: b}) == same
    assert column.pick({same: b, SMALL: a}) == same


def test_pick_of_no_candidate_fails():
    with pytest.raises(SpecError, match="no sense amplifier candidate"):
        column.pick({})


def test_worst_delay_sums_each_stored_value_and_takes_the_greatest_in_both_orders():
    slow = {"rsel_rwl_ps": [150.0, 150.0], "rwl_split_ps": [300.0, 200.0]}
    fast = {"rsel_rwl_ps": [100.0, 100.0], "rwl_split_ps": [200.0, 340.0]}
    assert column.worst_delay({"ss_m40": slow, "ff_125": fast}) == ("ss_m40", 450.0)
    assert column.worst_delay({"ff_125": fast, "ss_m40": slow}) == ("ss_m40", 450.0)


def test_least_split_in_both_orders():
    low, high = {"split_mv": [300.0, 250.0]}, {"split_mv": [400.0, 260.0]}
    assert column.least_split({"a": low, "b": high}) == ("a", 250.0)
    assert column.least_split({"b": high, "a": low}) == ("a", 250.0)


KEYS = ("rsel_rwl_ps", "rwl_split_ps")


@pytest.mark.parametrize("top, reached", [([368.3, 500.0], True), ([500.0, 368.1], False), ([368.1, 500.0], False)])
def test_a_split_just_short_of_its_target_is_no_read(top, reached):
    values = {"split_top_mv": top, "rsel_rwl_ps": [200.0, 201.0], "rwl_split_ps": [400.0, 410.0]}
    found = column.times_of(values, KEYS, 368.2, "here")
    assert (found is not None) == reached


@pytest.mark.parametrize("values, words", [
    ({"rsel_rwl_ps": [200.0, 201.0], "rwl_split_ps": [400.0, 410.0]}, "no largest split"),
    ({"split_top_mv": [500.0], "rsel_rwl_ps": [200.0, 201.0], "rwl_split_ps": [400.0, 410.0]}, "no largest split"),
    ({"split_top_mv": [500.0, 500.0], "rsel_rwl_ps": [200.0, 201.0], "rwl_split_ps": [400.0]}, "no rwl_split_ps"),
    ({"split_top_mv": [500.0, 500.0], "rsel_rwl_ps": [200.0, math.nan], "rwl_split_ps": [400.0, 1.0]},
     "no rsel_rwl_ps"),
])
def test_column_figures_missing_or_garbled_fail(values, words):
    with pytest.raises(sim.SimError, match=words):
        column.times_of(values, KEYS, 368.2, "here")


def test_a_corner_that_never_reaches_the_split_fails_the_delay_and_the_split():
    with pytest.raises(SpecError, match="stays below its target at ss_125"):
        column.worst_delay({"tt_27": {"rsel_rwl_ps": [1.0, 1.0], "rwl_split_ps": [1.0, 1.0]}, "ss_125": None})
    with pytest.raises(SpecError, match="stays below its target at ss_125"):
        column.least_split({"ss_125": None, "tt_27": {"split_mv": [300.0, 250.0]}})


@pytest.mark.parametrize("worst, delay", [(500.0, 600), (500.1, 610), (491.66, 590), (491.67, 600)])
def test_committed_delay_is_the_worst_plus_margin_rounded_up(worst, delay):
    assert column.committed_delay(worst) == delay


@pytest.mark.parametrize("worst", [0.0, -5.0, math.nan])
def test_a_worst_time_that_is_not_positive_fails(worst):
    with pytest.raises(SpecError, match="not a positive number"):
        column.committed_delay(worst)


# ---- the command line -------------------------------------------------------------------------

@pytest.mark.parametrize("args, words", [
    (["--rows", "1", "--bits", "16"], "--rows 1 lies outside 2 .. 64"),
    (["--rows", "65", "--bits", "16"], "--rows 65 lies outside 2 .. 64"),
    (["--rows", "16", "--bits", "0"], "--bits 0 lies outside 1 .. 64"),
    (["--rows", "16", "--bits", "65"], "--bits 65 lies outside 1 .. 64"),
    (["--rows", "16", "--bits", "16", "--spec", "tests/cases/none_such_spec.toml"], "cannot read spec"),
])
def test_bad_input_fails_with_one_line_and_writes_nothing(tmp_path, args, words):
    out = tmp_path / "out"
    out.mkdir()
    (out / "column.json").write_text("keep\n")
    done = subprocess.run([sys.executable, "-m", "conserve", "size", "column", *args, "--out", str(out)],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0
    lines = [line for line in done.stderr.splitlines() if line.strip()]
    assert len(lines) == 1 and words in lines[0], done.stderr
    assert (out / "column.json").read_text() == "keep\n"
    assert sorted(p.name for p in out.iterdir()) == ["column.json"]


# ---- Pelgrom ----------------------------------------------------------------------------------

def test_pelgrom_of_the_input_pair_by_hand():
    """M1 0.4/0.4 um, Vgt 0.9 V, the kit's A_VT 3.9 mV um, A_U 0.005 um, dW 4 nm, dL 2 nm:
    threshold 0.0039^2 / 0.16 = 9.506e-5 V2; current factor 0.005^2 / 0.16 + (0.004 / 0.4)^2
    + (0.002 / 0.4)^2 = 2.8125e-4, times 0.81 = 2.2781e-4 V2; sqrt(2) sqrt(3.2287e-4) = 25.41 mV."""
    assert column.pelgrom_sigma_mv(GOOD, 0.9) == pytest.approx(25.41, abs=0.01)


def test_pelgrom_grows_with_the_overdrive():
    assert column.pelgrom_sigma_mv(GOOD, 0.5) < column.pelgrom_sigma_mv(GOOD, 0.9)


@pytest.mark.parametrize("vgt", [0.0, -0.1, math.nan, "0.9"])
def test_pelgrom_of_an_overdrive_that_is_not_positive_fails(vgt):
    with pytest.raises(SpecError, match="overdrive"):
        column.pelgrom_sigma_mv(GOOD, vgt)


def test_pelgrom_without_the_kit_fails(tmp_path):
    with pytest.raises(SpecError, match="cannot read the kit's mismatch parameters"):
        column.pelgrom_sigma_mv(GOOD, 0.9, pdk_root=tmp_path)


def test_pelgrom_of_a_kit_file_without_a_parameter_fails(tmp_path):
    path = tmp_path / column.MISMATCH_LIB
    path.parent.mkdir(parents=True)
    path.write_text(".param sg13g2_lv_nmos_delvto_mm  = 0.0039\n.param sg13g2_lv_nmos_factuo_mm  = 0.005\n"
                    ".param sg13g2_lv_nmos_dw_mm      = 4e-9\n")
    with pytest.raises(SpecError, match="gives no sg13g2_lv_nmos_dl_mm"):
        column.pelgrom_sigma_mv(GOOD, 0.9, pdk_root=tmp_path)


def test_committed_offset_sigma_against_pelgrom(tmp_path):
    """The committed sigma at tt_27 against the input pair's estimate at the overdrive of the
    kit's device at tt_27: the load and the logic add to the measured figure, so it lies above the
    estimate, and the window catches a factor of 2 either way."""
    committed = json.loads((ROOT / "sizes/column.json").read_text())
    devices = committed["senseamp"]["devices"]
    vgt = column.overdrive_v(devices, spec.corner("tt_27"), tmp_path)
    assert 0.7 < vgt < 1.0
    ratio = committed["offset"]["sigma_mv"] / column.pelgrom_sigma_mv(devices, vgt)
    assert 0.75 < ratio < 1.5, ratio


# ---- the column bench against charge over current --------------------------------------------

def _hand_deck(rows: int, cell: Path, senseamp: Path, pull: dict, height_um: float, drop: float) -> str:
    """BLB of one column with the cells, the wire, the pull-up (off) and the amplifier (in reset).
    First run: RWL low, BLB driven from the supply down by drop in 1 ns; its charge over drop is C.
    Second run: RWL of the far cell high, BLB held at the supply less drop / 2; its current is I."""
    r = column.RSQ * height_um / column.WIRE_W_UM
    lines = ["* BLB capacitance and the far cell's read current", f".include {cell}", f".include {senseamp}",
             f".param on=0 hold=0 drop={drop}", ".option noinit", "vdd VDD 0 {vdd}", "vss VSS 0 0",
             "vbl BL0 0 {vdd}", "vrwl RWL0 0 {on * vdd}", "vpcb PCB 0 {vdd}", "vsae SAE 0 {vdd}",
             "vblb BLB_SRC 0 pwl(0 {vdd - hold} 0.1n {vdd - hold} 1.1n {vdd - hold - drop})",
             "vsense BLB_SRC BLB0 0"]
    for k in range(rows):
        far = k == rows - 1
        lines += [f"xc{k} BL0 BLB{k + 1} {'RWL0' if far else 'VSS'} 0 VDD VDD VSS za8t",
                  f".ic v(xc{k}.q)={'{vdd}' if far else '0'} v(xc{k}.qb)={'0' if far else '{vdd}'}",
                  f"rblb{k} BLB{k} BLB{k + 1} {r:.4g}"]
    lines += [f"XPBLB BLB0 PCB VDD VDD sg13_lv_pmos w={pull['pullup']['w']:.3f}u l={pull['pullup']['l']:.3f}u ng=1 m=1",
              f"XPBL BL0 PCB VDD VDD sg13_lv_pmos w={pull['pullup']['w']:.3f}u l={pull['pullup']['l']:.3f}u ng=1 m=1",
              f"XPEQ BL0 PCB BLB0 VDD sg13_lv_pmos w={pull['equaliser']['w']:.3f}u l={pull['equaliser']['l']:.3f}u ng=1 m=1",
              "xsa BL0 BLB0 SAE DOUT VDD VSS senseamp", "cout DOUT 0 10f",
              ".control", "save i(vsense)", "tran 5p 1.2n", "meas tran q integ i(vsense) from=0.1n to=1.1n",
              f"let c_ff = -q / {drop:.6g} * 1e15", "print c_ff",
              "alterparam on=1", f"alterparam hold={drop / 2:.6g}", "reset", "op",
              "let i_mid_ua = i(vsense) * 1e6", "print i_mid_ua", ".endc"]
    return "\n".join(lines) + "\n"


def test_column_read_time_against_charge_over_current(tmp_path):
    """At tt_27 the column bench's time from RWL to the committed split target, for a stored 1,
    against C x split / I: C of BLB with every cell off, I the far cell's read current at BLB
    half-way down, both from a second simulation of the same column. The read stack's current
    falls as BLB falls and RWL takes a few ps to rise, so the bench lies at or above the figure;
    the window catches a factor of 2 either way."""
    from conserve.layout.cells import footprint
    from conserve.netlist import periphery

    committed = json.loads((ROOT / "sizes/column.json").read_text())
    cell = ROOT / "build/extracted/za8t.spice"
    assert cell.is_file(), "run signoff extract signoff/za16x16.toml za8t first"
    devices = committed["senseamp"]["devices"]
    folder = column._netlist_folder(devices, tmp_path)
    senseamp = folder / "netlist/senseamp.spice"
    sizes = periphery.read_sizes(ROOT / "sizes/periphery.json")
    width_um, height_um = footprint("za8t", nl.read_sizes(ROOT / "sizes/za8t.json"))
    target = committed["split_target_mv"]
    corner = spec.corner("tt_27")

    deck = tmp_path / "hand.sp"
    deck.write_text(_hand_deck(16, cell, senseamp, sizes["cells"]["pullup"], height_um, target / 1000))
    hand = sim.run_point("hand", corner, None, ROOT / "build/netlist", tmp_path / "hand", deck=deck)
    c_ff, i_ua = hand["c_ff"][0], hand["i_mid_ua"][0]
    assert 10 < c_ff < 200 and 1 < i_ua < 200, hand
    t_hand_ps = c_ff * target / i_ua  # fF mV / uA = ps

    times = column.read_times([corner], 16, 16, cell, senseamp, sizes, height_um, width_um, target, tmp_path / "bench")
    t_bench_ps = times["tt_27"]["rwl_split_ps"][0]
    assert 0.8 < t_bench_ps / t_hand_ps < 1.6, (t_bench_ps, t_hand_ps, hand)


# ---- benches/sensetime.sp ---------------------------------------------------------------------

SENSETIME_DECK = ROOT / "benches/sensetime.sp"


def _sensetime(tmp_path, deck_text=None):
    devices = json.loads((ROOT / "sizes/column.json").read_text())["senseamp"]["devices"]
    folder = column._netlist_folder(devices, tmp_path)
    deck = SENSETIME_DECK
    if deck_text is not None:
        deck = tmp_path / "sensetime.sp"
        deck.write_text(deck_text)
    return sim.run_point("sensetime", spec.corner("tt_27"), None, folder / "netlist", tmp_path / "run", deck=deck)


def test_sensetime_times_both_stored_values(tmp_path):
    """Both decisions and both buffer delays, each positive and under a nanosecond at tt_27."""
    values = _sensetime(tmp_path)
    for key in ("decide_ps", "buffer_ps"):
        assert len(values[key]) == 2 and all(5 < v < 1000 for v in values[key]), values


def test_sensetime_without_an_enable_fails(tmp_path):
    """SAE never falls: no decision, so the measures fail and the run must not pass."""
    text = SENSETIME_DECK.read_text().replace("vsae SAE 0 pwl(0 {vdd} {t_sae} {vdd} {t_sae + 50p} 0)",
                                              "vsae SAE 0 {vdd}")
    assert text != SENSETIME_DECK.read_text()
    with pytest.raises(sim.SimError):
        _sensetime(tmp_path, text)

"""Stand-in array and budget scripts; no test here runs ngspice or Magic."""

from __future__ import annotations

import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
sys.path.insert(0, str(ROOT / "tools/budget"))

import array16x16 as standin  # noqa: E402
import budget  # noqa: E402

WRITE = {"pulse_ns": 2.0, "edge_ps": 50.0, "ws_lead_ps": 100.0, "ws_lag_ps": 100.0, "settle_ns": 1.0,
         "assist_vdd": 1.2}


# kit values

def test_itf_rpsq_reads_each_conductor():
    text = (CASES / "budget_min.itf").read_text()
    assert standin.itf_rpsq(text, "Metal1") == pytest.approx(0.110)
    assert standin.itf_rpsq(text, "Metal2") == pytest.approx(0.088)


def test_itf_rpsq_missing_layer_fails():
    with pytest.raises(standin.StandinError, match="no CONDUCTOR Metal5"):
        standin.itf_rpsq((CASES / "budget_min.itf").read_text(), "Metal5")


def test_itf_rpsq_garbled_value_fails():
    with pytest.raises(standin.StandinError, match="no usable RPSQ for Metal3"):
        standin.itf_rpsq((CASES / "budget_min.itf").read_text(), "Metal3")


def test_itf_rpsq_of_the_kit():
    text = standin.ITF.read_text()
    assert standin.itf_rpsq(text, "Metal1") == pytest.approx(0.110)
    assert standin.itf_rpsq(text, "Metal2") == pytest.approx(0.088)


def test_victim_cap_sums_the_middle_wire():
    cap = standin.victim_cap((CASES / "budget_wires.spice").read_text(), 100.0)
    assert cap["couple"] == pytest.approx(2 * 8.71936 / 100)
    assert cap["ground"] == pytest.approx(1.17428 / 100)
    assert cap["total"] == pytest.approx((2 * 8.71936 + 1.17428) / 100)


def test_victim_cap_terminal_order_does_not_matter():
    text = (CASES / "budget_wires.spice").read_text()
    swapped = text.replace("C0 b a", "C0 a b").replace("C1 c b", "C1 b c").replace("C3 b SUB", "C3 SUB b")
    assert standin.victim_cap(swapped, 100.0) == standin.victim_cap(text, 100.0)


def test_victim_cap_units():
    base = standin.victim_cap("C0 a b 1f\nC1 b c 1f\nC2 b SUB 1f\n", 1.0)["total"]
    assert standin.victim_cap("C0 a b 1000a\nC1 b c 0.001p\nC2 b SUB 1e-15\n", 1.0)["total"] == pytest.approx(base)


def test_victim_cap_garbled_value_fails():
    with pytest.raises(standin.StandinError, match="unparsed capacitor value"):
        standin.victim_cap("C0 a b 8.7xf\nC1 b c 1f\n", 100.0)


def test_victim_cap_without_neighbours_fails():
    with pytest.raises(standin.StandinError, match="no capacitance between the victim"):
        standin.victim_cap("C3 b SUB 1.1f\n", 100.0)


def test_victim_cap_empty_extraction_fails():
    with pytest.raises(standin.StandinError):
        standin.victim_cap("", 100.0)


def test_segment_values():
    r, c = standin.segment({"width": 0.2}, 2.6, 0.088, {"total": 0.2})
    assert r == pytest.approx(0.088 * 13)
    assert c == pytest.approx(0.52)


# the deck

def _deck(bench="read", rc=True, **kw):
    args = dict(bench=bench, corner_name="tt_27", step_ps=100, rc=rc, seed=None,
                cell_netlist=Path("/x/za8t.spice"), write=WRITE, r_bl=1.0, c_bl=0.5, r_wl=2.0, c_wl=0.7)
    args.update(kw)
    return standin.deck(**args)


def test_deck_has_the_whole_array_and_its_wires():
    text = _deck()
    assert len(re.findall(r"^Xc\d+r\d+ ", text, re.M)) == 256
    assert len(re.findall(r"^Rbl", text, re.M)) == 2 * 16 * 16       # BL and BLB, 16 columns x 16 segments
    assert len(re.findall(r"^R(rwl|wwl|ws)", text, re.M)) == 3 * 16 * 16
    assert "tran 100p 3.5n 0 100p" in text
    assert "set num_threads=1" in text


def test_deck_without_rc_has_no_wire_elements():
    text = _deck(rc=False)
    assert not re.search(r"^[RC](bl|blb|rwl|wwl|ws)\d", text, re.M)
    assert len(re.findall(r"^Xc\d+r\d+ ", text, re.M)) == 256


def test_deck_saves_only_the_nodes_read():
    read = [line for line in _deck().splitlines() if line.startswith("save ")]
    assert read == ["save bl14_p blb14_p bl15_p blb15_p"]
    write = [line for line in _deck("write").splitlines() if line.startswith("save ")]
    assert write == ["save xc14r15.q xc15r15.q"]


def test_deck_stored_pattern_is_adverse():
    text = _deck()
    assert ".ic v(xc14r15.q)=1.2 v(xc14r15.qb)=0" in text       # read row: 1 in even columns
    assert ".ic v(xc15r15.q)=0 v(xc15r15.qb)=1.2" in text
    assert ".ic v(xc14r3.q)=0 v(xc14r3.qb)=1.2" in text         # other rows hold the opposite
    assert ".ic v(xc15r3.q)=1.2 v(xc15r3.qb)=0" in text
    assert "uic" not in text


def test_deck_mismatch_section_with_seed():
    text = _deck(seed=7)
    assert "cornerMOSlv.lib mos_tt_mismatch" in text and ".option seed=7" in text


def test_deck_write_pulse_from_the_spec():
    text = _deck("write")
    wwl = re.search(r"^VWWL wwl15_d 0 pwl\(([^)]*)\)", text, re.M)[1].split()
    times = [float(t.rstrip("n")) for t in wwl[0::2]]
    assert times[3] - times[1] == pytest.approx(WRITE["pulse_ns"])      # start of rise to start of fall


@pytest.mark.parametrize("kw, message", [
    ({"bench": "hold"}, "unknown bench"),
    ({"step_ps": 0}, "step must be above zero"),
    ({"corner_name": "xx"}, "unknown corner"),
    ({"corner_name": "nokit"}, "unknown corner"),
    ({"seed": -1}, "positive integer"),
    ({"solver": "umfpack"}, "unknown solver"),
])
def test_deck_bad_input_fails(kw, message):
    with pytest.raises(budget.SpecError, match=message):
        _deck(**kw)


def test_generator_missing_cell_fails_and_overwrites_nothing(tmp_path):
    out = tmp_path / "array16x16.sp"
    out.write_text("old\n")
    done = subprocess.run([sys.executable, str(ROOT / "tools/budget/array16x16.py"), "--cell",
                           str(tmp_path / "none.spice"), "--out", str(out), "--no-rc"],
                          capture_output=True, text=True, env={"PYTHONPATH": str(ROOT / "src"), "PATH": "/usr/bin:/bin"})
    assert done.returncode == 1
    assert len(done.stderr.strip().splitlines()) == 1 and "no cell netlist" in done.stderr
    assert out.read_text() == "old\n"


def test_generator_garbled_spec_fails_and_overwrites_nothing(tmp_path):
    out = tmp_path / "array16x16.sp"
    out.write_text("old\n")
    cell = tmp_path / "za8t.spice"
    cell.write_text(".subckt za8t BL BLB RWL WWL WS VDD VSS\n.ends za8t\n")
    done = subprocess.run([sys.executable, str(ROOT / "tools/budget/array16x16.py"), "--cell", str(cell),
                           "--spec", str(CASES / "budget_garbled_spec.toml"), "--out", str(out), "--no-rc"],
                          capture_output=True, text=True, env={"PYTHONPATH": str(ROOT / "src"), "PATH": "/usr/bin:/bin"})
    assert done.returncode == 1
    assert len(done.stderr.strip().splitlines()) == 1
    assert out.read_text() == "old\n"


# reading a run

def test_parse_log_reads_figures_and_usage():
    result = budget.parse_log((CASES / "budget_read_log.txt").read_text())
    assert result["figures"]["split1_100ps_mv"] == pytest.approx(238.427)
    assert result["usage"]["tran_s"] == pytest.approx(3.48205)
    assert result["usage"]["points"] == 61


def test_parse_log_error_line_fails():
    text = (CASES / "budget_read_log.txt").read_text() + "Error: measure  t100_1  when(WHEN) : no such vector\n"
    with pytest.raises(budget.BudgetError, match="ngspice reported"):
        budget.parse_log(text)


def test_parse_log_missing_usage_fails():
    text = (CASES / "budget_read_log.txt").read_text().replace("Transient analysis time", "Transient time")
    with pytest.raises(budget.BudgetError, match="Transient analysis time"):
        budget.parse_log(text)


def test_parse_log_empty_figure_fails():
    text = (CASES / "budget_read_log.txt").read_text() + "t100_1_ps = \n"
    with pytest.raises(budget.BudgetError, match="without a value"):
        budget.parse_log(text)


def test_parse_log_twice_printed_figure_fails():
    text = (CASES / "budget_read_log.txt").read_text() + "split1_100ps_mv = 240\n"
    with pytest.raises(budget.BudgetError, match="printed twice"):
        budget.parse_log(text)


def test_parse_log_without_length_fails():
    text = (CASES / "budget_read_log.txt").read_text().replace("sim_ns = 3.5\n", "")
    with pytest.raises(budget.BudgetError, match="sim_ns"):
        budget.parse_log(text)


def test_parse_log_garbled_fails():
    with pytest.raises(budget.BudgetError):
        budget.parse_log("\x00garbage\n")


# the convergence check

def test_choose_step_just_inside_and_just_past_the_limit():
    inside = {20.0: {"s": 100.0}, 100.0: {"s": 100.99}}
    past = {20.0: {"s": 100.0}, 100.0: {"s": 101.01}}
    assert budget.choose_step(inside)[0] == 100.0
    assert budget.choose_step(past)[0] == 20.0


def test_choose_step_worst_figure_decides_in_both_orders():
    a = {20.0: {"x": 100.0, "y": 200.0}, 100.0: {"x": 100.5, "y": 204.0}}
    b = {100.0: {"y": 204.0, "x": 100.5}, 20.0: {"y": 200.0, "x": 100.0}}
    for splits in (a, b):
        chosen, worst = budget.choose_step(splits)
        assert chosen == 20.0
        assert worst[100.0] == pytest.approx(0.02)


def test_choose_step_takes_the_largest_passing_step_in_both_orders():
    steps = {5.0: {"s": 100.0}, 10.0: {"s": 100.5}, 20.0: {"s": 100.9}, 50.0: {"s": 102.0}}
    assert budget.choose_step(steps)[0] == 20.0
    assert budget.choose_step(dict(reversed(list(steps.items()))))[0] == 20.0


def test_choose_step_error_below_reference_counts_too():
    assert budget.choose_step({20.0: {"s": 100.0}, 100.0: {"s": 98.0}})[0] == 20.0


@pytest.mark.parametrize("splits", [
    {20.0: {"s": 100.0}},                                  # one step: nothing to compare
    {20.0: {}, 100.0: {}},                                 # no figures
    {20.0: {"s": 100.0}, 100.0: {"t": 100.0}},             # other figures
    {20.0: {"s": 0.0}, 100.0: {"s": 0.0}},                 # a zero reference
    {20.0: {"s": math.nan}, 100.0: {"s": 1.0}},            # not a number
])
def test_choose_step_bad_input_fails(splits):
    with pytest.raises(budget.BudgetError):
        budget.choose_step(splits)


def test_compared_picks_splits_up_to_the_time():
    figures = {"split1_100ps_mv": 1.0, "split0_500ps_mv": 2.0, "split1_1000ps_mv": 3.0, "sim_ns": 3.5}
    assert budget.compared("read", figures, 500) == {"split1_100ps_mv": 1.0, "split0_500ps_mv": 2.0}


def test_compared_missing_figures_fails():
    with pytest.raises(budget.BudgetError, match="none of the figures"):
        budget.compared("write", {"sim_ns": 3.75}, 500)


# the estimate

def test_estimate_sums_setup_and_transient():
    read = {"sim_ns": 3.5, "tran_s_per_ns": 2.0, "setup_s": 5.0}
    write = {"sim_ns": 4.0, "tran_s_per_ns": 3.0, "setup_s": 6.0}
    benches = {"swing": {"runs": 10, "reads": 1, "writes": 0, "tiles": 1.0},
               "energy": {"runs": 2, "reads": 0, "writes": 2, "tiles": 2.0}}
    result = budget.estimate(read, write, benches, periphery=1.0)
    assert result["swing"]["run_s"] == pytest.approx(5.0 + 7.0)
    assert result["energy"]["run_s"] == pytest.approx(2.0 * (6.0 + 24.0))
    assert result["total_cpu_min"] == pytest.approx((10 * 12.0 + 2 * 60.0) / 60)


def test_estimate_negative_count_fails():
    read = write = {"sim_ns": 3.5, "tran_s_per_ns": 2.0, "setup_s": 5.0}
    with pytest.raises(budget.BudgetError, match="negative"):
        budget.estimate(read, write, {"swing": {"runs": -1, "reads": 1, "writes": 0, "tiles": 1.0}})


def test_estimate_command_without_results_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(budget, "RESULTS", tmp_path / "results.json")
    code = budget.main(["estimate", "--step", "7"])
    assert code == 1
    err = capsys.readouterr().err.strip().splitlines()
    assert len(err) == 1 and "no cost_read_tt_27_7ps" in err[0]
    assert not (tmp_path / "results.json").exists()



def test_table_command_without_results_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(budget, "RESULTS", tmp_path / "results.json")
    assert budget.main(["table"]) == 1
    err = capsys.readouterr().err.strip().splitlines()
    assert len(err) == 1 and "run converge or cost first" in err[0]


def test_table_command_garbled_results_fails(tmp_path, monkeypatch, capsys):
    results = tmp_path / "results.json"
    results.write_text("{not json")
    monkeypatch.setattr(budget, "RESULTS", results)
    assert budget.main(["table"]) == 1
    err = capsys.readouterr().err.strip().splitlines()
    assert len(err) == 1 and "is not valid JSON" in err[0]
    assert results.read_text() == "{not json"


def test_errors_against_groups_the_read_splits_by_check_time():
    figures = {"20": {"split1_100ps_mv": 100.0, "split0_100ps_mv": 200.0, "split1_200ps_mv": 300.0},
               "100": {"split1_100ps_mv": 101.0, "split0_100ps_mv": 196.0, "split1_200ps_mv": 300.0}}
    errors = budget.errors_against(figures, "20")
    assert errors["100"]["100ps"] == pytest.approx(0.02)     # the worse of 1 % and 2 %
    assert errors["100"]["200ps"] == pytest.approx(0.0)
    swapped = {"20": {"split1_100ps_mv": 200.0, "split0_100ps_mv": 100.0, "split1_200ps_mv": 300.0},
               "100": {"split1_100ps_mv": 196.0, "split0_100ps_mv": 101.0, "split1_200ps_mv": 300.0}}
    assert budget.errors_against(swapped, "20")["100"]["100ps"] == pytest.approx(0.02)


def test_errors_against_missing_reference_fails():
    with pytest.raises(budget.BudgetError, match="no 5 ps run"):
        budget.errors_against({"20": {"flip10_ps": 1.0}}, "5")


def _row(values, points=61):
    return {"sim_ns": 3.5, "points": points, "runs": len(values), "load": [1.0] * len(values),
            **{k: {"all": list(values)} for k in ("tran_s", "setup_s", "cpu_s", "wall_s")}}


def test_pool_takes_the_median_of_all_passes_in_both_orders():
    a = {"cost_x": _row([1.0, 2.0, 3.0]), "estimate_y": {}}
    b = {"cost_x": _row([10.0, 11.0, 12.0])}
    for order in ((a, b), (b, a)):
        row = budget.pool(list(order))["cost_x"]
        assert row["runs"] == 6
        assert row["tran_s"]["median"] == pytest.approx(6.5)
        assert (row["tran_s"]["min"], row["tran_s"]["max"]) == (1.0, 12.0)
        assert row["tran_s_per_ns"] == pytest.approx(6.5 / 3.5)


def test_pool_passes_that_differ_fail():
    with pytest.raises(budget.BudgetError, match="differ"):
        budget.pool([{"cost_x": _row([1.0])}, {"cost_x": _row([1.0], points=62)}])


def test_pool_nothing_to_pool_fails():
    with pytest.raises(budget.BudgetError, match="no cost or pair runs"):
        budget.pool([{"converge_x": {}}])


def test_pool_command_garbled_file_fails_and_writes_nothing(tmp_path, capsys):
    bad = tmp_path / "bad.json"
    bad.write_text("{not json")
    out = tmp_path / "pooled.json"
    assert budget.main(["pool", str(bad), "--out", str(out)]) == 1
    err = capsys.readouterr().err.strip().splitlines()
    assert len(err) == 1 and "cannot read results" in err[0]
    assert not out.exists()

"""Simulation budget of the tile benches, measured on the stand-in array."""

from __future__ import annotations

import argparse
import json
import math
import os
import re
import statistics
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "src"))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import array16x16 as standin  # noqa: E402
from conserve.sim import spiceinit  # noqa: E402
from conserve.spec import SpecError, load as load_spec  # noqa: E402

RUNS = ROOT / "build/standin/runs"
RESULTS = ROOT / "build/standin/results.json"
_ERROR = re.compile(r"^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|Timestep too small|no such command|"
                    r"Unable to open input file|^Undefined parameter|Too (few|many) parameters for subcircuit")
_FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
_RUSAGE = {"elapsed_s": "Total elapsed time (seconds)", "expand_s": "Subckt and Param expansion time",
           "parse_s": "Netlist parsing time", "load_s": "Netlist loading time",
           "analysis_s": "Total analysis time (seconds)", "tran_s": "Transient analysis time",
           "points": "Transient timepoints", "rejected": "Rejected timepoints", "equations": "Circuit Equations"}

# Tile benches: runs implied by the lock, and each short deck as a count of the stand-in's
# reads and writes. These lengths are the plan's, not measured.
BENCHES = {
    "swing": {"runs": 135, "reads": 1, "writes": 0, "tiles": 1.0},
    "energy": {"runs": 55, "reads": 0, "writes": 2, "tiles": 1.75},
    "sequence": {"runs": 15, "reads": 0, "writes": 2, "tiles": 1.0},
    "access": {"runs": 15, "reads": 1, "writes": 0, "tiles": 1.0},
    "march": {"runs": 5, "reads": 0, "writes": 32, "tiles": 1.0},
}
PERIPHERY = 1.2   # assumed cost of the tile's periphery over the bare array


class BudgetError(SpecError):
    """A run or a result that can't be used; one line."""


def parse_log(text: str) -> dict:
    """Figures (name = number) and ngspice's rusage report of one run; any ngspice error fails."""
    bad = [line.strip() for line in text.splitlines() if _ERROR.search(line)]
    if bad:
        raise BudgetError(f"ngspice reported: {bad[0]}")
    figures: dict = {}
    for line in text.splitlines():
        match = _FIGURE.match(line)
        if match:
            if match[1] in figures:
                raise BudgetError(f"figure {match[1]} printed twice")
            figures[match[1]] = float(match[2])
        elif re.match(r"^\s*\w+\s*=\s*$", line):
            raise BudgetError(f"figure {line.split('=')[0].strip()} printed without a value")
    usage = {}
    for key, label in _RUSAGE.items():
        match = re.search(rf"^{re.escape(label)}\s*=\s*([0-9.eE+-]+)", text, re.M)
        if not match:
            raise BudgetError(f"no '{label}' in the ngspice report")
        usage[key] = float(match[1])
    if "sim_ns" not in figures or not figures["sim_ns"] > 0:
        raise BudgetError("the run printed no simulated length (sim_ns)")
    for name, value in figures.items():
        if not math.isfinite(value):
            raise BudgetError(f"figure {name} is not a number")
    return {"figures": figures, "usage": usage}


def relative_error(coarse: float, fine: float) -> float:
    if not (math.isfinite(coarse) and math.isfinite(fine)) or fine == 0:
        raise BudgetError(f"can't compare {coarse} with {fine}")
    return abs(coarse - fine) / abs(fine)


def choose_step(splits: dict, tol: float = 0.01) -> tuple:
    """The largest step whose figures all lie within tol of the finest step's, and each step's worst error."""
    if len(splits) < 2:
        raise BudgetError("a convergence check needs at least two steps")
    fine = min(splits)
    reference = splits[fine]
    if not reference:
        raise BudgetError(f"no figures at the finest step {fine:g} ps")
    worst = {}
    for step, figures in splits.items():
        if set(figures) != set(reference):
            raise BudgetError(f"the {step:g} ps run has other figures than the {fine:g} ps run")
        worst[step] = max(relative_error(figures[k], reference[k]) for k in reference)
    passing = [step for step in splits if worst[step] <= tol]
    return max(passing), worst


def run_deck(name: str, cores: str, **deck_args) -> subprocess.Popen:
    """Write a run's deck and .spiceinit in its own folder and start ngspice pinned to cores."""
    folder = RUNS / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / "deck.sp").write_text(standin.deck(**deck_args))
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    log = open(folder / "run.log", "w")
    proc = subprocess.Popen(["taskset", "-c", cores, "ngspice", "-b", "deck.sp"], cwd=folder, env=env,
                            stdout=log, stderr=subprocess.STDOUT)
    proc.folder, proc.started, proc.logfile = folder, time.monotonic(), log
    return proc


def finish(proc: subprocess.Popen) -> dict:
    """Wait for a run; its figures, ngspice's report and its own wall and CPU time."""
    _, status, usage = os.wait4(proc.pid, 0)
    wall = time.monotonic() - proc.started
    proc.returncode = os.waitstatus_to_exitcode(status)
    proc.logfile.close()
    text = (proc.folder / "run.log").read_text()
    if proc.returncode:
        raise BudgetError(f"ngspice exit {proc.returncode}; see {proc.folder}/run.log")
    try:
        result = parse_log(text)
    except BudgetError as error:
        raise BudgetError(f"{error}; see {proc.folder}/run.log") from None
    result.update(wall_s=wall, cpu_s=usage.ru_utime + usage.ru_stime, folder=str(proc.folder.relative_to(ROOT)),
                  load=os.getloadavg()[0])
    return result


class Context:
    def __init__(self, args):
        self.spec = load_spec(args.spec)
        self.cell = args.cell.resolve()
        self.wires = None

    def deck_args(self, bench, corner, step, rc=True, seed=None, solver="sparse", marks=False):
        if not self.cell.is_file():
            raise BudgetError(f"no cell netlist {self.cell}: run `make netlists`")
        if rc and self.wires is None:
            self.wires = standin.wire_values()
        r_bl, c_bl, r_wl, c_wl, notes = self.wires if rc else (0.0, 0.0, 0.0, 0.0, "")
        return dict(bench=bench, corner_name=corner, step_ps=step, rc=rc, seed=seed, cell_netlist=self.cell,
                    write=self.spec.write, r_bl=r_bl, c_bl=c_bl, r_wl=r_wl, c_wl=c_wl, values=notes, solver=solver, marks=marks)


def save_results(update: dict) -> dict:
    data = {}
    if RESULTS.exists():
        try:
            data = json.loads(RESULTS.read_text())
        except json.JSONDecodeError as error:
            raise BudgetError(f"{RESULTS} is not valid JSON ({error.msg}); remove it to start again") from None
    data.update(update)
    standin.write_atomic(RESULTS, json.dumps(data, indent=1, sort_keys=True) + "\n")
    return data


LABEL = ""   # --label, names the runs of another --cell netlist


def name_of(bench, corner, step, rc, seed=None, solver="sparse", tag="", marks=False):
    return (f"{bench}_{corner}_{step:g}ps_{'rc' if rc else 'bare'}_{solver}" + ("_marks" if marks and bench == "read" else "")
            + (f"_s{seed}" if seed else "") + (f"_{LABEL}" if LABEL else "") + tag)


def compared(bench: str, figures: dict, until_ps: int) -> dict:
    """The read's splits up to until_ps after RWL rises, or the write's two flip times."""
    if bench == "read":
        picked = {k: v for k, v in figures.items() if re.fullmatch(r"split[01]_\d+ps_mv", k)
                  and int(re.search(r"_(\d+)ps", k)[1]) <= until_ps}
    else:
        picked = {k: v for k, v in figures.items() if k in ("flip10_ps", "flip01_ps")}
    if not picked:
        raise BudgetError(f"the {bench} run printed none of the figures that the check compares")
    return picked


def cmd_converge(ctx, args) -> int:
    out = {}
    for corner in args.corners.split(","):
        splits = {}
        for step in sorted((float(s) for s in args.steps.split(",")), reverse=True):
            name = name_of(args.bench, corner, step, True, solver=args.solver, marks=args.marks)
            result = finish(run_deck(name, args.core, **ctx.deck_args(args.bench, corner, step, solver=args.solver,
                                                                      marks=args.marks)))
            splits[step] = compared(args.bench, result["figures"], args.until_ps)
            print(f"{args.bench} {corner} {step:g} ps: {result['usage']['points']:g} points; "
                  + " ".join(f"{k}={v:.5g}" for k, v in sorted(splits[step].items())), flush=True)
        chosen, worst = choose_step(splits, args.tol)
        for step in sorted(worst, reverse=True):
            print(f"{args.bench} {corner} {step:g} ps: worst error against {min(splits):g} ps {100 * worst[step]:.3f} %")
        print(f"{args.bench} {corner}: chosen step {chosen:g} ps (tol {100 * args.tol:g} %)")
        out[corner] = {"figures": {f"{k:g}": v for k, v in splits.items()},
                       "worst_error": {f"{k:g}": v for k, v in worst.items()}, "chosen_ps": chosen}
    key = (f"converge_{args.bench}_{args.solver}{'_marks' if args.marks else ''}{'_' + LABEL if LABEL else ''}"
           f"_{args.steps.replace(',', '_')}")
    save_results({key: out})
    return 0


def cmd_cost(ctx, args) -> int:
    rows = {}
    benches = args.benches.split(",")
    for step in (float(s) for s in args.steps.split(",")):
        for bench in benches:
            for rc in ((True, False) if args.rc == "both" else (args.rc == "rc",)):
                runs = []
                for repeat in range(args.repeats):
                    name = name_of(bench, args.corner, step, rc, args.seed, args.solver, f"_r{repeat}", args.marks)
                    runs.append(finish(run_deck(name, args.core, **ctx.deck_args(bench, args.corner, step, rc,
                                                                                   args.seed, args.solver, args.marks))))
                key = name_of(bench, args.corner, step, rc, args.seed, args.solver, marks=args.marks)
                rows[key] = summary(runs)
                print(format_row(key, rows[key]), flush=True)
    save_results({f"cost_{k}": v for k, v in rows.items()})
    return 0


def summary(runs: list) -> dict:
    """Median and least of each run's times; per simulated ns from ngspice's transient time."""
    sim_ns = runs[0]["figures"]["sim_ns"]
    out = {"sim_ns": sim_ns, "runs": len(runs), "points": runs[0]["usage"]["points"],
           "equations": runs[0]["usage"]["equations"], "figures": runs[0]["figures"],
           "load": [r["load"] for r in runs], "folders": [r["folder"] for r in runs]}
    for key, values in (("cpu_s", [r["cpu_s"] for r in runs]), ("wall_s", [r["wall_s"] for r in runs]),
                        ("tran_s", [r["usage"]["tran_s"] for r in runs]),
                        ("setup_s", [r["cpu_s"] - r["usage"]["tran_s"] for r in runs])):
        out[key] = {"median": statistics.median(values), "min": min(values), "all": values}
    out["tran_s_per_ns"] = out["tran_s"]["median"] / sim_ns
    return with_cpu_split(out)


def with_cpu_split(row: dict) -> dict:
    """ngspice reports elapsed times only, so each run's CPU time is split into transient and
    setup in the ratio of its transient time to its wall time."""
    cpu, tran, wall = row["cpu_s"]["all"], row["tran_s"]["all"], row["wall_s"]["all"]
    if not (len(cpu) == len(tran) == len(wall)) or not cpu:
        raise BudgetError("the runs' CPU, transient and wall times don't pair up")
    if any(w <= 0 or t < 0 or t > w for t, w in zip(tran, wall)):
        raise BudgetError("a run's transient time lies outside its wall time")
    tran_cpu = [c * t / w for c, t, w in zip(cpu, tran, wall)]
    setup_cpu = [c - t for c, t in zip(cpu, tran_cpu)]
    for key, values in (("tran_cpu_s", tran_cpu), ("setup_cpu_s", setup_cpu)):
        row[key] = {"all": values, "median": statistics.median(values), "min": min(values), "max": max(values)}
    row["cpu_s_per_ns"] = row["tran_cpu_s"]["median"] / row["sim_ns"]
    return row


def format_row(key: str, row: dict) -> str:
    return (f"{key}: sim {row['sim_ns']:g} ns, points {row['points']:g}, cpu {row['cpu_s']['median']:.2f} s "
            f"(min {row['cpu_s']['min']:.2f}), wall {row['wall_s']['median']:.2f} s, transient "
            f"{row['tran_s']['median']:.2f} s = {row['tran_s_per_ns']:.3f} s/ns, setup {row['setup_s']['median']:.2f} s, "
            f"load {' '.join(f'{v:.1f}' for v in row['load'])}")


def cmd_pair(ctx, args) -> int:
    rows = {}
    for bench in args.benches.split(","):
        for repeat in range(args.repeats):
            cores = args.cores.split(",") if args.split else [args.cores, args.cores]
            procs = [run_deck(name_of(bench, args.corner, args.step, True, solver=args.solver,
                                      tag=f"_pair{'split' if args.split else ''}{repeat}{side}"),
                              core, **ctx.deck_args(bench, args.corner, args.step, True, solver=args.solver))
                     for side, core in zip("ab", cores)]
            results = [finish(p) for p in procs]
            rows.setdefault(bench, []).extend(results)
        key = name_of(bench, args.corner, args.step, True, solver=args.solver, tag="_pairsplit" if args.split else "_pair")
        row = summary(rows[bench])
        save_results({f"pair_{key}": row})
        where = f"one on core {args.cores.split(',')[0]}, one on core {args.cores.split(',')[1]}" if args.split \
            else f"both on cores {args.cores}"
        print(format_row(key, row) + f" (two at a time, {where})", flush=True)
    return 0


def estimate(read: dict, write: dict, benches: dict = BENCHES, periphery: float = PERIPHERY) -> dict:
    """CPU seconds of each tile bench from the read's and write's setup, CPU s per simulated ns and length."""
    out = {}
    for name, b in benches.items():
        if b["runs"] < 0 or b["reads"] < 0 or b["writes"] < 0 or b["tiles"] <= 0:
            raise BudgetError(f"bench {name} has a negative count")
        sim_ns = b["reads"] * read["sim_ns"] + b["writes"] * write["sim_ns"]
        per_ns = (b["reads"] * read["sim_ns"] * read["tran_s_per_ns"] +
                  b["writes"] * write["sim_ns"] * write["tran_s_per_ns"]) / sim_ns
        setup = max(read["setup_s"] if b["reads"] else 0.0, write["setup_s"] if b["writes"] else 0.0)
        one = b["tiles"] * periphery * (setup + per_ns * sim_ns)
        out[name] = {"runs": b["runs"], "sim_ns": sim_ns, "run_s": one, "cpu_min": b["runs"] * one / 60}
    out["total_cpu_min"] = sum(v["cpu_min"] for v in out.values() if isinstance(v, dict))
    return out


def cmd_estimate(ctx, args) -> int:
    source = Path(args.results) if args.results else RESULTS
    try:
        data = json.loads(source.read_text()) if source.exists() else {}
    except json.JSONDecodeError as error:
        raise BudgetError(f"{source} is not valid JSON ({error.msg})") from None
    picks = {}
    for bench, step in (("read", args.read_step or args.step), ("write", args.write_step or args.step)):
        key = f"cost_{name_of(bench, args.corner, step, True, solver=args.solver)}"
        if key not in data:
            raise BudgetError(f"no {key} in {source}: run `budget.py cost` at {step:g} ps first")
        row = data[key]
        if "cpu_s_per_ns" not in row:
            with_cpu_split(row)
        picks[bench] = {"step_ps": step, "sim_ns": row["sim_ns"], "tran_s_per_ns": row["cpu_s_per_ns"],
                        "setup_s": row["setup_cpu_s"]["median"], "from": str(source.name), "runs": row["runs"]}
    result = estimate(picks["read"], picks["write"])
    print(f"read {picks['read']['step_ps']:g} ps: {picks['read']['tran_s_per_ns']:.3f} s/ns + setup "
          f"{picks['read']['setup_s']:.2f} s; write {picks['write']['step_ps']:g} ps: "
          f"{picks['write']['tran_s_per_ns']:.3f} s/ns + setup {picks['write']['setup_s']:.2f} s; solver {args.solver}; "
          f"periphery x{PERIPHERY:g}")
    for name in BENCHES:
        r = result[name]
        print(f"{name}: {r['runs']} runs x {r['sim_ns']:.3g} ns, {r['run_s']:.1f} s a run, {r['cpu_min']:.1f} CPU-min")
    total = result["total_cpu_min"]
    print(f"tile benches: {total:.1f} CPU-min; on 2 cores {total / 2:.1f} min (ideal sharing)")
    key = f"estimate_{args.solver}_read{picks['read']['step_ps']:g}ps_write{picks['write']['step_ps']:g}ps"
    save_results({key: {"inputs": picks, "result": result, "periphery": PERIPHERY}})
    return 0


def errors_against(figures: dict, reference: str) -> dict:
    """Worst error of each step against one step's run, the read's splits grouped by check time (200ps)."""
    if reference not in figures:
        raise BudgetError(f"no {reference} ps run to compare with")
    out = {}
    for step, values in figures.items():
        if set(values) != set(figures[reference]):
            raise BudgetError(f"the {step} ps run has other figures than the {reference} ps run")
        by = {}
        for key, value in values.items():
            match = re.fullmatch(r"split[01]_(\d+ps)_mv", key)
            group = match[1] if match else key
            by[group] = max(by.get(group, 0.0), relative_error(value, figures[reference][key]))
        out[step] = by
    return out


def pool(results: list) -> dict:
    """The cost and pair rows of several results files, their runs pooled: median, least, greatest."""
    pooled: dict = {}
    for data in results:
        for key, row in data.items():
            if not key.startswith(("cost_", "pair_")):
                continue
            into = pooled.setdefault(key, {"sim_ns": row["sim_ns"], "points": row["points"], "runs": 0,
                                           "load": [], **{k: {"all": []} for k in ("tran_s", "setup_s", "cpu_s", "wall_s")}})
            if (into["sim_ns"], into["points"]) != (row["sim_ns"], row["points"]):
                raise BudgetError(f"{key}: the passes differ in simulated length or timepoints")
            into["runs"] += row["runs"]
            into["load"] += row["load"]
            for k in ("tran_s", "setup_s", "cpu_s", "wall_s"):
                into[k]["all"] += row[k]["all"]
    if not pooled:
        raise BudgetError("no cost or pair runs to pool")
    for row in pooled.values():
        for k in ("tran_s", "setup_s", "cpu_s", "wall_s"):
            row[k].update(median=statistics.median(row[k]["all"]), min=min(row[k]["all"]), max=max(row[k]["all"]))
        row["tran_s_per_ns"] = row["tran_s"]["median"] / row["sim_ns"]
        with_cpu_split(row)
    return pooled


def cmd_pool(ctx, args) -> int:
    results = []
    for name in args.files:
        try:
            results.append(json.loads(Path(name).read_text()))
        except (OSError, json.JSONDecodeError) as error:
            raise BudgetError(f"cannot read results {name}: {error}") from None
    pooled = pool(results)
    out = Path(args.out)
    standin.write_atomic(out, json.dumps(pooled, indent=1, sort_keys=True) + "\n")
    print(f"pooled {len(results)} results files into {out}")
    print("\n| run | runs | sim ns | points | CPU s a run (median; min-max) | transient CPU s | CPU s per sim ns | setup CPU s | wall s a run (median; max) |")
    print("|---|---|---|---|---|---|---|---|---|")
    for key in sorted(pooled):
        r = pooled[key]
        print(f"| {key} | {r['runs']} | {r['sim_ns']:g} | {r['points']:g} | {r['cpu_s']['median']:.2f}; "
              f"{r['cpu_s']['min']:.2f}-{r['cpu_s']['max']:.2f} | {r['tran_cpu_s']['median']:.2f} | "
              f"{r['cpu_s_per_ns']:.3f} | {r['setup_cpu_s']['median']:.2f} | {r['wall_s']['median']:.2f}; "
              f"{r['wall_s']['max']:.2f} |")
    return 0


def cmd_table(ctx, args) -> int:
    """Markdown tables of the convergence checks and cost runs in results.json."""
    if not RESULTS.exists():
        raise BudgetError(f"no {RESULTS}: run converge or cost first")
    try:
        data = json.loads(RESULTS.read_text())
    except json.JSONDecodeError as error:
        raise BudgetError(f"{RESULTS} is not valid JSON ({error.msg})") from None
    for key in sorted(k for k in data if k.startswith("converge_")):
        for corner, entry in data[key].items():
            figures = entry["figures"]
            steps = sorted(figures, key=float, reverse=True)
            for reference in [r for r in ("20", min(steps, key=float)) if r in figures]:
                errors = errors_against(figures, reference)
                groups = list(next(iter(errors.values())))
                print(f"\n{key} {corner}, error against {reference} ps (%)\n")
                print("| step ps | " + " | ".join(groups) + " | worst |")
                print("|---" * (len(groups) + 2) + "|")
                for step in steps:
                    if float(step) <= float(reference):
                        continue
                    row = errors[step]
                    print(f"| {step} | " + " | ".join(f"{100 * row[g]:.2f}" for g in groups)
                          + f" | {100 * max(row.values()):.2f} |")
    costs = sorted(k for k in data if k.startswith(("cost_", "pair_")))
    if costs:
        print("\n| run | sim ns | points | transient s (median; min-max) | s per sim ns | setup s | CPU s | wall s | load |")
        print("|---|---|---|---|---|---|---|---|---|")
    for key in costs:
        r = data[key]
        t = r["tran_s"]
        print(f"| {key} x{r['runs']} | {r['sim_ns']:g} | {r['points']:g} | {t['median']:.2f}; {min(t['all']):.2f}-{max(t['all']):.2f}"
              f" | {r['tran_s_per_ns']:.3f} | {r['setup_s']['median']:.2f} | {r['cpu_s']['median']:.2f}"
              f" | {r['wall_s']['median']:.2f} | {' '.join(f'{v:.1f}' for v in r['load'])} |")
    return 0


EPILOG = """commands:
  converge  the --bench deck at each of --corners and --steps; the chosen step is the
            largest whose figures lie within --tol of the finest step's
  cost      --repeats runs of each of --benches at each of --steps, one at a time on --core
  pair      two runs of the same deck at once on --cores, or one on each with --split
  estimate  CPU-minutes of the tile benches from the cost runs in --results
  pool      the cost and pair runs of several results files, pooled into --out
  table     the convergence checks and cost runs of build/standin/results.json as markdown

Runs go to build/standin/runs/NAME/, one ngspice thread each, at most two at a time,
pinned with taskset.
Run from the project root with PYTHONPATH=src. An error ends with one line on stderr
and exit 1, and results.json is only rewritten whole.
"""


def main(argv: list | None = None) -> int:
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0], epilog=EPILOG,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("command", choices=("converge", "cost", "pair", "estimate", "table", "pool"))
    parser.add_argument("files", nargs="*", help="pool: the results files whose runs are pooled")
    parser.add_argument("--out", default=str(RESULTS.parent / "results_pooled.json"), help="pool: the pooled file")
    parser.add_argument("--results", default=None, help="estimate: the results file (default results.json)")
    parser.add_argument("--corners", default="tt_27,ss_m40", help="converge: the corners")
    parser.add_argument("--corner", default="tt_27", help="cost, pair, estimate: the corner")
    parser.add_argument("--steps", default="100,50,20", help="converge, cost: the steps, ps")
    parser.add_argument("--step", type=float, default=100.0, help="pair, estimate: the step, ps")
    parser.add_argument("--read-step", type=float, default=None, help="estimate: the read's step (default --step)")
    parser.add_argument("--write-step", type=float, default=None, help="estimate: the write's step (default --step)")
    parser.add_argument("--until-ps", type=int, default=500, help="splits compared up to this long after RWL rises")
    parser.add_argument("--tol", type=float, default=0.01, help="converge: relative error allowed (0.01 is 1 %%)")
    parser.add_argument("--benches", default="read,write")
    parser.add_argument("--bench", default="read", choices=("read", "write"), help="the deck of converge")
    parser.add_argument("--rc", default="both", choices=("both", "rc", "bare"), help="cost: with wire RC, without, or both")
    parser.add_argument("--seed", type=int, default=None, help="cost: mismatch seed")
    parser.add_argument("--marks", action="store_true", help="read decks with timepoints at the read instants")
    parser.add_argument("--solver", default="sparse", help="sparse (ngspice's default here) or klu")
    parser.add_argument("--repeats", type=int, default=3)
    parser.add_argument("--core", default="6", help="the one core of single runs")
    parser.add_argument("--cores", default="6,7", help="the two cores of paired runs")
    parser.add_argument("--split", action="store_true", help="pair: each run pinned to one of the two cores")
    parser.add_argument("--cell", type=Path, default=ROOT / "build/netlist/za8t.spice")
    parser.add_argument("--label", default="", help="a name for runs of another --cell netlist (lower-case letters, digits)")
    parser.add_argument("--spec", type=Path, default=ROOT / "spec/za8t.toml")
    args = parser.parse_args(argv)
    global LABEL
    LABEL = args.label
    try:
        if LABEL and not re.fullmatch(r"[a-z0-9]+", LABEL):
            raise BudgetError(f"--label takes lower-case letters and digits, found {LABEL!r}")
        if args.command != "pair" and "," in args.core:
            raise BudgetError("--core names one core")
        if len(args.cores.split(",")) != 2:
            raise BudgetError("--cores names two cores")
        ctx = Context(args)
        return {"converge": cmd_converge, "cost": cmd_cost, "pair": cmd_pair, "estimate": cmd_estimate,
                "table": cmd_table, "pool": cmd_pool}[
            args.command](ctx, args)
    except (SpecError, OSError, subprocess.SubprocessError) as error:
        print(f"budget: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())

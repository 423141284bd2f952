"""Plain optuna TPE on za8t, for the sizing study's comparison with `conserve size cell`.

    PYTHONPATH=src .venv/bin/python -m conserve.sizing.compare --seed N --trials T --out DIR [--jobs J]

A TPE sampler seeded with N draws the same variables on the same grid as the
refinement (conserve.sizing.refine.SPACE), from a random start and with no
knowledge of the corners: no equations, no screen. A trial outside the area goal
scores without a run, as in the refinement; every other trial runs wtrip, hold,
read and drv at all 15 corners. The first trial that meets every guarded target
there is then run on the spec's mismatch samples at each row's worst corners, as
the tool verifies its own answer, and the search stops at the first that holds.
ref6t's area is taken from the committed sizes/ref6t.json, which costs no run.
DIR/plain.json gets the seed, the trial and run counts and the design found.
"""

from __future__ import annotations

import argparse
import json
import sys
import time
from pathlib import Path

import optuna

from .. import netlist as nl
from .. import spec as specmod
from . import cell as cellmod
from . import refine
from .rows import GRID_UM, area, snap

ROOT = Path(__file__).resolve().parents[3]
BENCHES = ("wtrip", "hold", "read", "drv")


class Plain:
    """Trials of plain TPE on a Sizer; found holds the first design that meets every row."""

    def __init__(self, sizer, bound: float, seed: int, log=print):
        self.sizer = sizer
        self.bound = bound
        self.seed = seed
        self.log = log
        self.trials = 0
        self.found: dict | None = None

    def objective(self, trial: optuna.Trial) -> float:
        self.trials += 1
        values = {key: snap(trial.suggest_float(key, low, high, step=GRID_UM))
                  for key, (low, high) in refine.SPACE.items()}
        devices = refine.devices_of(values)
        area_um2 = area("za8t", devices)
        if area_um2 > self.bound + 1e-9:
            return refine.score(area_um2, self.bound, 0.0)

        result = self.sizer.run("za8t", devices, self.sizer.corners, BENCHES)
        short = cellmod.shortfall(result, self.sizer.targets)
        self.log(f"plain: trial {trial.number} area {area_um2:.3f} um2, shortfall {short:.3f}, "
                 f"{self.sizer.counter.runs} runs")
        if short >= 0 and self.found is None:
            held = self.sizer.mismatch("za8t", devices, result) if self.sizer.spec.mc_worst else {}
            met = all(m["met"] for m in held.values())
            self.log(f"plain: trial {trial.number} meets every row at the corners; under mismatch: "
                     + ", ".join(f"{row} {m['margin_sigma']:+.2f} sigma" for row, m in held.items())
                     + f"; {self.sizer.counter.runs} runs")
            if met:
                self.found = {"trial": trial.number, "runs": self.sizer.counter.runs, "devices": devices,
                              "area_um2": area_um2, "predicted": cellmod.predicted(result),
                              "margin_sigma": {row: round(m["margin_sigma"], 2) for row, m in held.items()}}
                trial.study.stop()
        return refine.score(area_um2, self.bound, short)

    def search(self, trials: int) -> None:
        optuna.logging.set_verbosity(optuna.logging.WARNING)
        sampler = optuna.samplers.TPESampler(seed=self.seed, n_startup_trials=min(10, trials))
        study = optuna.create_study(direction="minimize", sampler=sampler)
        study.optimize(self.objective, n_trials=trials, n_jobs=1)


def run(spec, seed: int, trials: int, out_dir: Path, ref_sizes: Path, jobs: int = 2, log=print) -> dict:
    """Plain TPE with seed for at most trials trials; writes and returns OUT/plain.json's content."""
    if not 1 <= trials <= 1000:
        raise specmod.SpecError(f"--trials {trials} lies outside 1 .. 1000")
    ref = nl.read_sizes(ref_sizes)
    if ref["cell"] != "ref6t":
        raise specmod.SpecError(f"{ref_sizes} holds sizes of {ref['cell']}, not ref6t")
    bound = spec.targets["cell_area_ratio"].bound * area("ref6t", ref["devices"])

    start = time.time()
    cellmod.JOBS = jobs
    sizer = cellmod.Sizer(spec, Path(out_dir), Path(out_dir) / "work", log=log)
    plain = Plain(sizer, bound, seed, log)
    plain.search(trials)
    report = {"generated_by": f"python -m conserve.sizing.compare --seed {seed} --trials {trials}",
              "seed": seed, "trials_allowed": trials, "trials_run": plain.trials, "runs": sizer.counter.runs,
              "area_bound_um2": round(bound, 4), "found": plain.found,
              "seconds": round(time.time() - start), "processes": jobs}
    nl.write_atomic(Path(out_dir) / "plain.json", json.dumps(report, indent=2) + "\n")
    if plain.found is None:
        log(f"plain: seed {seed}: no design met every row in {plain.trials} trials ({sizer.counter.runs} runs)")
    else:
        log(f"plain: seed {seed}: trial {plain.found['trial']} met every row after {plain.found['runs']} runs")
    return report


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m conserve.sizing.compare")
    parser.add_argument("--seed", type=int, required=True)
    parser.add_argument("--trials", type=int, required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--spec", default=str(ROOT / "spec/za8t.toml"))
    parser.add_argument("--ref", default=str(ROOT / "sizes/ref6t.json"))
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    try:
        if args.jobs < 1:
            raise specmod.SpecError(f"--jobs {args.jobs} is below 1")
        run(specmod.load(args.spec), args.seed, args.trials, Path(args.out), Path(args.ref), args.jobs)
    except specmod.SpecError as error:
        print(f"compare: error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())

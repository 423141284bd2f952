"""optuna refinement of za8t on ngspice, from the margin equations' answer or from a seeded random start."""

from __future__ import annotations

import json
import math

import optuna

from .. import spec as specmod
from . import energy
from . import rows as rowmod

# Search space of za8t, um: (low, high) on the 5 nm grid. P1, P2 and RA stay at their
# fixed widths; P1's length, N1, N2 = N3, N4 and RB's width are free.
SPACE = {"N1w": (0.3, 0.6), "N1l": (0.13, 0.6), "P1l": (0.13, 0.3), "N4w": (0.15, 0.6), "N4l": (0.13, 0.5),
         "N23w": (0.15, 0.5), "RBw": (0.15, 0.25)}
SCREEN_ROWS = ("write_trip_1to0", "write_trip_0to1", "hold_snm", "read_snm")
# A trial that misses a target scores above every trial that meets them all: the area
# bound plus this many um2 for each unit of shortfall (ROW_SCALE units).
MISS_WEIGHT = 10.0
AREA_MISS = 1000.0


def devices_of(values: dict) -> dict:
    return rowmod.za_devices(values["N1w"], values["N1l"], values["P1l"], values["N4w"], values["N4l"],
                              values["N23w"], values["RBw"])


def values_of(devices: dict) -> dict:
    """The search variables of a za8t, clipped into SPACE and snapped to the grid."""
    raw = {"N1w": devices["N1"]["w"], "N1l": devices["N1"]["l"], "P1l": devices["P1"]["l"],
           "N4w": devices["N4"]["w"], "N4l": devices["N4"]["l"], "N23w": devices["N2"]["w"], "RBw": devices["RB"]["w"]}
    return {key: rowmod.snap(min(max(value, SPACE[key][0]), SPACE[key][1])) for key, value in raw.items()}


def row_margins(result: dict, targets: dict, guard: dict, rows: tuple = SCREEN_ROWS) -> dict:
    """{row: margin in ROW_SCALE units} of each row asked, over the corners of result that hold its
    figures: the lesser of the margin inside the guarded target and the margin inside the limit
    less the row's mismatch guard (guard_sigma times its sigma). A row with no figures fails."""
    out = {}
    for row in rows:
        figures = rowmod.ROWS[row][0]
        part = {name: values for name, values in result.items() if all(f in values for f in figures)}
        if not part:
            raise specmod.SpecError(f"{row}: no corner of the trial holds {', '.join(figures)}")
        target = targets[rowmod.ROWS[row][2]]
        value = rowmod.row_worst(part, row)[1]
        inside = value - target.min if target.min is not None else target.max - value
        out[row] = min(target.margin(value) / rowmod.ROW_SCALE[row],
                       inside / rowmod.ROW_SCALE[row] - guard.get(row, 0.0))
    return out


def guarded_shortfall(result: dict, targets: dict, guard: dict, rows: tuple = SCREEN_ROWS) -> float:
    """Sum of the unmet margins of row_margins (<= 0; 0 when every row is met)."""
    return sum(min(0.0, margin) for margin in row_margins(result, targets, guard, rows).values())


def score(area_um2: float, bound: float, short: float) -> float:
    """What a trial scores: its area when every guarded target is met, else above every met trial."""
    if area_um2 > bound + 1e-9:
        return AREA_MISS + area_um2 - bound
    if short < 0:
        return bound + MISS_WEIGHT * -short
    return area_um2


class Refiner:
    """Trials on a Sizer: each runs the screen benches at the screen corners, one trial at a time."""

    def __init__(self, sizer, screen: dict, guard: dict, bound: float, seed: int):
        self.sizer = sizer
        self.screen = screen
        self.guard = guard
        self.bound = bound
        self.seed = seed
        self.trials: list = []      # (score, area, devices, result), in trial order
        self.runs_to_met: int | None = None

    def figures(self, devices: dict) -> dict:
        by_name = {c.name: c for c in self.sizer.corners}
        part: dict = {}
        for bench in sorted(self.screen):
            found = self.sizer.run("za8t", devices, [by_name[n] for n in self.screen[bench]], (bench,))
            for name, values in found.items():
                part.setdefault(name, {}).update(values)
        return part

    def objective(self, trial: optuna.Trial) -> float:
        values = {key: trial.suggest_float(key, low, high, step=rowmod.GRID_UM) for key, (low, high) in SPACE.items()}
        devices = devices_of({key: rowmod.snap(v) for key, v in values.items()})
        area_um2 = rowmod.area("za8t", devices)
        if area_um2 > self.bound + 1e-9:
            value = score(area_um2, self.bound, 0.0)
            self.trials.append((value, area_um2, devices, None))
            return value
        result = self.figures(devices)
        short = guarded_shortfall(result, self.sizer.targets, self.guard)
        value = score(area_um2, self.bound, short)
        if short >= 0 and self.runs_to_met is None:
            self.runs_to_met = self.sizer.counter.runs
        self.trials.append((value, area_um2, devices, result))
        return value

    def study(self, start: dict | None, trials: int) -> optuna.Study:
        optuna.logging.set_verbosity(optuna.logging.WARNING)
        sampler = optuna.samplers.TPESampler(seed=self.seed, n_startup_trials=min(10, trials))
        found = optuna.create_study(direction="minimize", sampler=sampler)
        if start is not None:
            found.enqueue_trial(values_of(start))
        found.optimize(self.objective, n_trials=trials, n_jobs=1)
        return found

    def ranked(self, by_energy: bool = True) -> list:
        """Trials that met every guarded target at the screen corners, least area first, then (by_energy)
        the least estimated zero-write energy (conserve.sizing.energy), then by JSON text."""
        met = {json.dumps(d, sort_keys=True): (a, d) for value, a, d, r in self.trials
               if r is not None and value <= self.bound + 1e-9}

        def key(text):
            a, d = met[text]
            return (a, energy.zero_write(d, self.sizer.spec.vdd)["zero"] if by_energy else 0.0, text)
        return [met[k] for k in sorted(met, key=key)]


def screen_corners(result: dict, count: int) -> dict:
    """{bench: [corner]}: each screened row's count worst corners in result, by bench, in a fixed order."""
    screen: dict = {}
    for row in SCREEN_ROWS:
        for corner in rowmod.worst_corners(result, row, count):
            screen.setdefault(rowmod.BENCH_OF[row], [])
            if corner not in screen[rowmod.BENCH_OF[row]]:
                screen[rowmod.BENCH_OF[row]].append(corner)
    return {bench: screen[bench] for bench in sorted(screen)}


def guard_bands(found: dict, guard_sigma: float) -> dict:
    """{row: guard in ROW_SCALE units}: guard_sigma times the sigma of the row's samples at its worst corner."""
    out = {}
    for row, m in found.items():
        sigma = m["corners"][m["worst_corner"]]["sigma"]
        if not math.isfinite(sigma) or sigma < 0:
            raise specmod.SpecError(f"{row}: the sigma of its samples is not a number")
        out[row] = guard_sigma * sigma / rowmod.ROW_SCALE[row]
    return out

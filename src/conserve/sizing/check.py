"""`conserve size check`: each predicted figure of a sizes file against the sign-off bench that measures it."""

from __future__ import annotations

import concurrent.futures
import dataclasses
import math
from pathlib import Path

from .. import margins, netlist as nl, sim, spec as specmod
from ..spec import SpecError
from . import cell as sizing, evaluate, runner

# row: tolerance on |measured - predicted|, in the row's unit
# The same deck on the same netlist repeats its figure exactly, so these cover no more than the
# solver's tolerance on the SNM, one step of the write-trip bisection (1.17 mV) and one drv level (10 mV).
TOLERANCE = {"hold_snm": 1.0, "read_snm": 1.0, "write_trip_0to1": 0.002, "write_trip_1to0": 0.002, "retention": 0.01}
UNIT = {"hold_snm": "mV", "read_snm": "mV", "write_trip_0to1": "V", "write_trip_1to0": "V", "retention": "V"}
DIGITS = {"mV": 3, "V": 6}
CONFIG = sim.ROOT / "signoff/za16x16.toml"
JOBS = 2


class PredictionMissed(SpecError):
    """A predicted figure lies outside its tolerance of the bench's."""


@dataclasses.dataclass(frozen=True)
class Prediction:
    path: str
    cell: str
    devices: dict
    write: dict
    row: str
    figure: float
    corner: specmod.Corner
    bench: str
    key: str


@dataclasses.dataclass(frozen=True)
class Outcome:
    prediction: Prediction
    measured: float

    @property
    def difference(self) -> float:
        return self.measured - self.prediction.figure

    @property
    def tolerance(self) -> float:
        return TOLERANCE[self.prediction.row]

    @property
    def within(self) -> bool:
        return abs(self.difference) <= self.tolerance


def signoff_figures(config: Path = CONFIG) -> dict:
    """{(cell, row): (bench, key)} of the nominal sign-off rows: za8t's by the row's name, ref6t's as ref6t_ROW."""
    found = {}
    for entry in margins.read_rows(config):
        if entry.samples or "." not in entry.figure:
            continue
        for row in sizing.ROWS:
            if entry.name == (row if entry.cell == "za8t" else f"{entry.cell}_{row}"):
                found[(entry.cell, row)] = tuple(entry.figure.split(".", 1))
    return found


def _write_table(data: dict, path: str) -> dict:
    table = data.get("write")
    if not isinstance(table, dict):
        raise SpecError(f"sizes {path} has no write table, so its predictions can't be run again")
    for key in specmod.WRITE_KEYS:
        value = table.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SpecError(f"sizes {path}: write.{key} is not a number")
    return {key: float(table[key]) for key in specmod.WRITE_KEYS}


def read(paths: list, spec, config: Path = CONFIG) -> list:
    """Every prediction of the files, checked before anything runs."""
    if not paths:
        raise SpecError("size check: give at least one --sizes file")
    corners = {c.name: c for c in spec.corners}
    figures = signoff_figures(config)
    out = []
    for path in paths:
        data = nl.read_sizes(path)
        cell = data["cell"]
        table = data.get("predicted")
        if not isinstance(table, dict) or not table:
            raise SpecError(f"sizes {path} holds no \"predicted\" table, so there is nothing to check")
        write = _write_table(data, path)
        for row, entry in table.items():
            if row not in sizing.ROWS:
                raise SpecError(f"sizes {path}: unknown predicted row {row!r}; rows: {', '.join(sizing.ROWS)}")
            if (cell, row) not in figures:
                raise SpecError(f"sizes {path}: no sign-off row of {config.name} measures {row} of {cell}")
            value = entry.get("figure") if isinstance(entry, dict) else None
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise SpecError(f"sizes {path}: predicted {row} has no finite figure")
            name = entry.get("corner")
            if name not in corners:
                raise SpecError(f"sizes {path}: predicted {row} names corner {name!r}, which is not one of the "
                                f"{len(corners)} corners of {spec.path}")
            bench, key = figures[(cell, row)]
            out.append(Prediction(str(path), cell, data["devices"], write, row, float(value), corners[name],
                                  bench, key))
    return out


def prepare(prediction: Prediction, work: Path) -> Path:
    """A run folder for the file's devices and write pulse, with its own schematic netlist."""
    folder = work / f"{prediction.cell}_{evaluate.key_of(prediction.cell, prediction.devices, prediction.write)}"
    evaluate.prepare(prediction.cell, prediction.devices, prediction.write, folder)
    return folder


def measure(predictions: list, work: Path, jobs: int = JOBS) -> list:
    """[Outcome] in the order of predictions; each bench runs once per folder and corner."""
    work = Path(work).resolve()
    folders = [prepare(p, work) for p in predictions]
    points = list(dict.fromkeys((folder, p.bench, p.corner) for folder, p in zip(folders, predictions)))

    def one(point):
        folder, bench, corner = point
        return sim.run_point(bench, corner, None, folder / "netlist", folder / "runs" / f"{bench}_{corner.name}",
                             write_file=folder / "write.spice")

    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        values = dict(zip(points, pool.map(one, points)))
    out = []
    for folder, p in zip(folders, predictions):
        where = f"{p.path} {p.row}: bench {p.bench} at {p.corner.name}"
        found = runner.figure(values[(folder, p.bench, p.corner)], p.key, evaluate.COUNTS[p.key], where)
        measured = specmod.worst(dict(enumerate(found)), sizing.ROWS[p.row][1])[1]
        out.append(Outcome(p, measured))
    return out


def _amount(value: float, row: str, sign: str = "") -> str:
    unit = UNIT[row]
    return f"{value:{sign}.{DIGITS[unit]}f} {unit}"


def format_table(outcomes: list) -> str:
    head = ("sizes", "cell", "row", "corner", "predicted", "measured", "difference", "tolerance", "result")
    lines = [head]
    for o in outcomes:
        p = o.prediction
        lines.append((p.path, p.cell, p.row, p.corner.name, _amount(p.figure, p.row), _amount(o.measured, p.row),
                      _amount(o.difference, p.row, "+"), f"{o.tolerance:g} {UNIT[p.row]}",
                      "pass" if o.within else "FAIL"))
    widths = [max(len(line[i]) for line in lines) for i in range(len(head))]
    return "\n".join("  ".join(cell.ljust(w) for cell, w in zip(line, widths)).rstrip() for line in lines)


def write_notes(predictions: list, spec) -> list:
    """A line for each file sized with a write pulse other than the spec's."""
    notes = []
    for path, write in dict((p.path, p.write) for p in predictions).items():
        changed = [f"{key} {write[key]:g} against {spec.write[key]:g}" for key in specmod.WRITE_KEYS
                   if abs(write[key] - spec.write[key]) > 1e-12]
        if changed:
            notes.append(f"note: {path} was sized with a write pulse other than {spec.path}'s ({', '.join(changed)}); "
                         "its own pulse is run")
    return notes


def verdict(outcomes: list) -> str:
    """The summary line, or PredictionMissed naming every row outside its tolerance."""
    missed = [o for o in outcomes if not o.within]
    if missed:
        raise PredictionMissed("size check: outside tolerance: " + ", ".join(
            f"{o.prediction.path} {o.prediction.row} at {o.prediction.corner.name} "
            f"({_amount(o.difference, o.prediction.row, '+')}, tolerance {o.tolerance:g} {UNIT[o.prediction.row]})"
            for o in missed))
    return f"size check: {len(outcomes)} of {len(outcomes)} predicted figures within tolerance"


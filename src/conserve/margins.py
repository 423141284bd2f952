"""Each cell row's margin in units of its mismatch sigma, from the values of a sign-off run.

The margin of a row is the distance of its worst nominal corner's figure to
the limit, over the sample sigma of the same figure (the same lobe or state)
at that corner, positive inside the limit. The samples come from the rows of
signoff/za16x16.toml that sample mismatch at that corner.
"""

from __future__ import annotations

import csv
import dataclasses
import math
import re
import statistics
import tomllib
from pathlib import Path

from .spec import SpecError

HEADER = ["row", "where", "value", "unit", "netlist"]
EXPLANATION = """\
Each row's worst nominal corner is taken from the 15-corner run, and the margin is
the distance of that figure to the limit over the sample sigma (n - 1) of the same
lobe or state in the mismatch samples at that corner. A positive margin lies inside
the limit. The worst sample and the count past the limit cover every sampled row of
the same figure (the typical-process rows and the worst-corner rows).
"""
_WHERE = re.compile(r"^([a-z]{2}_(?:m40|27|125))(?: sample (\d+))?$")
# a row with a statistic over its samples (sense_offset_mean, sense_offset_sigma) gives one figure
_STATISTIC = re.compile(r"^[a-z]{2}_(?:m40|27|125), (?:mean|sigma) of \d+ samples$")


class MarginError(SpecError):
    """A values file or configuration that can't give a margin; the message is one line."""


@dataclasses.dataclass(frozen=True)
class Row:
    name: str
    figure: str
    cell: str
    min: float | None
    max: float | None
    samples: int
    corners: tuple
    stretch: bool
    unit: str

    @property
    def limited(self) -> bool:
        return self.min is not None or self.max is not None


@dataclasses.dataclass(frozen=True)
class Margin:
    row: str
    cell: str
    unit: str
    sense: str
    limit: float | None
    corner: str
    lobe: int
    nominal: float
    samples_row: str
    count: int
    mean: float
    sigma: float
    sigmas: float | None
    worst_sample: float
    worst_where: str
    past: int
    total: int


def read_rows(config: str | Path) -> list[Row]:
    """Every [[spec]] row of a sign-off configuration and the files it includes, in their order."""
    config = Path(config)
    rows: list[Row] = []
    for path in _with_includes(config):
        try:
            data = tomllib.loads(path.read_text())
        except OSError as error:
            raise MarginError(f"cannot read configuration {path}: {error.strerror or error}") from None
        except tomllib.TOMLDecodeError as error:
            raise MarginError(f"configuration {path} is not valid TOML: {error}") from None
        for entry in data.get("spec", []):
            name = entry.get("name", "?")
            if not isinstance(entry.get("figure"), str):
                raise MarginError(f"row {name} of {path} has no figure")
            for key in ("min", "max"):
                if key in entry and not isinstance(entry[key], (int, float)):
                    raise MarginError(f"row {name} of {path}: {key} is not a number")
            rows.append(Row(name, entry["figure"], entry.get("cell", ""), entry.get("min"), entry.get("max"),
                            int(entry.get("samples", 0)), tuple(entry.get("corners", ())),
                            bool(entry.get("stretch", False)), entry.get("unit", "")))
    return rows


def _with_includes(config: Path) -> list[Path]:
    """The configuration and its includes; an include is a path from the project's root."""
    try:
        data = tomllib.loads(config.read_text())
    except OSError as error:
        raise MarginError(f"cannot read configuration {config}: {error.strerror or error}") from None
    except tomllib.TOMLDecodeError as error:
        raise MarginError(f"configuration {config} is not valid TOML: {error}") from None
    root = config.resolve().parent.parent
    includes = data.get("include", [])
    includes = [includes] if isinstance(includes, str) else includes
    return [root / name for name in includes] + [config]


def read_values(path: str | Path) -> dict:
    """{row: {corner: {sample or 0: [values in printed order]}}} of signoff's spec/values.csv."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MarginError(f"cannot read values file {path}: {error.strerror or error}") from None
    lines = list(csv.reader(text.splitlines()))
    if not lines or lines[0] != HEADER:
        raise MarginError(f"values file {path} does not begin with the header {','.join(HEADER)}")
    found: dict = {}
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != len(HEADER):
            raise MarginError(f"values file {path} line {number}: {len(fields)} fields where {len(HEADER)} belong")
        row, where, value = fields[0], fields[1], fields[2]
        match = _WHERE.match(where)
        if not match and not _STATISTIC.match(where):
            raise MarginError(f"values file {path} line {number}: {where!r} is no corner or sample")
        try:
            number_value = float(value)
        except ValueError:
            raise MarginError(f"values file {path} line {number}: {value!r} is not a number") from None
        if not math.isfinite(number_value):
            raise MarginError(f"values file {path} line {number}: a value that is not finite")
        if not match:
            # a statistic has no samples to take a margin from; it is read and checked, not kept
            continue
        sample = int(match[2] or 0)
        found.setdefault(row, {}).setdefault(match[1], {}).setdefault(sample, []).append(number_value)
    if len(lines) < 2:
        raise MarginError(f"values file {path} holds no values")
    return found


def _worst_index(values: list[float], sense: str) -> int:
    """Index of the worst value: the least for a lower limit, the greatest for an upper one; ties keep the first."""
    pick = min if sense == "min" else max
    return values.index(pick(values))


def margin(nominal: Row, rows: list[Row], values: dict) -> Margin:
    """The margin of one nominal row, from its worst corner's figure and the samples there."""
    per_corner = values.get(nominal.name)
    if not per_corner:
        raise MarginError(f"row {nominal.name} has no values: the sign-off run measured nothing for it")
    sampled = [row for row in rows if row.figure == nominal.figure and row.samples > 0]
    limit_row = nominal if nominal.limited else next((row for row in sampled if row.limited), None)
    if limit_row is None:
        raise MarginError(f"row {nominal.name} has no limit, and no sampled row of {nominal.figure} has one")
    sense = "min" if limit_row.min is not None else "max"
    limit = limit_row.min if sense == "min" else limit_row.max

    points = []
    for corner, runs in per_corner.items():
        if set(runs) != {0}:
            raise MarginError(f"row {nominal.name} holds mismatch samples; a nominal row holds corners only")
        points += [(corner, lobe, value) for lobe, value in enumerate(runs[0])]
    worst_value = [value for _, _, value in points][_worst_index([value for _, _, value in points], sense)]
    tied = [(corner, lobe) for corner, lobe, value in points if value == worst_value]

    for corner, lobe in tied:
        owner = next((row for row in sampled if row.name in values and corner in values[row.name]), None)
        if owner is not None:
            break
    else:
        raise MarginError(f"row {nominal.name}: its worst corner {tied[0][0]} has no mismatch samples "
                          f"in any row of figure {nominal.figure}")
    runs = values[owner.name][corner]
    if 0 in runs:
        raise MarginError(f"row {owner.name} at {corner} holds a nominal value among its samples")
    try:
        spread = [runs[sample][lobe] for sample in sorted(runs)]
    except IndexError:
        raise MarginError(f"row {owner.name} at {corner}: a sample prints fewer values than the nominal run") from None
    if len(spread) < 2:
        raise MarginError(f"row {owner.name} at {corner} has {len(spread)} sample; a sigma needs two or more")
    sigma = statistics.stdev(spread)
    distance = worst_value - limit if sense == "min" else limit - worst_value
    sigmas = distance / sigma if sigma > 0 else (math.copysign(math.inf, distance) if distance else None)

    every = [(value, f"{row.name} {where} sample {sample}")
             for row in sampled for where, runs in values.get(row.name, {}).items()
             for sample, printed in sorted(runs.items()) for value in printed]
    if not every:
        raise MarginError(f"no sampled row of {nominal.figure} has values")
    worst_sample, worst_where = every[_worst_index([value for value, _ in every], sense)]
    past = sum(1 for value, _ in every if (value < limit if sense == "min" else value > limit))
    return Margin(nominal.name, nominal.cell, nominal.unit, sense, limit, corner, lobe, worst_value, owner.name,
                  len(spread), statistics.fmean(spread), sigma, sigmas, worst_sample, worst_where, past, len(every))


def margins(config: str | Path, values_path: str | Path, cells: tuple = ("za8t", "ref6t")) -> list[Margin]:
    """The margin of every nominal row of the cells named, in the configuration's order."""
    rows = read_rows(config)
    values = read_values(values_path)
    chosen = [row for row in rows if row.cell in cells and row.samples == 0 and not row.corners]
    found = []
    for row in chosen:
        sampled = [other for other in rows if other.figure == row.figure and other.samples > 0]
        if sampled and (row.limited or any(other.limited for other in sampled)):
            found.append(margin(row, rows, values))
    if not found:
        raise MarginError(f"no row of the cells {', '.join(cells)} has a limit")
    return found


def unsampled(config: str | Path, cells: tuple = ("za8t", "ref6t")) -> list[str]:
    """Limited nominal rows of the cells that no row samples under mismatch: they get no margin in sigma."""
    rows = read_rows(config)
    return [row.name for row in rows if row.cell in cells and row.samples == 0 and not row.corners and row.limited
            and not any(other.figure == row.figure and other.samples > 0 for other in rows)]


def _number(value: float) -> str:
    return f"{value:.4g}"


def table(found: list[Margin]) -> str:
    """A markdown table, one line a row."""
    lines = ["| row | cell | worst corner | nominal | limit | samples there | mean | sigma | margin (sigma) "
             "| worst sample | samples past the limit |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    for m in found:
        bound = (">= " if m.sense == "min" else "<= ") + _number(m.limit)
        sigmas = "-" if m.sigmas is None else f"{m.sigmas:+.2f}"
        lines.append(f"| {m.row} | {m.cell} | {m.corner} | {_number(m.nominal)} {m.unit} | {bound} {m.unit} "
                     f"| {m.count} ({m.samples_row}) | {_number(m.mean)} | {_number(m.sigma)} | {sigmas} "
                     f"| {_number(m.worst_sample)} ({m.worst_where}) | {m.past} of {m.total} |")
    return "\n".join(lines) + "\n"

"""Reading spec/za8t.toml: supply, corners, write pulse, targets; and the worst-corner reduction.

Every error here is a SpecError with one line that says what is wrong; the
command line turns it into one error line and a non-zero exit.
"""

from __future__ import annotations

import dataclasses
import math
import re
import tomllib
from pathlib import Path

PROCESSES = ("tt", "ff", "ss", "fs", "sf")
TEMPERATURES = {"m40": -40.0, "27": 27.0, "125": 125.0}


class SpecError(Exception):
    """A spec, corner or input that can't be used; the message is one line."""


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float
    vdd: float


def corner(name: str, vdd: float = 1.2) -> Corner:
    """A corner from its name, such as ss_m40 (process ss at -40 C)."""
    match = re.fullmatch(r"([a-z]{2})_(m40|27|125)", str(name))
    if not match or match[1] not in PROCESSES:
        raise SpecError(f"unknown corner {name!r}: a corner is one of {', '.join(PROCESSES)} with _m40, _27 or _125, "
                        "or a process name alone for its three temperatures")
    return Corner(name, match[1], TEMPERATURES[match[2]], vdd)


def corners(text: str, vdd: float = 1.2) -> list[Corner]:
    """Corners from a comma-separated list of corner names and process names (ff is ff_m40, ff_27, ff_125)."""
    found: dict = {}
    for word in (part.strip() for part in str(text).split(",")):
        if not word:
            continue
        if word in PROCESSES:
            for temperature in TEMPERATURES:
                found.setdefault(f"{word}_{temperature}", None)
        else:
            found.setdefault(corner(word, vdd).name, None)
    if not found:
        raise SpecError("no corner named: give corner names (ss_m40) or process names (ss)")
    return [corner(name, vdd) for name in found]


@dataclasses.dataclass(frozen=True)
class Target:
    name: str
    min: float | None
    max: float | None
    guard: float

    @property
    def bound(self) -> float:
        """The limit moved inward by the guard band: what the sizing aims at."""
        return self.min + self.guard if self.min is not None else self.max - self.guard

    def margin(self, value: float) -> float:
        """How far a value lies inside the guarded bound (negative: outside)."""
        return value - self.bound if self.min is not None else self.bound - value


@dataclasses.dataclass(frozen=True)
class Spec:
    path: Path
    vdd: float
    corners: tuple
    mc_samples: int
    mc_corners: tuple
    write: dict
    targets: dict
    mc_worst: int = 0
    mc_guard_sigma: float = 0.0
    mc_seed: int = 1
    refine_trials: int = 0
    refine_seed: int = 1
    refine_verify: int = 1
    column: dict | None = None


WRITE_KEYS = ("pulse_ns", "edge_ps", "ws_lead_ps", "ws_lag_ps", "settle_ns", "assist_vdd")
# The write's published hold ([write] hold_ps): a property of the row pair, not of a sizing candidate,
# so it is not among the keys that the sizing records and checks.
HOLD_KEY = "hold_ps"
# [column]: the targets of the column periphery's sizing (conserve size column), (low, high) each
COLUMN_KEYS = {"restore_ps": (50, 10000), "restore_mv": (1, 200), "we_lead_ps": (10, 5000), "wz_mv": (1, 600)}
TARGET_KEYS = ("hold_snm_mv", "read_snm_mv", "write_trip_0to1_v", "write_trip_1to0_v", "retention_v", "cell_area_ratio")


def _number(table: dict, key: str, where: str, low: float = -math.inf, high: float = math.inf) -> float:
    value = table.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SpecError(f"{where}.{key} must be a number, found {value!r}")
    if not low <= value <= high:
        raise SpecError(f"{where}.{key} = {value} lies outside {low} .. {high}")
    return float(value)


def load(path: str | Path) -> Spec:
    """Read and check a spec file; any fault raises SpecError with one line."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise SpecError(f"cannot read spec {path}: {error.strerror or error}") from None
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise SpecError(f"spec {path} is not valid TOML: {error}") from None
    for section in ("supply", "corners", "write", "targets"):
        if not isinstance(data.get(section), dict):
            raise SpecError(f"spec {path} has no [{section}] table")
    vdd = _number(data["supply"], "vdd", "supply", 0.5, 1.5)
    names = data["corners"].get("names")
    if not isinstance(names, list) or not names:
        raise SpecError("corners.names must be a non-empty list of corner names")
    corners = tuple(corner(name, vdd) for name in names)
    if len({c.name for c in corners}) != len(corners):
        raise SpecError("corners.names lists a corner twice")
    samples = _number(data["corners"], "mc_samples", "corners", 0, 10000)
    if samples != int(samples):
        raise SpecError("corners.mc_samples must be a whole number")
    mc = data["corners"].get("mc_corners", [])
    if not isinstance(mc, list):
        raise SpecError("corners.mc_corners must be a list of corner names")
    mc_corners = tuple(corner(name, vdd) for name in mc)
    worst_count = _number(data["corners"], "mc_worst", "corners", 0, 15) if "mc_worst" in data["corners"] else 0
    guard_sigma = _number(data["corners"], "mc_guard_sigma", "corners", 0, 20) if "mc_guard_sigma" in data["corners"] else 0.0
    seed = _number(data["corners"], "mc_seed", "corners", 1, 1000) if "mc_seed" in data["corners"] else 1
    if worst_count != int(worst_count) or seed != int(seed):
        raise SpecError("corners.mc_worst and corners.mc_seed must be whole numbers")
    if worst_count and not samples:
        raise SpecError("corners.mc_worst needs corners.mc_samples above zero")
    write = {key: _number(data["write"], key, "write", 0.0, 1e6) for key in WRITE_KEYS}
    if write["pulse_ns"] <= 0 or write["edge_ps"] <= 0:
        raise SpecError("write.pulse_ns and write.edge_ps must be above zero")
    write[HOLD_KEY] = _number(data["write"], HOLD_KEY, "write", 1.0, 1e6)
    if write["assist_vdd"] > vdd:
        raise SpecError("write.assist_vdd must not exceed supply.vdd")
    targets = {}
    for key in TARGET_KEYS:
        entry = data["targets"].get(key)
        if not isinstance(entry, dict) or ("min" in entry) == ("max" in entry):
            raise SpecError(f"targets.{key} needs exactly one of min or max, and a guard")
        bound = "min" if "min" in entry else "max"
        targets[key] = Target(key, _number(entry, "min", f"targets.{key}") if bound == "min" else None,
                              _number(entry, "max", f"targets.{key}") if bound == "max" else None,
                              _number(entry, "guard", f"targets.{key}", 0.0))
    unknown = set(data["targets"]) - set(TARGET_KEYS)
    if unknown:
        raise SpecError(f"targets has unknown entries: {', '.join(sorted(unknown))}")
    refine = data.get("refine", {})
    if not isinstance(refine, dict):
        raise SpecError(f"spec {path}: [refine] must be a table")
    unknown = set(refine) - {"trials", "seed", "verify"}
    if unknown:
        raise SpecError(f"refine has unknown entries: {', '.join(sorted(unknown))}")
    counts = {key: _number(refine, key, "refine", low, 10000) if key in refine else default
              for key, low, default in (("trials", 0, 0), ("seed", 0, 1), ("verify", 1, 1))}
    if any(value != int(value) for value in counts.values()):
        raise SpecError("refine.trials, refine.seed and refine.verify must be whole numbers")
    column = data.get("column")
    if column is not None:
        if not isinstance(column, dict):
            raise SpecError(f"spec {path}: [column] must be a table")
        unknown = set(column) - set(COLUMN_KEYS)
        if unknown:
            raise SpecError(f"column has unknown entries: {', '.join(sorted(unknown))}")
        column = {key: _number(column, key, "column", low, high) for key, (low, high) in COLUMN_KEYS.items()}
    return Spec(path, vdd, corners, int(samples), mc_corners, write, targets, int(worst_count), guard_sigma, int(seed),
                int(counts["trials"]), int(counts["seed"]), int(counts["verify"]), column)


def worst(values: dict, sense: str) -> tuple:
    """The worst (corner, value) of per-corner figures.

    sense "min" means the figure has a lower limit, so the worst is the least
    value; "max" means an upper limit, so the worst is the greatest. A missing
    or non-finite value is an error, never skipped.
    """
    if sense not in ("min", "max"):
        raise SpecError(f"sense must be min or max, not {sense!r}")
    if not values:
        raise SpecError("no per-corner values to reduce")
    for name, value in values.items():
        if value is None or isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SpecError(f"corner {name} has no finite value ({value!r})")
    pick = min if sense == "min" else max
    name = pick(values, key=lambda key: values[key])
    return name, values[name]

"""Rows, grid and devices of za8t that the sizing (conserve.sizing.cell) and its refinement
(conserve.sizing.refine) share; a module of its own so that neither imports the other's."""

from __future__ import annotations

import math

from .. import netlist as nl
from .. import spec as specmod

GRID_UM = 0.005

# row: (figures, sense, spec target)
ROWS = {
    "hold_snm": (("hold0", "hold1"), "min", "hold_snm_mv"),
    "read_snm": (("read0", "read1"), "min", "read_snm_mv"),
    "write_trip_0to1": (("w0to1",), "max", "write_trip_0to1_v"),
    "write_trip_1to0": (("w1to0",), "max", "write_trip_1to0_v"),
    "retention": (("drv0", "drv1"), "max", "retention_v"),
}
ROW_SCALE = {"hold_snm": 100.0, "read_snm": 100.0, "write_trip_0to1": 0.1, "write_trip_1to0": 0.1, "retention": 0.1}
BENCH_OF = {"hold_snm": "hold", "read_snm": "read", "write_trip_0to1": "wtrip", "write_trip_1to0": "wtrip",
            "retention": "drv"}

# za8t: fixed minimum P2, RA; (w, l) in um.
ZA_FIXED = {"P2": (0.15, 0.13), "RA": (0.15, 0.13)}


def snap(value: float) -> float:
    return round(round(value / GRID_UM) * GRID_UM, 3)


def snap_up(value: float) -> float:
    return round(math.ceil(value / GRID_UM - 1e-6) * GRID_UM, 3)


def za_devices(n1w, n1l, p1l, n4w, n4l, n23w, rbw) -> dict:
    table = dict(ZA_FIXED, P1=(0.15, p1l), N1=(n1w, n1l), N2=(n23w, 0.13), N3=(n23w, 0.13), N4=(n4w, n4l),
                 RB=(rbw, 0.13))
    return {name: {"w": snap(table[name][0]), "l": snap(table[name][1])} for name in nl.TOPOLOGY["za8t"]}


def area(cell: str, devices: dict) -> float:
    from ..layout.cells import footprint
    w, h = footprint(cell, {"cell": cell, "devices": devices})
    return round(w * h, 4)


def row_values(result: dict, row: str) -> dict:
    """{corner: the row's worst lobe or state there}, by conserve.spec.worst."""
    figs, sense, _ = ROWS[row]
    return {corner: specmod.worst({fig: values[fig] for fig in figs}, sense)[1] for corner, values in result.items()}


def row_worst(result: dict, row: str) -> tuple:
    return specmod.worst(row_values(result, row), ROWS[row][1])


def worst_corners(result: dict, row: str, count: int) -> list:
    """The row's count worst corners, worst first, each picked by conserve.spec.worst among those
    left; equal figures keep the order of result."""
    left = row_values(result, row)
    picked = []
    while left and len(picked) < count:
        corner, _ = specmod.worst(left, ROWS[row][1])
        picked.append(corner)
        left = {name: value for name, value in left.items() if name != corner}
    return picked

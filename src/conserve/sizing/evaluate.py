"""Figures of a candidate cell at corners, on the sign-off decks (za8t) or the sizing's decks (ref6t).

A candidate is (cell, devices, write): devices {NAME: {"w", "l"}} in um, write
the [write] table of the spec (or a variant of it in the study). Its netlist
is rendered by conserve.netlist.render into a folder of its own; each bench
runs at each corner in its own run folder (conserve.sizing.runner), corners
and benches in a fixed order whatever the number of workers. Figures:

    za8t   wtrip: w0to1, w1to0 (V)   hold: hold0, hold1 (mV)   read: read0, read1 (mV)   drv: drv0, drv1 (V)
    ref6t  wtrip: w0to1, w1to0 (V)   hold: hold0, hold1 (mV)   read: read0, read1 (mV)

(0: the lobe or state of the stored 0, Q low; 1: the stored 1, Q high.)
"""

from __future__ import annotations

import concurrent.futures
import hashlib
import json
from pathlib import Path

from .. import netlist as nl
from ..spec import SpecError
from . import runner

DECKS = runner.sim.ROOT / "benches"  # the ref6t decks, also sign-off's stretch benches hold6t, read6t, wtrip6t
POST_SNM = "python3 benches/post.py snm"

# bench -> (deck or None for the sign-off deck, post or None for the sign-off post, {figure: (key, count)})
BENCHES = {
    "za8t": {
        "wtrip": (None, None, {"w0to1": ("wwl_0to1_v", 0), "w1to0": ("wwl_1to0_v", 0)}),
        "hold": (None, None, {"hold0": ("snm_mv", 0), "hold1": ("snm_mv", 1)}),
        "read": (None, None, {"read0": ("snm_mv", 0), "read1": ("snm_mv", 1)}),
        "drv": (None, None, {"drv0": ("drv_v", 0), "drv1": ("drv_v", 1)}),
    },
    "ref6t": {
        "wtrip": (DECKS / "ref6t_wtrip.sp", "", {"w0to1": ("wl_0to1_v", 0), "w1to0": ("wl_1to0_v", 0)}),
        "hold": (DECKS / "ref6t_hold.sp", POST_SNM, {"hold0": ("snm_mv", 0), "hold1": ("snm_mv", 1)}),
        "read": (DECKS / "ref6t_read.sp", POST_SNM, {"read0": ("snm_mv", 0), "read1": ("snm_mv", 1)}),
    },
}
COUNTS = {"wwl_0to1_v": 1, "wwl_1to0_v": 1, "wl_0to1_v": 1, "wl_1to0_v": 1, "snm_mv": 2, "drv_v": 2}
# Figure -> sense of its limit: "max" (an upper limit: the greatest value is the worst) or "min".
SENSE = {"w0to1": "max", "w1to0": "max", "hold0": "min", "hold1": "min", "read0": "min", "read1": "min",
         "drv0": "max", "drv1": "max"}


class Counter:
    """Counts the ngspice runs of one sizing."""

    def __init__(self):
        self.runs = 0


def key_of(cell: str, devices: dict, write: dict) -> str:
    text = json.dumps([cell, devices, write], sort_keys=True)
    return hashlib.sha1(text.encode()).hexdigest()[:12]


def prepare(cell: str, devices: dict, write: dict, folder: Path) -> None:
    (folder / "netlist").mkdir(parents=True, exist_ok=True)
    sizes = {"cell": cell, "devices": devices}
    (folder / "netlist" / f"{cell}.spice").write_text(nl.render(sizes, f"sizing candidate {folder.name}"))
    (folder / "write.spice").write_text(runner.write_params_text(write, f"sizing candidate {folder.name}"))


def evaluate(cell: str, devices: dict, write: dict, corners: list, benches: tuple, work: Path,
             jobs: int = 2, counter: Counter | None = None) -> dict:
    """{corner name: {figure: value}} for every corner and bench asked."""
    if cell not in BENCHES:
        raise SpecError(f"no sizing benches for cell {cell!r}")
    for corner in corners:
        runner.check_corner(corner)
    unknown = [b for b in benches if b not in BENCHES[cell]]
    if unknown:
        raise SpecError(f"no bench {', '.join(unknown)} for {cell}")
    folder = work / f"{cell}_{key_of(cell, devices, write)}"
    prepare(cell, devices, write, folder)
    points = [(bench, corner) for corner in corners for bench in benches]

    def one(point):
        bench, corner = point
        deck, post, _ = BENCHES[cell][bench]
        kwargs = {} if deck is None else {"deck": deck, "post": post or None}
        return runner.run_bench(bench, corner, folder / "netlist", folder / "runs" / f"{bench}_{corner.name}",
                                folder / "write.spice", **kwargs)

    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        outputs = list(pool.map(one, points))
    if counter is not None:
        counter.runs += len(points)
    result: dict = {corner.name: {} for corner in corners}
    for (bench, corner), values in zip(points, outputs):
        for fig, (key, index) in BENCHES[cell][bench][2].items():
            found = runner.figure(values, key, COUNTS[key], f"{cell} {bench} at {corner.name}")
            result[corner.name][fig] = found[index]
    return result


def evaluate_samples(cell: str, devices: dict, write: dict, points: list, work: Path, jobs: int = 2,
                     counter: Counter | None = None) -> dict:
    """{(bench, corner name): {figure: [value of each sample]}} for points [(bench, corner, [seeds])]."""
    if cell not in BENCHES:
        raise SpecError(f"no sizing benches for cell {cell!r}")
    folder = work / f"{cell}_{key_of(cell, devices, write)}"
    prepare(cell, devices, write, folder)
    runs = [(bench, corner, seed) for bench, corner, seeds in points for seed in seeds]
    for bench, corner, _ in runs:
        runner.check_corner(corner)
        if bench not in BENCHES[cell]:
            raise SpecError(f"no bench {bench} for {cell}")

    def one(run):
        bench, corner, seed = run
        deck, post, _ = BENCHES[cell][bench]
        kwargs = {} if deck is None else {"deck": deck, "post": post or None}
        return runner.run_bench(bench, corner, folder / "netlist", folder / "runs" / f"{bench}_{corner.name}_s{seed}",
                                folder / "write.spice", seed=seed, **kwargs)

    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        outputs = list(pool.map(one, runs))
    if counter is not None:
        counter.runs += len(runs)
    result: dict = {}
    for (bench, corner, seed), values in zip(runs, outputs):
        table = result.setdefault((bench, corner.name), {})
        for fig, (key, index) in BENCHES[cell][bench][2].items():
            found = runner.figure(values, key, COUNTS[key], f"{cell} {bench} at {corner.name} seed {seed}")
            table.setdefault(fig, []).append(found[index])
    return result

"""The sizing study's attempts: each a za8t size and write pulse, run on the sign-off decks.

    PYTHONPATH=src .venv/bin/python -m conserve.sizing.study NAME [NAME ...] [--benches wtrip,hold,read]

runs each named attempt at the 15 corners of spec/za8t.toml on benches/wtrip.sp,
hold.sp and read.sp (drv.sp with --benches ...,drv), two ngspice runs at a time,
and prints the figure at every corner, the worst of each row with its corner
(conserve.spec.worst), and the drawn area (conserve.layout.cells.footprint).
Results go to build/study/attempts/NAME.json. `list` prints the attempts.

    PYTHONPATH=src .venv/bin/python -m conserve.sizing.study mc SIZES.json SPEC.toml

runs the spec's mismatch corners (corners.mc_corners, corners.mc_samples
samples each, seeds 10001, 10002, ... as `conserve bench --samples N --seed 1`)
on wtrip.sp, hold.sp and read.sp with the spec's write pulse, and prints the
worst sample of each row with its corner and seed.
"""

from __future__ import annotations

import json
import sys
import time
from pathlib import Path

from .. import spec as specmod
from ..netlist import write_atomic
from . import evaluate as ev

ROOT = Path(__file__).resolve().parents[3]
START = {"P1": (0.15, 0.5), "N1": (0.5, 0.13), "P2": (0.15, 0.13), "N2": (0.5, 0.13), "N3": (0.5, 0.13),
         "N4": (0.3, 0.13), "RA": (0.15, 0.13), "RB": (0.15, 0.13)}
LONG = dict(START, N1=(0.5, 0.3), P1=(0.15, 0.3), N4=(0.3, 0.5))

# name: (what was changed, device (w, l) in um, changes to the spec's [write])
ATTEMPTS = {
    "a0": ("first attempt: the starting sizes of sizes/za8t.json, the spec's write pulse", START, {}),
    "a1": ("inverter A skewed by width (N1 2.0/0.13) and a long weak P1 (0.15/0.5); N4 widened to 1.0/0.13",
           dict(START, N1=(2.0, 0.13), N4=(1.0, 0.13)), {}),
    "a2": ("long channels: N4 0.3/0.5, N1 0.5/0.3, P1 0.15/0.3 (this kit's nMOS threshold falls with L)", LONG, {}),
    "a3": ("long and wide: N4 0.8/0.5, N1 1.0/0.5, P1 0.15/0.5", dict(START, N4=(0.8, 0.5), N1=(1.0, 0.5)), {}),
    "a4": ("a2 with a 5 ns write pulse", LONG, {"pulse_ns": 5.0}),
    "a5": ("a2 with a 10 ns write pulse", LONG, {"pulse_ns": 10.0}),
    "a6": ("a2 with WS timing: ws_lead 500 ps, ws_lag 1000 ps", LONG, {"ws_lead_ps": 500, "ws_lag_ps": 1000}),
    "a7": ("a2 with a cell-supply assist of 1.0 V during the WWL pulse", LONG, {"assist_vdd": 1.0}),
    "a8": ("a2 with a cell-supply assist of 0.9 V", LONG, {"assist_vdd": 0.9}),
    "a9": ("a2 with a cell-supply assist of 0.8 V", LONG, {"assist_vdd": 0.8}),
    "a10": ("a2 with assist 0.9 V and a 5 ns pulse", LONG, {"assist_vdd": 0.9, "pulse_ns": 5.0}),
    "a11": ("a2 with assist 1.0 V and a 5 ns pulse", LONG, {"assist_vdd": 1.0, "pulse_ns": 5.0}),
    "a12": ("a3 with a 5 ns pulse, no assist", dict(START, N4=(0.8, 0.5), N1=(1.0, 0.5)), {"pulse_ns": 5.0}),
    "a13": ("no assist, 10 ns pulse: N4 0.6/0.5, N1 0.6/0.3, P1 0.15/0.3, N2 = N3 0.6",
            dict(START, N4=(0.6, 0.5), N1=(0.6, 0.3), P1=(0.15, 0.3), N2=(0.6, 0.13), N3=(0.6, 0.13)),
            {"pulse_ns": 10.0}),
    "a14": ("no assist, 5 ns pulse: a3 with N2 = N3 1.0 for the read margin",
            dict(START, N4=(0.8, 0.5), N1=(1.0, 0.5), N2=(1.0, 0.13), N3=(1.0, 0.13)), {"pulse_ns": 5.0}),
    "a15": ("the recommended sizes of `conserve size cell` (5 ns, 0.9 V) with RB and RA widened to 0.25/0.13",
            dict(START, P1=(0.15, 0.2), N1=(0.3, 0.2), N2=(0.305, 0.13), N3=(0.305, 0.13), N4=(0.27, 0.5),
                 RA=(0.25, 0.13), RB=(0.25, 0.13)), {"pulse_ns": 5.0, "assist_vdd": 0.9}),
    "a16": ("the recommended sizes with N2 = N3 widened to 0.5/0.13 (against RB 0.15)",
            dict(START, P1=(0.15, 0.2), N1=(0.3, 0.2), N2=(0.5, 0.13), N3=(0.5, 0.13), N4=(0.27, 0.5)),
            {"pulse_ns": 5.0, "assist_vdd": 0.9}),
}

ROWS = (("write_trip_1to0", ("w1to0",), "max"), ("write_trip_0to1", ("w0to1",), "max"),
        ("hold_snm", ("hold0", "hold1"), "min"), ("read_snm", ("read0", "read1"), "min"),
        ("retention", ("drv0", "drv1"), "max"))


def devices_of(table: dict) -> dict:
    return {name: {"w": w, "l": l} for name, (w, l) in table.items()}


def worst_rows(result: dict) -> dict:
    """{row: (corner, value)} over the corners and lobes, by conserve.spec.worst."""
    out = {}
    for row, figs, sense in ROWS:
        if not all(fig in values for values in result.values() for fig in figs):
            continue
        per = {}
        for corner, values in result.items():
            pick = min if sense == "min" else max
            per[corner] = pick(values[fig] for fig in figs)
        out[row] = specmod.worst(per, sense)
    return out


def run_attempt(name: str, spec, benches: tuple, work: Path) -> dict:
    what, table, changes = ATTEMPTS[name]
    write = dict(spec.write, **changes)
    devices = devices_of(table)
    start = time.time()
    result = ev.evaluate("za8t", devices, write, list(spec.corners), benches, work)
    from ..layout.cells import footprint
    w, h = footprint("za8t", {"cell": "za8t", "devices": devices})
    return {"attempt": name, "what": what, "devices": devices, "write": write, "benches": list(benches),
            "area_um2": round(w * h, 4), "footprint_um": [w, h], "figures": result,
            "worst": {row: list(v) for row, v in worst_rows(result).items()},
            "wall_s": round(time.time() - start, 1)}


def format_attempt(rec: dict) -> str:
    lines = [f"{rec['attempt']}: {rec['what']}", f"  write {rec['write']}",
             f"  devices {json.dumps(rec['devices'])}", f"  area {rec['area_um2']:.3f} um2 {rec['footprint_um']}"]
    figs = [f for f in ("w1to0", "w0to1", "hold0", "hold1", "read0", "read1", "drv0", "drv1")
            if all(f in v for v in rec["figures"].values())]
    lines.append("  corner  " + "  ".join(f"{f:>7s}" for f in figs))
    for corner, values in rec["figures"].items():
        lines.append(f"  {corner:6s}  " + "  ".join(f"{values[f]:7.3f}" if f[0] in "wd" else f"{values[f]:7.1f}"
                                                   for f in figs))
    for row, (corner, value) in rec["worst"].items():
        lines.append(f"  worst {row}: {value:.4g} at {corner}")
    return "\n".join(lines)


def run_mc(sizes_path: Path, spec_path: Path, work: Path) -> dict:
    import concurrent.futures

    from . import runner
    spec = specmod.load(spec_path)
    sizes = json.loads(Path(sizes_path).read_text())
    folder = work / f"mc_{ev.key_of('za8t', sizes['devices'], spec.write)}"
    ev.prepare("za8t", sizes["devices"], spec.write, folder)
    points = [(bench, corner, 10_000 + i + 1) for corner in spec.mc_corners for i in range(spec.mc_samples)
              for bench in ("wtrip", "hold", "read")]

    def one(point):
        bench, corner, seed = point
        return runner.run_bench(bench, corner, folder / "netlist", folder / "runs" / f"{bench}_{corner.name}_s{seed}",
                                folder / "write.spice", seed=seed)
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        outs = list(pool.map(one, points))
    result: dict = {}
    for (bench, corner, seed), values in zip(points, outs):
        for fig, (key, index) in ev.BENCHES["za8t"][bench][2].items():
            found = runner.figure(values, key, ev.COUNTS[key], f"{bench} at {corner.name} seed {seed}")
            result.setdefault(f"{corner.name}_s{seed}", {})[fig] = found[index]
    return {"sizes": str(sizes_path), "spec": str(spec_path), "samples": spec.mc_samples,
            "runs": len(points), "worst": {row: list(v) for row, v in worst_rows(result).items()}}


def main(argv: list) -> int:
    benches = ("wtrip", "hold", "read")
    names = []
    args = iter(argv)
    for arg in args:
        if arg == "--benches":
            benches = tuple(next(args, "").split(","))
        else:
            names.append(arg)
    if names and names[0] == "mc":
        if len(names) != 3:
            raise specmod.SpecError("usage: study mc SIZES.json SPEC.toml")
        start = time.time()
        rec = run_mc(Path(names[1]), Path(names[2]), ROOT / "build/study/work")
        for row, (where, value) in rec["worst"].items():
            print(f"mc worst {row}: {value:.4g} at {where}")
        print(f"mc: {rec['runs']} ngspice runs, {time.time() - start:.0f} s")
        return 0
    if names == ["list"]:
        for name, (what, _, changes) in ATTEMPTS.items():
            print(f"{name}: {what} {changes or ''}")
        return 0
    unknown = [n for n in names if n not in ATTEMPTS]
    if not names or unknown:
        raise specmod.SpecError(f"name attempts from: {', '.join(ATTEMPTS)}" + (f" (unknown: {', '.join(unknown)})" if unknown else ""))
    spec = specmod.load(ROOT / "spec/za8t.toml")
    for name in names:
        rec = run_attempt(name, spec, benches, ROOT / "build/study/work")
        write_atomic(ROOT / f"build/study/attempts/{name}.json", json.dumps(rec, indent=1) + "\n")
        print(format_attempt(rec), flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except specmod.SpecError as error:
        print(f"study: error: {error}", file=sys.stderr)
        sys.exit(2)

"""`conserve size column`: the sense amplifier of a column, its offset and the RSEL-to-SAE delay.

    conserve size column --rows 16 --bits 16 [--spec spec/za8t.toml] [--out build/sizes]

The amplifier is the buffered latch of the reference thesis (section 3.4). Its
rules of thumb fix the shape of each candidate: W(M1) = W(M2), W(M3) = W(M4)
with equal lengths, every L at least 1.5 Lmin, and W(M5) = 2 W(M3), the device
that M5 feeds. Each candidate of CANDIDATES runs benches/offset.sp at every
corner without mismatch, and one that decides everywhere runs SCREEN mismatch
samples at tt_27, which give its split target SPLIT_MV + 3 (|mean| + 3 sigma).
The column bench (column_deck) then reads the far cell of a column of extracted
za8t through the row driver's RWL stage, storing 1 and 0, and times RSEL to RWL
and RWL to the split target; a candidate whose split stays short of it within
STOP_NS is out. The first candidate that reads runs at every corner and names
the screen corner, where the others read. Of the reads within SLACK of the fastest, the
amplifier with the least gate area wins; it runs the spec's
mc_samples samples and reads at every corner. The worst time, plus MARGIN of
itself, rounded up to 10 ps, is the RSEL-to-SAE delay that every reading bench
uses, and a second pass gives the split at that delay. OUT/column.json holds it all.
"""

from __future__ import annotations

import concurrent.futures
import hashlib
import json
import math
import statistics
import time
from pathlib import Path

from .. import netlist as nl
from .. import sim
from .. import spec as specmod
from ..netlist import periphery
from . import colperiph
from .colperiph import RSQ, STEP_PS, WIRE_W_UM
from ..spec import SpecError

ROOT = sim.ROOT
OFFSET_DECK = ROOT / "benches/offset.sp"
L_MIN_UM = nl.L_MIN_UM
L_LEAST_UM = round(1.5 * L_MIN_UM, 3)
ROWS_RANGE = (2, 64)
BITS_RANGE = (1, 64)
JOBS = 2

# Candidates: (M1 = M2 (w, l), M3 = M4 (w, l)); M5 follows by the rules.
CANDIDATES = [(m1, m3) for m1 in ((0.4, 0.4), (0.6, 0.6), (0.8, 0.8))
              for m3 in ((4.0, 0.3), (6.0, 0.45), (8.0, 0.6))]
# The NOR, the tristates and the keeper: small, at the rules' least length; the keeper weak.
LOGIC = {"NA": (0.3, 0.195), "NB": (0.3, 0.195), "PA": (0.6, 0.195), "PB": (0.6, 0.195),
         "PEA": (0.6, 0.195), "PDA": (0.6, 0.195), "NDA": (0.3, 0.195),
         "PEB": (0.6, 0.195), "PDB": (0.6, 0.195), "NDB": (0.3, 0.195),
         "NKA": (0.15, 0.5), "PKA": (0.15, 0.5), "NKB": (0.15, 0.5), "PKB": (0.15, 0.5)}
SCREEN = 20
SPLIT_MV = 100.0
# A read within SLACK of the fastest is as good: the smaller amplifier is kept.
SLACK = 0.05
# The delay's margin covers what the column bench stands in for: a schematic pull-up and
# amplifier, ideal RSEL and PCB edges, and the spread of SAE in the tile's buffers.
MARGIN = 0.2
STOP_NS = 2.5


def devices_of(m1: tuple, m3: tuple) -> dict:
    table = dict(LOGIC, M1=m1, M2=m1, M3=m3, M4=m3, M5=(round(2 * m3[0], 3), m3[1]))
    return {name: {"w": table[name][0], "l": table[name][1]} for name in nl.TOPOLOGY["senseamp"]}


def rule_misses(devices: dict) -> list:
    """The thesis's rules of thumb that devices break, one line each (empty: all kept)."""
    missing = sorted(set(nl.TOPOLOGY["senseamp"]) - set(devices))
    if missing:
        return [f"no size for {', '.join(missing)}"]
    misses = []
    for a, b in (("M1", "M2"), ("M3", "M4")):
        for side in ("w", "l"):
            if abs(devices[a][side] - devices[b][side]) > 1e-9:
                misses.append(f"{side.upper()}({a}) = {devices[a][side]:g} um differs from {side.upper()}({b}) = "
                              f"{devices[b][side]:g} um")
    for name, size in devices.items():
        if size["l"] < L_LEAST_UM - 1e-9:
            misses.append(f"L({name}) = {size['l']:g} um is below 1.5 Lmin = {L_LEAST_UM:g} um")
    fed = 2 * devices["M3"]["w"]
    if abs(devices["M5"]["w"] - fed) > 1e-9:
        misses.append(f"W(M5) = {devices['M5']['w']:g} um is not 2 W(M3) = {fed:g} um")
    return misses


def read(path: str | Path) -> dict:
    """A column sizes file, checked: the amplifier's devices (conserve.netlist.read_sizes) and its rules."""
    sizes = nl.read_sizes(path, "senseamp")
    misses = rule_misses(sizes["devices"])
    if misses:
        raise SpecError(f"sizes {path}: the sense amplifier breaks a rule of thumb: {misses[0]}")
    return json.loads(Path(path).read_text())


# ---- offset ------------------------------------------------------------------------------------

def _netlist_folder(devices: dict, work: Path) -> Path:
    key = json.dumps(devices, sort_keys=True)
    folder = work / f"senseamp_{hashlib.sha1(key.encode()).hexdigest()[:12]}"
    (folder / "netlist").mkdir(parents=True, exist_ok=True)
    nl.write_atomic(folder / "netlist/senseamp.spice",
                    nl.render({"cell": "senseamp", "devices": devices}, "a sizing candidate", "conserve size column"))
    return folder


def offsets(devices: dict, points: list, work: Path, jobs: int = JOBS) -> list:
    """offset_mv of each (corner, seed) in points, in order; nan where the search printed none."""
    folder = _netlist_folder(devices, work)

    def one(point):
        corner, seed = point
        values = sim.run_point("offset", corner, seed, folder / "netlist",
                               folder / f"offset_{corner.name}_{seed or 0}", deck=OFFSET_DECK)
        found = values.get("offset_mv")
        return found[-1] if found and math.isfinite(found[-1]) else math.nan

    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(one, points))


def spread(values: list) -> dict:
    """{"mean", "sigma", "score"} of offset samples; score = |mean| + 3 sigma. A missing sample fails."""
    if len(values) < 2 or not all(isinstance(v, (int, float)) and math.isfinite(v) for v in values):
        raise SpecError(f"offset samples missing or undecided: {values!r}")
    mean, sigma = statistics.mean(values), statistics.stdev(values)
    return {"mean": mean, "sigma": sigma, "score": abs(mean) + 3 * sigma}


def gate_area_um2(devices: dict) -> float:
    """Sum of W L over the amplifier's devices, in um2: what a candidate costs in the column."""
    return sum(size["w"] * size["l"] for size in devices.values())


def pick(scored: dict, slack: float = SLACK) -> str:
    """The key of the candidate to keep: among those whose read time (score) lies within slack of
    the fastest, the least gate area, then the faster, then the key."""
    if not scored:
        raise SpecError("no sense amplifier candidate decides at every corner")
    fastest = min(entry["score"] for entry in scored.values())
    near = [key for key, entry in scored.items() if entry["score"] <= fastest * (1 + slack)]
    return min(near, key=lambda key: (gate_area_um2(json.loads(key)), scored[key]["score"], key))


# ---- the column bench ------------------------------------------------------------------------

def column_deck(rows: int, bits: int, cell: Path, senseamp: Path, sizes: dict, height_um: float,
                width_um: float, target_mv: float, t_sae_ps: float | None = None) -> str:
    """Read the far cell of one column, storing 1 then 0, with every other cell of the column
    storing the other value. RWL comes from RSEL through the row driver's RWL stage and runs
    past bits - 1 other columns before it reaches this one, the last."""
    pair = sizes["cells"]["rowpair_za"]
    pull = sizes["cells"]["pullup"]
    r_bl = RSQ * height_um / WIRE_W_UM
    r_rwl = RSQ * width_um / WIRE_W_UM
    lines = [f"* column: read of the far cell of {rows} extracted za8t, {bits} columns on its word line",
             f".include {cell}", f".include {senseamp}", ".param s=1 t_rsel=300p t_pch=250p",
             ".option noinit", ".csparam vsup={vdd}", f".csparam target={target_mv / 1000:.6g}",
             "vdd VDD 0 {vdd}", "vss VSS 0 0",
             "vrsel RSEL 0 pwl(0 0 {t_rsel} 0 {t_rsel + 50p} {vdd})",
             "vpcb PCB 0 pwl(0 0 {t_pch} 0 {t_pch + 50p} {vdd})",
             "vsae SAE 0 {vdd}",
             # row driver's RWL stage
             f"XNR1 R1 RSEL VSS VSS sg13_lv_nmos w={pair['rwl1_n']['w']:.3f}u l={pair['rwl1_n']['l']:.3f}u ng=1 m=1",
             f"XPR1 R1 RSEL VDD VDD sg13_lv_pmos w={pair['rwl1_p']['w']:.3f}u l={pair['rwl1_p']['l']:.3f}u ng=1 m=1",
             f"XNR2 RW0 R1 VSS VSS sg13_lv_nmos w={pair['rwl2_n']['w']:.3f}u l={pair['rwl2_n']['l']:.3f}u ng=1 m=1",
             f"XPR2 RW0 R1 VDD VDD sg13_lv_pmos w={pair['rwl2_p']['w']:.3f}u l={pair['rwl2_p']['l']:.3f}u ng=1 m=1"]
    # the word line past the other columns, whose bitlines stay at the supply
    for c in range(bits - 1):
        lines += [f"rrwl{c} RW{c} RW{c + 1} {r_rwl:.4g}",
                  f"xo{c} VDD VDD RW{c} 0 VDD VDD VSS za8t",
                  f".ic v(xo{c}.q)={{s*vdd}} v(xo{c}.qb)={{(1-s)*vdd}}"]
    lines.append(f"rrwl{bits - 1} RW{bits - 1} RWL0 {r_rwl:.4g}")
    # this column: row 0 at the far end, the amplifier and pull-up below the last row
    for r in range(rows):
        rwl = "RWL0" if r == 0 else "VSS"
        q = "{s*vdd}" if r == 0 else "{(1-s)*vdd}"
        qb = "{(1-s)*vdd}" if r == 0 else "{s*vdd}"
        lines += [f"xc{r} BL{r} BLB{r} {rwl} 0 VDD VDD VSS za8t", f".ic v(xc{r}.q)={q} v(xc{r}.qb)={qb}",
                  f"rbl{r} BL{r} BL{r + 1} {r_bl:.4g}", f"rblb{r} BLB{r} BLB{r + 1} {r_bl:.4g}"]
    lines += [f"XPBL BL{rows} PCB VDD VDD sg13_lv_pmos w={pull['pullup']['w']:.3f}u l={pull['pullup']['l']:.3f}u ng=1 m=1",
              f"XPBLB BLB{rows} PCB VDD VDD sg13_lv_pmos w={pull['pullup']['w']:.3f}u l={pull['pullup']['l']:.3f}u ng=1 m=1",
              f"XPEQ BL{rows} PCB BLB{rows} VDD sg13_lv_pmos w={pull['equaliser']['w']:.3f}u l={pull['equaliser']['l']:.3f}u ng=1 m=1",
              f"xsa BL{rows} BLB{rows} SAE DOUT VDD VSS senseamp", "cout DOUT 0 10f"]
    # The split's sign follows the stored value: a stored 1 lowers BLB, a stored 0 BL.
    stop = STOP_NS if t_sae_ps is None else max(STOP_NS, (300 + t_sae_ps) / 1000 + 0.3)
    lines += [".control", f"save v(RSEL) v(RWL0) v(BL{rows}) v(BLB{rows})",
              "foreach s 1 0", "  alterparam s=$s", "  reset", f"  tran {STEP_PS:g}p {stop:g}n",
              f"  let split = (v(BL{rows}) - v(BLB{rows})) * (2 * $s - 1)",
              "  meas tran t_rsel when v(RSEL)=vsup/2 rise=1", "  meas tran t_rwl when v(RWL0)=vsup/2 rise=1",
              "  meas tran split_top max split", "  let split_top_mv = split_top * 1000", "  print split_top_mv",
              "  let rsel_rwl_ps = (t_rwl - t_rsel) * 1e12", "  print rsel_rwl_ps",
              # a split short of its target would fail the measure and the run
              "  if split_top ge target", "    meas tran t_split when split=target rise=1",
              "    let rwl_split_ps = (t_split - t_rwl) * 1e12", "    print rwl_split_ps", "  end"]
    if t_sae_ps is not None:
        lines += [f"  meas tran split_at find split at={(300 + 25 + t_sae_ps) * 1e-12:.6g}",
                  "  let split_mv = split_at * 1000", "  print split_mv"]
    lines += ["end", ".endc"]
    return "\n".join(lines) + "\n"


def read_times(corners: list, rows: int, bits: int, cell: Path, senseamp: Path, sizes: dict, height_um: float,
               width_um: float, target_mv: float, work: Path, t_sae_ps: float | None = None,
               jobs: int = JOBS) -> dict:
    """{corner: {"rsel_rwl_ps": [s1, s0], "rwl_split_ps": [s1, s0] (, "split_mv": [s1, s0])}}, with None
    at a corner where a read never reached target_mv."""
    tag = "delay" if t_sae_ps is None else "split"
    deck = work / f"column_{tag}.sp"
    deck.parent.mkdir(parents=True, exist_ok=True)
    deck.write_text(column_deck(rows, bits, cell, senseamp, sizes, height_um, width_um, target_mv, t_sae_ps))
    keys = ("rsel_rwl_ps", "rwl_split_ps") + (() if t_sae_ps is None else ("split_mv",))

    def one(corner):
        folder = work / f"column_{tag}_{corner.name}"
        values = sim.run_point("column", corner, None, ROOT / "build/netlist", folder, deck=deck)
        return corner.name, times_of(values, keys, target_mv, f"column bench at {corner.name}; see {folder}/run.log")

    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        return dict(pool.map(one, corners))


def times_of(values: dict, keys: tuple, target_mv: float, where: str) -> dict | None:
    """The column bench's figures for both stored values, or None when the split stayed below
    target_mv in a read (the largest split, split_top_mv, says which)."""
    top = values.get("split_top_mv")
    if not top or len(top) != 2 or not all(math.isfinite(v) for v in top):
        raise sim.SimError(f"{where}: no largest split for both stored values")
    if min(top) < target_mv:
        return None
    found = {}
    for key in keys:
        got = values.get(key)
        if not got or len(got) != 2 or not all(math.isfinite(v) for v in got):
            raise sim.SimError(f"{where}: no {key} for both stored values")
        found[key] = got
    return found


def _reached(times: dict) -> None:
    short = [corner for corner, found in times.items() if found is None]
    if short:
        raise SpecError(f"the split stays below its target at {', '.join(short)}")


def worst_delay(times: dict) -> tuple:
    """(corner, ps) of the greatest RSEL-to-split time over corners and stored values, ties by corner order."""
    if not times:
        raise SpecError("no column bench times")
    _reached(times)
    total = {corner: max(a + b for a, b in zip(t["rsel_rwl_ps"], t["rwl_split_ps"])) for corner, t in times.items()}
    corner = max(total, key=lambda name: (total[name], -list(total).index(name)))
    return corner, total[corner]


def least_split(times: dict) -> tuple:
    """(corner, mV) of the least split at the committed delay, ties by corner order."""
    _reached(times)
    least = {corner: min(t["split_mv"]) for corner, t in times.items()}
    corner = min(least, key=lambda name: (least[name], list(least).index(name)))
    return corner, least[corner]


def committed_delay(worst_ps: float, margin: float = MARGIN) -> int:
    """The worst time plus its margin, rounded up to 10 ps."""
    if not math.isfinite(worst_ps) or worst_ps <= 0:
        raise SpecError(f"the worst read time {worst_ps} ps is not a positive number")
    return int(math.ceil(worst_ps * (1 + margin) / 10 - 1e-9) * 10)


def run(spec, rows: int, bits: int, out_dir: Path, work: Path | None = None, log=print,
        jobs: int = JOBS, start_dir: Path | None = None) -> dict:
    """Size the column's sense amplifier (or keep it from START_DIR/column.json), find its offset and
    the RSEL-to-SAE delay, then size both tiles' column periphery; writes OUT/column.json."""
    from ..layout.cells import footprint

    if not ROWS_RANGE[0] <= rows <= ROWS_RANGE[1]:
        raise SpecError(f"--rows {rows} lies outside {ROWS_RANGE[0]} .. {ROWS_RANGE[1]}")
    if not BITS_RANGE[0] <= bits <= BITS_RANGE[1]:
        raise SpecError(f"--bits {bits} lies outside {BITS_RANGE[0]} .. {BITS_RANGE[1]}")
    if spec.column is None:
        raise SpecError(f"spec {spec.path} has no [column] table of the periphery's targets")
    kept = None
    if start_dir is not None:
        kept = read(Path(start_dir) / "column.json")
        if kept.get("rows") != rows or kept.get("bits") != bits:
            raise SpecError(f"{Path(start_dir) / 'column.json'} was sized for {kept.get('rows')} rows and "
                            f"{kept.get('bits')} bits, not {rows} and {bits}")
    cells = {leaf: ROOT / f"build/extracted/{leaf}.spice" for leaf in ("za8t", "ref6t")}
    for path in cells.values():
        if not path.is_file():
            raise SpecError(f"extracted cell {path} is missing: run signoff extract signoff/za16x16.toml za8t ref6t")
    work = (Path(work) if work else Path(out_dir).parent / "sizing_column").resolve()
    start = time.time()
    if kept is None:
        doc, runs = size_senseamp(spec, rows, bits, cells["za8t"], work, log, jobs)
    else:
        doc = {key: kept[key] for key in SENSEAMP_KEYS}
        doc["generated_by"] = f"conserve size column --rows {rows} --bits {bits} --from {Path(start_dir).as_posix()}"
        runs = 0
        log(f"size column: the sense amplifier and the RSEL-to-SAE delay ({doc['rsel_to_sae_ps']} ps) kept from "
            f"{Path(start_dir) / 'column.json'}")

    # the column periphery of both tiles, on the committed amplifier
    amp = _netlist_folder(doc["senseamp"]["devices"], work) / "netlist/senseamp.spice"
    doc["periphery"] = {"targets": dict(spec.column)}
    for tile, leaf in (("colza", "za8t"), ("col6t", "ref6t")):
        _, height = footprint(leaf, nl.read_sizes(ROOT / f"sizes/{leaf}.json"))
        column = colperiph.Column(tile, rows, cells[leaf], amp, height, spec, work, jobs)
        devices = colperiph.size(column, log)
        found = colperiph.bench(column, devices, log=log)
        runs += column.runs
        doc[tile] = {"devices": devices}
        doc["periphery"][tile] = found
        log(f"size column: {tile} " + ", ".join(f"{name} {size['w']:g}/{size['l']:g}" for name, size in devices.items()
                                                if name in ("PBL", "PEQ", "PP1", "NW1")) + f"; {column.runs} ngspice runs")
    doc["predicted"].update(colperiph.predicted(doc["periphery"]))
    nl.write_atomic(Path(out_dir) / "column.json", json.dumps(doc, indent=2) + "\n")
    log(f"size column: {runs} ngspice runs, {time.time() - start:.0f} s on {jobs} processes")
    return doc


# The amplifier's part of a column sizes file, which --from keeps
SENSEAMP_KEYS = ("cell", "generated_by", "rows", "bits", "senseamp", "candidates", "offset", "split_target_mv", "read",
                 "rsel_to_sae_ps", "delay_margin", "worst_read", "predicted")


def size_senseamp(spec, rows: int, bits: int, cell: Path, work: Path, log, jobs: int) -> tuple:
    """(document, ngspice runs) of the sense amplifier's part: candidates, offset, column bench, delay."""
    from ..layout.cells import footprint

    sizes = periphery.read_sizes(ROOT / "sizes/periphery.json")
    za = nl.read_sizes(ROOT / "sizes/za8t.json")
    width_um, height_um = footprint("za8t", za)
    by_name = {c.name: c for c in spec.corners}
    typical = by_name["tt_27"]
    seeds = [spec.mc_seed * 10_000 + k for k in range(1, spec.mc_samples + 1)]
    runs = 0

    # candidates: decide at every corner, the offset screen, then the read at the screen corner
    scored, records, screen_corner = {}, [], None
    for m1, m3 in CANDIDATES:
        devices = devices_of(m1, m3)
        misses = rule_misses(devices)
        if misses:
            raise SpecError(f"candidate M1 {m1} M3 {m3}: {misses[0]}")
        folder = _netlist_folder(devices, work)
        nominal = offsets(devices, [(c, None) for c in spec.corners], work, jobs)
        runs += len(nominal)
        record = {"M1": list(m1), "M3": list(m3), "decides": all(math.isfinite(v) for v in nominal)}
        records.append(record)
        if not record["decides"]:
            log(f"size column: M1 {m1} M3 {m3} does not decide within the offset range at "
                + ", ".join(c.name for c, v in zip(spec.corners, nominal) if not math.isfinite(v)))
            continue
        screen = offsets(devices, [(typical, s) for s in seeds[:SCREEN]], work, jobs)
        runs += len(screen)
        if not all(math.isfinite(v) for v in screen):
            log(f"size column: M1 {m1} M3 {m3}: a screen sample did not decide")
            continue
        found = spread(screen)
        target = SPLIT_MV + 3 * found["score"]
        # the first candidate that decides reads at every corner and names the screen corner
        corners = spec.corners if screen_corner is None else [by_name[screen_corner]]
        times = read_times(corners, rows, bits, cell, folder / "netlist/senseamp.spice", sizes, height_um, width_um,
                           target, folder, jobs=jobs)
        runs += len(times)
        short = [name for name, found in times.items() if found is None]
        if short:
            log(f"size column: M1 {m1} M3 {m3}: the split stays below its target of {target:.1f} mV within "
                f"{STOP_NS:g} ns at {', '.join(short)}")
            continue
        corner, worst = worst_delay(times)
        screen_corner = screen_corner or corner
        scored[json.dumps(devices, sort_keys=True)] = dict(found, screen=screen, score=worst)
        record.update({"mean_mv": round(found["mean"], 3), "sigma_mv": round(found["sigma"], 3),
                       "target_mv": round(target, 2), "read_ps": round(worst, 2), "at": screen_corner})
        log(f"size column: M1 {m1} M3 {m3}: offset mean {found['mean']:.2f} mV, sigma {found['sigma']:.2f} mV over "
            f"{SCREEN} samples; RSEL to a split of {target:.1f} mV {worst:.1f} ps at {screen_corner}")
    chosen = json.loads(pick(scored))

    # the chosen one on every sample
    rest = offsets(chosen, [(typical, s) for s in seeds[SCREEN:]], work, jobs)
    runs += len(rest)
    samples = scored[json.dumps(chosen, sort_keys=True)]["screen"] + rest
    found = spread(samples)
    target = SPLIT_MV + 3 * found["score"]
    log(f"size column: offset at tt_27 over {len(samples)} samples: mean {found['mean']:.2f} mV, "
        f"sigma {found['sigma']:.2f} mV; split target {target:.1f} mV")

    # the column bench at every corner
    folder = _netlist_folder(chosen, work)
    final = folder / "final"
    times = read_times(spec.corners, rows, bits, cell, folder / "netlist/senseamp.spice", sizes, height_um, width_um,
                       target, final, jobs=jobs)
    runs += len(times)
    corner, worst = worst_delay(times)
    delay = committed_delay(worst)
    splits = read_times(spec.corners, rows, bits, cell, folder / "netlist/senseamp.spice", sizes, height_um, width_um,
                        target, final, t_sae_ps=delay, jobs=jobs)
    runs += len(splits)
    split_corner, split = least_split(splits)
    log(f"size column: worst RSEL-to-split {worst:.1f} ps at {corner}; RSEL-to-SAE delay {delay} ps; "
        f"least split there {split:.1f} mV at {split_corner}")

    doc = {
        "cell": "column",
        "generated_by": f"conserve size column --rows {rows} --bits {bits}",
        "rows": rows, "bits": bits,
        "senseamp": {"devices": chosen},
        "candidates": records,
        "offset": {"corner": "tt_27", "samples": len(samples), "seeds": f"{seeds[0]} to {seeds[-1]}",
                   "mean_mv": round(found["mean"], 3), "sigma_mv": round(found["sigma"], 3)},
        "split_target_mv": round(target, 2),
        "read": {name: {k: [round(v, 2) for v in values] for k, values in t.items()} for name, t in times.items()},
        "rsel_to_sae_ps": delay,
        "delay_margin": MARGIN,
        "worst_read": {"corner": corner, "ps": round(worst, 2)},
        "predicted": {"bitline_split_mv": {"figure": round(split, 2), "corner": split_corner,
                                           "at_rsel_to_sae_ps": delay}},
    }
    log(f"size column: the sense amplifier's part took {runs} ngspice runs")
    return doc, runs


MISMATCH_LIB = "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib"
KIT_MISMATCH = ("delvto_mm", "factuo_mm", "dw_mm", "dl_mm")


def kit_mismatch(pdk_root: str | Path | None = None) -> dict:
    """The kit's mismatch parameters of sg13g2_lv_nmos: {"delvto_mm": V um, "factuo_mm": um, "dw_mm": m,
    "dl_mm": m}. Its models draw delvto and factuo with sigma param / sqrt(W L) (W L in um2) and W and L
    with the absolute sigma dw_mm and dl_mm."""
    import os
    import re

    root = Path(pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk"))
    path = root / MISMATCH_LIB
    try:
        text = path.read_text()
    except OSError as error:
        raise SpecError(f"cannot read the kit's mismatch parameters {path}: {error.strerror or error}") from None
    found = {}
    for name in KIT_MISMATCH:
        match = re.search(rf"^\.param\s+sg13g2_lv_nmos_{name}\s*=\s*([0-9.eE+-]+)\s*$", text, re.M)
        if not match:
            raise SpecError(f"{path} gives no sg13g2_lv_nmos_{name}")
        found[name] = float(match[1])
    return found


def overdrive_v(devices: dict, corner, work: Path) -> float:
    """VGS - VTH of M1 at the start of a decision: gate at the corner's supply, drain 50 mV, from
    ngspice's operating point of the kit's device (its vgt)."""
    w, l = devices["M1"]["w"], devices["M1"]["l"]
    deck = Path(work) / "overdrive.sp"
    deck.parent.mkdir(parents=True, exist_ok=True)
    deck.write_text("* overdrive of the input pair at the start of a decision\n"
                    "vg g 0 {vdd}\nvd d 0 0.05\n"
                    f"xm1 d g 0 0 sg13_lv_nmos w={w:.3f}u l={l:.3f}u ng=1 m=1\n"
                    ".control\nop\nlet vgt = @n.xm1.nsg13_lv_nmos[vgt]\nprint vgt\n.endc\n")
    values = sim.run_point("overdrive", corner, None, ROOT / "build/netlist", Path(work) / f"overdrive_{corner.name}",
                           deck=deck)
    found = values.get("vgt")
    if not found or not math.isfinite(found[-1]) or found[-1] <= 0:
        raise sim.SimError(f"the overdrive run at {corner.name} printed no positive vgt; see {work}")
    return found[-1]


def pelgrom_sigma_mv(devices: dict, vgt_v: float, pdk_root: str | Path | None = None) -> float:
    """sigma of the input pair's offset from the kit's mismatch parameters, in mV.

    A decision starts with M1 and M2 in the linear region (gates at the precharged bitlines,
    drains near ground), where I = beta (Vgt - Vds / 2) Vds. A current mismatch dbeta / beta
    is then undone by an input difference of Vgt dbeta / beta, so for the pair

        sigma = sqrt(2) sqrt(A_VT^2 / (W L) + Vgt^2 (A_U^2 / (W L) + (dW / W)^2 + (dL / L)^2))

    with A_VT = delvto_mm, A_U = factuo_mm, dW = dw_mm and dL = dl_mm of the kit. The load,
    the enable and the logic on X1 and X2 add to the measured offset and are left out."""
    kit = kit_mismatch(pdk_root)
    if not (isinstance(vgt_v, (int, float)) and math.isfinite(vgt_v) and vgt_v > 0):
        raise SpecError(f"overdrive {vgt_v!r} V is not a positive number")
    w, l = devices["M1"]["w"], devices["M1"]["l"]
    area = w * l
    vt = kit["delvto_mm"] ** 2 / area
    beta = kit["factuo_mm"] ** 2 / area + (kit["dw_mm"] * 1e6 / w) ** 2 + (kit["dl_mm"] * 1e6 / l) ** 2
    return math.sqrt(2) * math.sqrt(vt + vgt_v ** 2 * beta) * 1000

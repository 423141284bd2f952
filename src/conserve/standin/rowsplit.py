"""Energy of one row-pair write, split by the part of rowpair_za that draws it from VDD."""

from __future__ import annotations

import concurrent.futures
import math
from pathlib import Path

from .. import benchparams, sim, spec as specmod
from ..netlist import periphery
from .energy import CELLS, DIODES, ROOT, SIZES, SPEC, StandinError, ramp_ns, stop_ns

RUNS = ROOT / "build/runs/rowpair_split"
COLS = 16

# Supply of each part: devices whose VDD pins move to it. Every other device stays on LOGIC.
PARTS = {"header": ("PH",), "clamp": ("NCL",), "top": ("PTU0", "PTU1"), "ws": ("PS20", "PS21"),
         "plate": ("PCS",)}
LOGIC = "logic"
# Zero-volt sources in series with the devices that take charge out of VR: the word line's
# first step (PFD of row 0) and the share capacitor's switch
TAPS = {"wwl_vr": ("PFD0", "VFD"), "share": ("PSW", "VSH")}
PATTERNS = {"e10": (1, 0), "e00": (0, 0)}
END_LIMIT_MV = 1.0
FIGURES = ("total", *PARTS, LOGIC, *TAPS, "blb", "vr_low")


def split_subckt(sizes: dict) -> str:
    """rowpair_za with the VDD pins of each part on its own port, and taps on PFD0 and PSW."""
    ports, devices = periphery.CELLS["rowpair_za"]
    table = sizes["cells"]["rowpair_za"]
    supply = {name: part.upper() for part, names in PARTS.items() for name in names}
    missing = sorted(set(supply) - set(devices))
    if missing:
        raise StandinError(f"rowpair_za has no device {', '.join(missing)}")
    lines = [f".subckt rowpair_split {ports} {' '.join(p.upper() for p in (*PARTS, LOGIC))}"]
    for tap, (device, source) in TAPS.items():
        lines.append(f"{source} VR VR_{tap} 0")
    for name, (d, g, s, b, model, key) in devices.items():
        rail = supply.get(name, LOGIC.upper())
        d, g, s = (rail if node == "VDD" else node for node in (d, g, s))
        for tap, (device, _) in TAPS.items():
            if name == device:
                d, s = (f"VR_{tap}" if node == "VR" else node for node in (d, s))
        size = table[key]
        lines.append(f"X{name} {d} {g} {s} {b} {model} w={size['w']:.3f}u l={size['l']:.3f}u ng=1 m=1")
    lines.append(".ends rowpair_split")
    return "\n".join(lines) + "\n"


def deck(sizes: dict, write: dict, cell: Path, well: dict, pattern: str, step_ps: float = 10) -> str:
    """Row 0 of the pair writes a word of pattern (e10 or e00); row 1 holds a checkerboard."""
    stored, written = PATTERNS[pattern]
    ramp = ramp_ns(write)
    up, down = 0.4, 0.4 + write["pulse_ns"]
    end = down + 3.5
    parts = (*PARTS, LOGIC)
    lines = [f"* rowpair_split {pattern}: energy of one write of row 0, split by part of the row pair",
             benchparams.params(write).rstrip(), f".include {DIODES}", f".include {cell}",
             periphery.render("ctlbuf", sizes, "sizes", "conserve bench rowpair_split").rstrip(), split_subckt(sizes).rstrip(),
             ".option noinit", ".option pivrel=1e-8 pivtol=1e-16", ".csparam vsup={vdd}", "",
             "vsupply VDD 0 {vdd}", *[f"v{part} VDD {part.upper()} 0" for part in parts], "vctl VCTL 0 {vdd}",
             f"vwsel WSEL_IN 0 pwl(0 0 {up}n 0 {up + ramp:.6g}n {{vdd}} {down}n {{vdd}} {down + ramp:.6g}n 0)",
             "xbwsel WSEL_IN WSEL0 VCTL 0 ctlbuf",
             f"xpair WSEL0 0 0 0 WWL0 WS0 RWL0 WWL1 WS1 RWL1 VR VDD 0 {' '.join(p.upper() for p in parts)} rowpair_split",
             f"xwell VR 0 ddnwpsub w={well['w']}u l={well['l']}u mf={well['count']}",
             "vbl BL 0 {vdd}", f"vblb BLB 0 {'{vdd}' if not written else 0}"]
    for c in range(COLS):
        lines += [f"xr0c{c} BL BLB RWL0 WWL0 WS0 VR 0 za8t", f"xr1c{c} BL BL RWL1 WWL1 WS1 VR 0 za8t",
                  f".ic v(xr0c{c}.q)={'{vdd}' if stored else '0'} v(xr0c{c}.qb)={'0' if stored else '{vdd}'}",
                  f".ic v(xr1c{c}.q)={'{vdd}' if c % 2 else '0'} v(xr1c{c}.qb)={'0' if c % 2 else '{vdd}'}"]
    span = f"from=0.3n to={end:.6g}n"
    lines += [".control", "save i(vsupply) " + " ".join(f"i(v{p})" for p in parts)
              + " " + " ".join(f"i(v.xpair.{source.lower()})" for _, source in TAPS.values()) + " i(vblb) v(VR)",
              f"tran {step_ps:g}p {stop_ns(end + 0.05, step_ps):.6g}n 0 {step_ps:g}p",
              f"meas tran q_total integ i(vsupply) {span}", "let total = -q_total * vsup * 1e15", "print total"]
    for part in parts:
        lines += [f"meas tran q_{part} integ i(v{part}) {span}", f"let {part} = q_{part} * vsup * 1e15", f"print {part}"]
    for tap, (_, source) in TAPS.items():
        lines += [f"meas tran q_{tap} integ i(v.xpair.{source.lower()}) {span}",
                  f"let {tap} = q_{tap} * vsup * 1e15", f"print {tap}"]
    lines += [f"meas tran q_blb integ i(vblb) {span}", "let blb = -q_blb * vsup * 1e15", "print blb",
              f"meas tran vr_low min v(VR) {span}", "print vr_low",
              f"meas tran vr_end find v(VR) at={end:.6g}n", "let end_mv = (vsup - vr_end) * 1000", "print end_mv",
              "let errors = 0"]
    for c in range(COLS):
        lines += [f"if v(xr0c{c}.q)[length(time) - 1] {'ge' if written == 0 else 'le'} v(xr0c{c}.qb)[length(time) - 1]",
                  "  let errors = errors + 1", "end"]
    lines += ["print errors", ".endc"]
    return "\n".join(lines) + "\n"


def run(corner, pattern: str, sizes: dict, write: dict, cell: Path, well: dict, folder: Path) -> dict:
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "deck.sp"
    path.write_text(deck(sizes, write, cell, well, pattern))
    values = sim.run_point("rowpair_split", corner, None, ROOT / "build/netlist", folder, deck=path)
    found = {}
    for key in (*FIGURES, "end_mv", "errors"):
        value = values.get(key)
        if not value or not all(math.isfinite(v) for v in value):
            raise StandinError(f"rowpair_split {pattern} at {corner.name} printed no {key}; see {folder}/run.log")
        found[key] = value[-1]
    if found["errors"]:
        raise StandinError(f"rowpair_split {pattern} at {corner.name}: {found['errors']:g} cells of row 0 ended in the "
                           f"wrong state; see {folder}/run.log")
    if found["end_mv"] > END_LIMIT_MV:
        raise StandinError(f"rowpair_split {pattern} at {corner.name}: VR is {found['end_mv']:.3g} mV below VDD at the "
                           f"end of the window, so the window misses part of the restore; see {folder}/run.log")
    return {key: found[key] for key in FIGURES}


def sweep(corners: list, jobs: int = 2, sizes_path: Path = SIZES, spec_path: Path = SPEC, cells_dir: Path = CELLS,
          runs: Path = RUNS) -> list:
    """[(corner, {pattern: figures})] in the order of corners."""
    sizes = periphery.read_sizes(sizes_path)
    write = specmod.load(spec_path).write
    cell = Path(cells_dir) / "za8t.spice"
    if not cell.is_file():
        raise StandinError(f"extracted cell {cell} is missing: run signoff extract signoff/za16x16.toml za8t ref6t")
    well = sizes["nwell"]["za8t"]
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = [(corner, pattern, pool.submit(run, corner, pattern, sizes, write, cell.resolve(), well,
                                                 Path(runs) / f"{corner.name}_{pattern}"))
                   for corner in corners for pattern in PATTERNS]
        table = {corner.name: (corner, {}) for corner in corners}
        for corner, pattern, future in futures:
            table[corner.name][1][pattern] = future.result()
    return list(table.values())


def format_table(table: list) -> str:
    lines = ["corner  write  " + "  ".join(FIGURES)]
    for corner, patterns in table:
        for pattern, figures in patterns.items():
            lines.append(f"{corner.name}  {pattern}  " + "  ".join(f"{figures[key]:.4g}" for key in FIGURES))
    return "\n".join(lines)

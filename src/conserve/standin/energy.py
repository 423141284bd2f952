"""Write energies of both 16x16 tiles, as schematic stand-ins around the extracted cells."""

from __future__ import annotations

import concurrent.futures
import dataclasses
import math
import re
from pathlib import Path

import jinja2

from .. import benchparams, sim, spec as specmod
from ..netlist import periphery, write_atomic
from ..spec import SpecError

ROOT = Path(__file__).resolve().parents[3]
SIZES = ROOT / "sizes/periphery.json"
SPEC = ROOT / "spec/za8t.toml"
CELLS = ROOT / "build/extracted"
OUT = ROOT / "build/benches/energy_standin"
RUNS = ROOT / "build/runs/energy_standin"
DIODES = sim.MODELS / "diodes.lib"
GENERATOR = "conserve bench energy_standin"

ROWS = COLS = 16
TILES = ("za16x16", "ref6t16x16")
LEAF = {"za16x16": "za8t", "ref6t16x16": "ref6t"}
SHORT = {"za16x16": "za", "ref6t16x16": "ref"}
ASSISTS = ("none", "held", "recycle")

# Writes of row 0: (figure, stored before, written)
WRITES = {
    "zero": (("e10", 1, 0), ("e00", 0, 0)),
    "table": (("e01", 0, 1), ("e11", 1, 1), ("e10", 1, 0), ("e00", 0, 0)),
}
# Supplies of the tile's parts, each joined to the measured VDD through an ammeter
PARTS = {"pullup": "VPU", "ctl": "VCTL", "row": "VROW", "col": "VCOL"}
RESTORE_LIMIT_MV = 1.0
# Order checks, each at least 0 ps: figure and what a negative value means
ORDER = {
    "hold_ps": "PCH rises before WWL has fallen (case C1)",
    "ws_lead_ps": "WWL rises before WS has fallen",
    "ws_lag_ps": "WS rises before WWL has fallen",
}

# Sparse's default pivot thresholds fail both kinds of deck at the cold corners. The energy deck
# reorders into four times the fill-in and ss_m40 runs five times slower; the recycle timing
# deck's operating point at ss_m40 turns to NaN in the first Newton step and every homotopy
# after it fails the same way. A loose threshold keeps the first order.
PIVOT_OPTIONS = ".option pivrel=1e-8 pivtol=1e-16"

# The held reference draws from VDD the positive part of its source current. Trapezoidal
# integration leaves a step-to-step ringing in that current, which the rectifier turns into
# hundreds of fJ; Gear integration has none. Both tiles take it, so that the ratio compares like with like.
HELD_OPTIONS = ".option method=gear"


@dataclasses.dataclass(frozen=True)
class Protocol:
    """Ordering delays of one write, ns. Every edge is a linear ramp of t_edge / 0.8."""
    start: float = 0.3      # first WE edge
    step: float = 0.2       # WE to PCH_B, PCH_B to WSEL, and PCH_B to WE at the end
    hold: float = 0.5       # WSEL falls to PCH_B falls; WWL has fallen well before
    restore: float = 2.0    # PCH_B falls to the end of the window
    gap: float = 0.5        # between windows; the table's DIN edge falls here
    din_at: float = 0.1     # DIN edge, after the end of the window before it


class StandinError(SpecError):
    """A run of the stand-in that can't be used; one line."""


@dataclasses.dataclass(frozen=True)
class Setup:
    assist: str
    folder: Path
    periphery: Path
    tiles: dict
    assist_file: Path
    cells: dict
    write: dict
    sizes: dict


# ---- inputs and generated subcircuits --------------------------------------------

def assist_choice(word: str) -> tuple[str, Path | None]:
    """(name, file) of --assist: none, held, recycle, or a SPICE file that defines `assist VR EN VDD VSS`."""
    if word in ASSISTS:
        return word, None
    path = Path(word)
    if not path.is_file():
        raise StandinError(f"unknown assist {word!r}: none, held, recycle, or a SPICE file that defines "
                           ".subckt assist VR EN VDD VSS")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise StandinError(f"cannot read assist file {path}: {error}") from None
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == "assist":
            ports = [w for w in words[2:] if "=" not in w]
            if len(ports) != 4:
                raise StandinError(f"assist file {path}: .subckt assist has {len(ports)} ports, needs VR EN VDD VSS")
            return f"file_{path.stem}", path.resolve()
    raise StandinError(f"assist file {path} defines no .subckt assist VR EN VDD VSS")


def tile_ports(tile: str) -> str:
    return " ".join([f"WSEL{r}" for r in range(ROWS)] + [f"RSEL{r}" for r in range(ROWS)] + ["PCH_B", "WE", "SAE"]
                    + [f"DIN{c}" for c in range(COLS)] + ["VDD"] + list(PARTS.values()) + ["VSS"])


def _templates() -> jinja2.Environment:
    return jinja2.Environment(loader=jinja2.PackageLoader("conserve.standin", "templates"),
                              undefined=jinja2.StrictUndefined, keep_trailing_newline=True)


def prepare(assist: str = "none", sizes_path: Path = SIZES, spec_path: Path = SPEC, cells_dir: Path = CELLS,
            out: Path = OUT) -> Setup:
    """Check every input, then write the periphery, both tiles and the assist stand-in under out."""
    name, assist_file = assist_choice(assist)
    sizes = periphery.read_sizes(sizes_path)
    write = specmod.load(spec_path).write
    cells = {}
    for tile, leaf in LEAF.items():
        path = Path(cells_dir) / f"{leaf}.spice"
        if not path.is_file():
            raise StandinError(f"extracted cell {path} is missing: run signoff extract signoff/za16x16.toml za8t ref6t")
        if not re.search(rf"^\.subckt {leaf} ", path.read_text(), re.M | re.I):
            raise StandinError(f"{path} holds no .subckt {leaf}")
        cells[tile] = path.resolve()
    if not DIODES.is_file():
        raise StandinError(f"the kit ihp-sg13g2 is not under PDK_ROOT: no file {DIODES}")

    sizes_path = Path(sizes_path)
    source = str(sizes_path.resolve().relative_to(ROOT)) if sizes_path.resolve().is_relative_to(ROOT) else str(sizes_path)
    text = "".join(periphery.render(cell, sizes, source, GENERATOR) for cell in periphery.CELLS if cell != "header")
    env = _templates()
    tiles = {}
    for tile, leaf in LEAF.items():
        tiles[tile] = env.get_template(f"{tile}_standin.spice.j2").render(
            generator=GENERATOR, ports=tile_ports(tile), rows=range(ROWS), columns=range(COLS),
            pairs=range(ROWS // 2), well=sizes["nwell"][leaf], recycle=name == "recycle")
    if name in ("none", "recycle"):
        assist_text = periphery.render("header", sizes, source, GENERATOR)
    elif name == "held":
        assist_text = env.get_template("assist_held.spice.j2").render(generator=GENERATOR)
    else:
        assist_text = None

    out = Path(out)
    write_atomic(out / "periphery.spice", text)
    for tile, body in tiles.items():
        write_atomic(out / f"{tile}_standin.spice", body)
    if assist_text is not None:
        assist_file = out / f"assist_{name}.spice"
        write_atomic(assist_file, assist_text)
    return Setup(name, out, (out / "periphery.spice").resolve(),
                 {tile: (out / f"{tile}_standin.spice").resolve() for tile in TILES},
                 Path(assist_file).resolve(), cells, write, sizes)


# ---- timeline ----------------------------------------------------------------------

def ramp_ns(write: dict) -> float:
    return write["edge_ps"] / 0.8 / 1000


def windows(kind: str, wsel_ns: float, protocol: Protocol = Protocol()) -> list[dict]:
    """Edge times (ns) of each write of a run."""
    found, base = [], protocol.start
    for figure, before, after in WRITES[kind]:
        edges = dict(figure=figure, before=before, after=after, we_up=base, pch_up=base + protocol.step,
                     wsel_up=base + 2 * protocol.step)
        edges["wsel_down"] = edges["wsel_up"] + wsel_ns
        edges["pch_down"] = edges["wsel_down"] + protocol.hold
        edges["we_down"] = edges["pch_down"] + protocol.step
        edges["end"] = edges["pch_down"] + protocol.restore
        found.append(edges)
        base = edges["end"] + protocol.gap
    return found


def pwl(start: int, edges: list, ramp: float) -> str:
    """A pwl of levels 0 and 1 (times vdd) from a start level and [(time ns, new level)]."""
    points, level = [("0", start)], start
    for time, new in edges:
        points += [(f"{time:.6g}n", level), (f"{time + ramp:.6g}n", new)]
        level = new
    return " ".join(f"{t} {{{v}*vdd}}" if v else f"{t} 0" for t, v in points)


def stop_ns(after_ns: float, step_ps: float) -> float:
    """A stop time past after_ns that lies half a step off the step grid.

    A stop on an exact multiple of the max step can leave a last step of a few yoctoseconds,
    which ngspice rejects as a timestep too small.
    """
    step = step_ps / 1000
    return (math.ceil(after_ns / step) + 0.5) * step


def background(row: int, column: int) -> int:
    return (row + column) % 2


# ---- decks -------------------------------------------------------------------------

def _includes(setup: Setup, tile: str) -> list[str]:
    lines = [benchparams.params(setup.write).rstrip(), f".include {DIODES}", f".include {setup.cells[tile]}",
             f".include {setup.periphery}"]
    if tile == "za16x16":
        lines.append(f".include {setup.assist_file}")
    return lines


def edge_lines(line: str) -> list[str]:
    """Control lines that print the word line's top level and its 10-90 % edges.

    The falling edge is the last one: the recycle driver's WWL can sag below 90 % between its
    two steps, and the first fall through 90 % then lies mid-pulse.
    """
    return [f"meas tran line_top max v({line})", "let line_low = 0.1 * line_top", "let line_high = 0.9 * line_top",
            f"meas tran r10 when v({line})=$&line_low rise=1", f"meas tran r90 when v({line})=$&line_high rise=1",
            f"meas tran f90 when v({line})=$&line_high fall=LAST", f"meas tran f10 when v({line})=$&line_low fall=LAST",
            "print line_top",
            "let edge_rise_ps = (r90 - r10) * 1e12", "let edge_fall_ps = (f10 - f90) * 1e12",
            "print edge_rise_ps", "print edge_fall_ps"]


def timing_deck(setup: Setup, tile: str, step_ps: float) -> str:
    """Row 0's driver with its 16 cells; prints WSEL-to-word-line delays at half supply."""
    ramp = ramp_ns(setup.write)
    up, down = 0.3, 0.3 + setup.write["pulse_ns"]
    line = "wwl" if tile == "za16x16" else "wl"
    lines = [f"* energy_standin timing of {tile}: row 0's driver and cells", *_includes(setup, tile),
             ".option noinit", PIVOT_OPTIONS, "vsupply VDD 0 {vdd}",
             f"vwsel WSEL_IN 0 pwl({pwl(0, [(up, 1), (down, 0)], ramp)})",
             "xbwsel WSEL_IN wsel VDD 0 ctlbuf", "xbrsel 0 rsel VDD 0 ctlbuf"]
    if tile == "za16x16" and setup.assist == "recycle":
        well = setup.sizes["nwell"]["za8t"]
        lines += ["xpair wsel 0 rsel 0 wwl ws rwl wwl1 ws1 rwl1 vr VDD 0 rowpair_za",
                  f"xwell vr 0 ddnwpsub w={well['w']}u l={well['l']}u mf={well['count']}"]
        lines += [f"xc{c} VDD VDD rwl wwl ws vr 0 za8t" for c in range(COLS)]
        lines += [f"xn{c} VDD VDD rwl1 wwl1 ws1 vr 0 za8t" for c in range(COLS)]
    elif tile == "za16x16":
        lines += ["xrow wsel rsel wwl ws rwl wenb VDD 0 rowdrv_za", "xen wenb VDD en VDD 0 nand2"]
        lines += [f"xc{c} VDD VDD rwl wwl ws VDD 0 za8t" for c in range(COLS)]
    else:
        lines += ["xrow wsel rsel wl VDD 0 rowdrv_6t"]
        lines += [f"xc{c} VDD VDD wl VDD 0 ref6t" for c in range(COLS)]
    lines += [f".ic v(xc{c}.q)={{vdd}} v(xc{c}.qb)=0" for c in range(COLS)]
    if tile == "za16x16" and setup.assist == "recycle":
        lines += [f".ic v(xn{c}.q)={'{vdd}' if c % 2 else '0'} v(xn{c}.qb)={'0' if c % 2 else '{vdd}'}"
                  for c in range(COLS)]
    lines += [".csparam half={vdd/2}", ".csparam low={0.1*vdd}", ".csparam high={0.9*vdd}", ".control",
              f"save v(wsel_in) v({line})" + (" v(ws)" if tile == "za16x16" else ""),
              f"tran {step_ps:g}p {stop_ns(down + 1.5, step_ps):.6g}n 0 {step_ps:g}p",
              "meas tran in_up when v(wsel_in)=$&half rise=1", "meas tran in_down when v(wsel_in)=$&half fall=1",
              f"meas tran line_up when v({line})=$&half rise=1", f"meas tran line_down when v({line})=$&half fall=1",
              "let rise_ps = (line_up - in_up) * 1e12", "let fall_ps = (line_down - in_down) * 1e12",
              "print rise_ps", "print fall_ps",
              *edge_lines(line)]
    if tile == "za16x16":
        lines += ["meas tran ws_down when v(ws)=$&half fall=1", "meas tran ws_up when v(ws)=$&half rise=1",
                  "let ws_lead_ps = (line_up - ws_down) * 1e12", "let ws_lag_ps = (ws_up - line_down) * 1e12",
                  "print ws_lead_ps", "print ws_lag_ps",
                  "meas tran s90 when v(ws)=$&high fall=1", "meas tran s10 when v(ws)=$&low fall=1",
                  "meas tran t10 when v(ws)=$&low rise=1", "meas tran t90 when v(ws)=$&high rise=1",
                  "let ws_edge_fall_ps = (s10 - s90) * 1e12", "let ws_edge_rise_ps = (t90 - t10) * 1e12",
                  "print ws_edge_fall_ps", "print ws_edge_rise_ps"]
    lines += [".endc"]
    return "\n".join(lines) + "\n"


def energy_deck(setup: Setup, tile: str, kind: str, wsel_ns: float, step_ps: float,
                protocol: Protocol = Protocol()) -> str:
    """One run of the stand-in: the writes of kind ('zero' or 'table') on row 0 of tile."""
    ramp = ramp_ns(setup.write)
    writes = windows(kind, wsel_ns, protocol)
    stop = stop_ns(writes[-1]["end"] + 0.05, step_ps)
    line = "wwl0" if tile == "za16x16" else "wl0"
    lines = [f"* energy_standin {kind} on {tile}, assist {setup.assist}: write energies of row 0",
             *_includes(setup, tile), f".include {setup.tiles[tile]}", ".option noinit", PIVOT_OPTIONS,
             *([HELD_OPTIONS] if setup.assist == "held" else []),
             f".csparam vsup={{vdd}}", ".csparam half={vdd/2}", "",
             "* measured supply, and ammeters on the parts' share of it",
             "vsupply VDD 0 {vdd}", *[f"v{part} VDD {port} 0" for part, port in PARTS.items()], "",
             "* bench inputs"]
    lines.append(f"vwe WE_IN 0 pwl({pwl(0, [(w[k], v) for w in writes for k, v in (('we_up', 1), ('we_down', 0))], ramp)})")
    lines.append(f"vpch PCH_B_IN 0 pwl({pwl(0, [(w[k], v) for w in writes for k, v in (('pch_up', 1), ('pch_down', 0))], ramp)})")
    lines.append(f"vwsel WSEL0_IN 0 pwl({pwl(0, [(w[k], v) for w in writes for k, v in (('wsel_up', 1), ('wsel_down', 0))], ramp)})")

    # DIN follows the written word; it changes only in the gaps between windows
    din_edges, level = [], writes[0]["after"]
    for before, write in zip(writes, writes[1:]):
        if write["after"] != level:
            din_edges.append((before["end"] + protocol.din_at, write["after"]))
            level = write["after"]
    if din_edges or writes[0]["after"]:
        lines.append(f"vdin DIN_IN 0 pwl({pwl(writes[0]['after'], din_edges, ramp)})")
        din = "DIN_IN"
    else:
        din = "0"
    ports = [("WSEL0_IN" if r == 0 else "0") for r in range(ROWS)] + ["0"] * ROWS + ["PCH_B_IN", "WE_IN", "0"]
    ports += [din] * COLS + ["VDD"] + list(PARTS.values()) + ["0"]
    lines += ["", f"xtile {' '.join(ports)} {tile}_standin", "", "* stored states"]
    for r in range(ROWS):
        for c in range(COLS):
            state = writes[0]["before"] if r == 0 else background(r, c)
            lines.append(f".ic v(xtile.xr{r}c{c}.q)={'{vdd}' if state else '0'} "
                         f"v(xtile.xr{r}c{c}.qb)={'0' if state else '{vdd}'}")

    saves = ["i(vsupply)", *[f"i(v{part})" for part in PARTS], f"v(xtile.{line})", "v(xtile.pch)"]
    saves += [f"v(xtile.{node}{c})" for c in range(COLS) for node in ("bl", "blb", "pcb")]
    saves += [f"v(xtile.xr{r}c{c}.{node})" for r in range(ROWS) for c in range(COLS) for node in ("q", "qb")]
    if tile == "za16x16":
        saves += ["v(xtile.ws0)", "v(xtile.vr0)"]
    control = ["", ".control", "save " + " ".join(saves), f"tran {step_ps:g}p {stop:.6g}n 0 {step_ps:g}p", "",
               "* energy of each window, fJ"]
    for w in writes:
        span = f"from={w['we_up']:.6g}n to={w['end']:.6g}n"
        control += [f"meas tran q_{w['figure']} integ i(vsupply) {span}",
                    f"let {w['figure']} = -q_{w['figure']} * vsup * 1e15", f"print {w['figure']}"]
        for part in PARTS:
            control += [f"meas tran q_{w['figure']}_{part} integ i(v{part}) {span}",
                        f"let {w['figure']}_{part} = q_{w['figure']}_{part} * vsup * 1e15",
                        f"print {w['figure']}_{part}"]
    if tile == "za16x16":
        control += ["", "* lowest level of the written pair's supply in each window, V"]
        for w in writes:
            control += [f"meas tran {w['figure']}_vr min v(xtile.vr0) from={w['we_up']:.6g}n to={w['pch_down']:.6g}n",
                        f"print {w['figure']}_vr"]
    if din_edges:
        first = next(i for i, w in enumerate(writes) if i and w["after"] != writes[i - 1]["after"])
        control += [f"meas tran q_din integ i(vsupply) from={writes[first - 1]['end']:.6g}n "
                    f"to={writes[first]['we_up']:.6g}n", "let din_gap = -q_din * vsup * 1e15", "print din_gap"]

    control += ["", "* word line pulse, WS order and precharge hold (case C1)",
                "let pulse_err_ps = 0", "let hold_ps = 1", "let ws_lead_ps = 1", "let ws_lag_ps = 1"]
    for k, _ in enumerate(writes, 1):
        control += [f"meas tran wr{k} when v(xtile.{line})=$&half rise={k}",
                    f"meas tran wf{k} when v(xtile.{line})=$&half fall={k}",
                    f"meas tran pr{k} when v(xtile.pch)=$&half rise={k}",
                    f"let err = abs((wf{k} - wr{k}) * 1e12 - {setup.write['pulse_ns'] * 1000:g})",
                    "if err gt pulse_err_ps", "  let pulse_err_ps = err", "end",
                    f"let lag = pr{k} - wf{k}", "if lag lt hold_ps", "  let hold_ps = lag", "end"]
        if tile == "za16x16":
            control += [f"meas tran sf{k} when v(xtile.ws0)=$&half fall={k}",
                        f"meas tran sr{k} when v(xtile.ws0)=$&half rise={k}",
                        f"let lead = wr{k} - sf{k}", "if lead lt ws_lead_ps", "  let ws_lead_ps = lead", "end",
                        f"let lag = sr{k} - wf{k}", "if lag lt ws_lag_ps", "  let ws_lag_ps = lag", "end"]
    control += ["let hold_ps = hold_ps * 1e12", "print pulse_err_ps", "print hold_ps"]
    if tile == "za16x16":
        control += ["let ws_lead_ps = ws_lead_ps * 1e12", "let ws_lag_ps = ws_lag_ps * 1e12",
                    "print ws_lead_ps", "print ws_lag_ps"]

    control += ["", "* bitlines restored at the end of each window", "let restore = 0"]
    for k, w in enumerate(writes, 1):
        for c in range(COLS):
            for node in ("bl", "blb"):
                name = f"r{k}_{node}{c}"
                control += [f"meas tran {name} find v(xtile.{node}{c}) at={w['end']:.6g}n",
                            f"if vsup - {name} gt restore", f"  let restore = vsup - {name}", "end"]
    control += ["let restore_mv = restore * 1000", "print restore_mv"]

    control += ["", "* written word after each window, then every cell at the end", "let errors = 0"]
    for k, w in enumerate(writes, 1):
        for c in range(COLS):
            name = f"s{k}_{c}"
            control += [f"meas tran {name}q find v(xtile.xr0c{c}.q) at={w['end']:.6g}n",
                        f"meas tran {name}b find v(xtile.xr0c{c}.qb) at={w['end']:.6g}n",
                        f"if {name}q {'le' if w['after'] else 'ge'} {name}b", "  let errors = errors + 1", "end"]
    control.append("let last = length(time) - 1")
    for r in range(ROWS):
        for c in range(COLS):
            state = writes[-1]["after"] if r == 0 else background(r, c)
            control += [f"if v(xtile.xr{r}c{c}.q)[last] {'le' if state else 'ge'} v(xtile.xr{r}c{c}.qb)[last]",
                        "  let errors = errors + 1", "end"]
    control.append("print errors")

    if tile == "za16x16" and kind == "zero":
        control += ["", "* largest swing of the pull-up gates and the bitlines of the columns writing 0",
                    "let still_pcb = 0", "let still_bl = 0"]
        for c in range(COLS):
            for node, worst in (("pcb", "still_pcb"), ("bl", "still_bl"), ("blb", "still_bl")):
                control += [f"meas tran pp_{node}{c} pp v(xtile.{node}{c}) from=0 to={stop:.6g}n",
                            f"if pp_{node}{c} gt {worst}", f"  let {worst} = pp_{node}{c}", "end"]
        control += ["let still_pcb_mv = still_pcb * 1000", "let still_bl_mv = still_bl * 1000",
                    "print still_pcb_mv", "print still_bl_mv"]
    control += ["rusage all", ".endc"]
    return "\n".join(lines + control) + "\n"


def blcap_deck(setup: Setup) -> str:
    """One 6T column with the pull-ups off; BL ramped from 0 to VDD by the bench. Prints C_BL."""
    tile = "ref6t16x16"
    lines = [f"* energy_standin bitline capacitance of one {tile} column", *_includes(setup, tile),
             ".option noinit", ".csparam vsup={vdd}", "vsupply VDD 0 {vdd}",
             "vbl BL 0 pwl(0 0 0.2n 0 2.2n {vdd})", "vblb BLB 0 {vdd}",
             "xpu BL BLB pcb VDD pullup", "xgate 0 0 VDD pcb VDD 0 colgate", "xdrv BL BLB 0 0 pcb VDD 0 wdriver_6t"]
    lines += [f"xr{r} BL BLB 0 VDD 0 ref6t" for r in range(ROWS)]
    lines += [f".ic v(xr{r}.q)={'{vdd}' if r and background(r, 0) else '0'} "
              f"v(xr{r}.qb)={'0' if r and background(r, 0) else '{vdd}'}" for r in range(ROWS)]
    lines += [".control", "save i(vbl)", f"tran 5p {stop_ns(3, 5):.6g}n 0 5p", "meas tran q_bl integ i(vbl) from=0 to=3n",
              "let c_bl_ff = -q_bl / vsup * 1e15", "print c_bl_ff", ".endc"]
    return "\n".join(lines) + "\n"


# ---- runs --------------------------------------------------------------------------

def _run(name: str, text: str, corner, folder: Path, needed: tuple) -> dict:
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "deck.sp"
    deck.write_text(text)
    values = sim.run_point(name, corner, None, ROOT / "build/netlist", folder, deck=deck)
    found = {}
    for key in needed:
        value = values.get(key.lower())
        if not value or not all(math.isfinite(v) for v in value):
            raise StandinError(f"{name} at {corner.name} printed no {key}; see {folder}/run.log")
        found[key] = value[-1]
    return found


def check_order(found: dict, where: str, folder: Path) -> None:
    """Fail on the first order figure of ORDER in found that is below 0 ps or not a number."""
    for key, meaning in ORDER.items():
        if key in found and not found[key] >= 0:
            raise StandinError(f"{where}: {key} = {found[key]:.4g} ps, {meaning}; see {folder}/run.log")


def cost(folder: Path) -> dict:
    """ngspice's own times of a run (its analysis time is CPU time)."""
    text = (folder / "run.log").read_text()
    found = {}
    for key, label in (("cpu_s", "Total analysis time (seconds)"), ("wall_s", "Total elapsed time (seconds)"),
                       ("points", "Transient timepoints")):
        match = re.search(rf"^{re.escape(label)}\s*=\s*([0-9.eE+-]+)", text, re.M)
        if not match:
            raise StandinError(f"no '{label}' in {folder}/run.log")
        found[key] = float(match[1])
    return found


def _timing(setup: Setup, corner, base: Path, tile: str, step_ps: float) -> dict:
    short = SHORT[tile]
    needed = ("rise_ps", "fall_ps", "edge_rise_ps", "edge_fall_ps", "line_top")
    if tile == "za16x16":
        needed += ("ws_lead_ps", "ws_lag_ps", "ws_edge_rise_ps", "ws_edge_fall_ps")
    folder = base / f"{short}_timing"
    timing = _run(f"energy_standin_timing_{short}", timing_deck(setup, tile, min(step_ps, 10)), corner, folder, needed)
    check_order(timing, f"{tile} timing at {corner.name}", folder)
    figures = {f"{short}_wsel_ns": setup.write["pulse_ns"] + (timing["rise_ps"] - timing["fall_ps"]) / 1000,
               f"{short}_rise_ps": timing["rise_ps"], f"{short}_fall_ps": timing["fall_ps"]}
    figures.update({f"{short}_line_{key}": timing[key] for key in needed[2:] if key != "line_top"})
    figures[f"{short}_line_top_v"] = timing["line_top"]
    return figures


def _write_run(setup: Setup, corner, base: Path, tile: str, kind: str, wsel_ns: float, step_ps: float) -> dict:
    short = SHORT[tile]
    figures = [f for f, _, _ in WRITES[kind]]
    needed = figures + [f"{f}_{part}" for f in figures for part in PARTS] + ["pulse_err_ps", "hold_ps", "restore_mv", "errors"]
    needed += ["ws_lead_ps", "ws_lag_ps"] + [f"{f}_vr" for f in figures] if tile == "za16x16" else []
    needed += ["still_pcb_mv", "still_bl_mv"] if (tile, kind) == ("za16x16", "zero") else []
    needed += ["din_gap"] if kind == "table" else []
    folder = base / f"{short}_{kind}"
    found = _run(f"energy_standin_{short}_{kind}", energy_deck(setup, tile, kind, wsel_ns, step_ps),
                 corner, folder, tuple(needed))
    if found["errors"] != 0:
        raise StandinError(f"{tile} {kind} at {corner.name}: {found['errors']:g} cells ended in the wrong state; "
                           f"see {folder}/run.log")
    check_order(found, f"{tile} {kind} at {corner.name}", folder)
    if found["restore_mv"] > RESTORE_LIMIT_MV:
        raise StandinError(f"{tile} {kind} at {corner.name}: a bitline is {found['restore_mv']:.3g} mV below VDD at "
                           f"the end of its window, so the window misses part of the restore; see {folder}/run.log")

    prefix = f"{short}_" if kind == "zero" else f"{short}_t"
    result = {}
    for figure in figures:
        key = prefix + (figure[1:] if kind == "table" else figure)
        result[key] = found[figure]
        for part in PARTS:
            result[f"{key}_{part}"] = found[f"{figure}_{part}"]
        if f"{figure}_vr" in found:
            result[f"{key}_vr"] = found[f"{figure}_vr"]
        result[f"{key}_cells"] = found[figure] - sum(found[f"{figure}_{part}"] for part in PARTS)
    for key in ("pulse_err_ps", "hold_ps", "restore_mv", "ws_lead_ps", "ws_lag_ps"):
        if key in found:
            result[f"{short}_{kind}_{key}"] = found[key]
    for key in ("still_pcb_mv", "still_bl_mv"):
        if key in found:
            result[f"za_{key}"] = found[key]
    if "din_gap" in found:
        result[f"{short}_din_gap"] = found["din_gap"]
    spent = cost(folder)
    result[f"{short}_{kind}_cpu_s"] = spent["cpu_s"]
    result[f"{short}_{kind}_points"] = spent["points"]
    return result


def sweep(corners: list, assist: str = "none", step_ps: float = 20, jobs: int = 3, runs: Path = RUNS,
          **paths) -> list:
    """[(corner, figures)] in the order of corners; any failed run fails the sweep."""
    if not 0 < step_ps <= 100:
        raise StandinError("--step must lie in (0, 100] ps")
    setup = prepare(assist, **paths)
    bases = {corner.name: Path(runs) / setup.assist / corner.name for corner in corners}
    figures = {corner.name: {} for corner in corners}

    # word-line timing and the 6T bitline capacitance, then the writes, longest runs first
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        first = [(corner, pool.submit(_timing, setup, corner, bases[corner.name], tile, step_ps))
                 for corner in corners for tile in TILES]
        first += [(corner, pool.submit(lambda corner=corner: {"ref_c_bl_ff": _run(
            "energy_standin_blcap", blcap_deck(setup), corner, bases[corner.name] / "ref_blcap", ("c_bl_ff",))["c_bl_ff"]}))
            for corner in corners]
        for corner, future in first:
            figures[corner.name].update(future.result())
        writes = [(corner, pool.submit(_write_run, setup, corner, bases[corner.name], tile, kind,
                                       figures[corner.name][f"{SHORT[tile]}_wsel_ns"], step_ps))
                  for kind in ("table", "zero") for tile in TILES for corner in corners]
        for corner, future in writes:
            figures[corner.name].update(future.result())

    table = []
    for corner in corners:
        found = figures[corner.name]
        found["zero_ratio"] = (found["za_e10"] + found["za_e00"]) / (found["ref_e10"] + found["ref_e00"])
        found["ref_hand_pullup"] = COLS * found["ref_c_bl_ff"] * corner.vdd ** 2
        table.append((corner, found))
    return table


COLUMNS = ("za_e10", "za_e00", "za_t11", "za_t01", "za_t10", "za_t00",
           "ref_e10", "ref_e00", "ref_t11", "ref_t01", "ref_t10", "ref_t00", "zero_ratio",
           "ref_e00_pullup", "ref_hand_pullup", "za_zero_cpu_s", "ref_zero_cpu_s", "za_table_cpu_s", "ref_table_cpu_s")


def format_table(table: list) -> str:
    lines = ["corner  " + "  ".join(COLUMNS)]
    for corner, figures in table:
        lines.append(f"{corner.name}  " + "  ".join(f"{figures[key]:.5g}" for key in COLUMNS))
    return "\n".join(lines)


def format_values(table: list) -> str:
    return "\n".join(f"{corner.name}.{key} = {value:.6g}" for corner, figures in table for key, value in figures.items())

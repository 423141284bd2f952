"""The column periphery of both tiles (colza, col6t): sizes from the column's own targets, and the
column periphery bench.

    conserve size column --rows 16 --bits 16     (this part runs after the sense amplifier's)

The pull-up and the write driver are sized on a column of extracted cells, the periphery at
its top and the sense amplifier at its bottom. The driver comes first: the least stack width
whose WZ (BLB, and BL for col6t) falls below [column] wz_mv at the far cell within we_lead_ps of
WE at every corner. Then the pull-up: the least width that restores both bitlines to within
restore_mv of the supply within restore_ps of WE falling, at ss_125. The column gate that drives
PCB grows with the pull-up; the rest of the logic keeps small fixed sizes. The pick is then drawn
by its layout generator, extracted with `signoff extract` and run again; a width whose drawn cell
misses steps up until both targets hold. The bench runs the drawn cell.
"""

from __future__ import annotations

import concurrent.futures
import hashlib
import json
import math
import subprocess
from pathlib import Path

from .. import netlist as nl
from .. import sim
from ..spec import SpecError
from .rows import snap

# Widths tried, least first
PULLUP_W = (0.3, 0.4, 0.5, 0.6, 0.8, 1.0, 1.2, 1.5, 2.0, 2.5, 3.0)
DRIVER_W = (0.3, 0.4, 0.5, 0.6, 0.8, 1.0, 1.2, 1.5, 2.0, 2.5, 3.0)
L_UM = 0.13
FIRST_PULLUP_W = 0.5
# Equaliser against one pull-up device, and the PCB gate's devices against the pull-up
EQ_RATIO = 0.6
GATE_RATIO = 0.5
LOGIC_W = 0.3
STEP_PS = 5
# Metal2 bitline between cell taps: 0.088 ohm/sq, 0.2 um wide, one cell high (its C is in the
# extracted cells); Metal3 RWL likewise one cell wide.
RSQ = 0.088
WIRE_W_UM = 0.2
JOBS = 2


def _snap(value: float) -> float:
    return max(nl.W_MIN_UM, snap(value))


def devices_of(tile: str, pullup_w: float, driver_w: float) -> dict:
    """Sizes of colza or col6t from the pull-up's and the driver stack's widths."""
    gate_w = _snap(max(LOGIC_W, GATE_RATIO * pullup_w))
    table = {"PBL": pullup_w, "PBLB": pullup_w, "PEQ": _snap(EQ_RATIO * pullup_w),
             "PM1": LOGIC_W, "PM2": LOGIC_W, "NM1": LOGIC_W, "NM2": LOGIC_W,
             "PP1": gate_w, "PP2": gate_w, "NP1": gate_w, "NP2": gate_w,
             "NW1": driver_w, "NW2": driver_w}
    if tile == "col6t":
        table.update(PI=2 * LOGIC_W, NI=LOGIC_W, NW3=driver_w, NW4=driver_w)
    return {name: {"w": round(table[name], 3), "l": L_UM} for name in nl.TOPOLOGY[tile]}


# a cell's ports: n is its tap on the bitline, r its row
LEAF = {"colza": ("za8t", "BL{c}_{n} BLB{c}_{n} RWL{r} WWL{r} WS{r} VC{r} VSS"),
        "col6t": ("ref6t", "BL{c}_{n} BLB{c}_{n} WL{r} VC{r} VSS")}


def deck(tile: str, rows: int, cell: Path, periphery: Path, senseamp: Path, height_um: float, spec,
         din: int, columns: int = 1, write_cell: bool = False, we_on: bool = True, flip: bool = True) -> str:
    """A write on `columns` columns of `rows` cells with tile's periphery at the top and the sense
    amplifier at the bottom, both bitlines precharged. WE rises, the far cell's row is written if
    write_cell (WS falls and WWL rises we_lead later on za8t, WL on ref6t, with the cell supply at
    assist_vdd during a za8t pulse), WE falls hold_ps after the word line has started to fall, and the
    pull-up then restores the bitlines. Prints wz_ps, restore_ps, q_far_v, and the charge (fC) and
    energy (fJ) drawn from each source."""
    leaf, ports = LEAF[tile]
    write = spec.write
    column = spec.column
    r_bl = RSQ * height_um / WIRE_W_UM
    pulse_ns = write["pulse_ns"] if write_cell else 1.0
    far = rows - 1
    lines = [f"* column periphery {tile}: write of DIN={din} on {columns} column(s) of {rows} {leaf}",
             f".include {cell}", f".include {periphery}", f".include {senseamp}",
             f".param din={din} we_on={1 if we_on else 0} wr={1 if write_cell else 0}",
             f".param tr={write['edge_ps'] / 0.8:g}p t_we=100p t_lead={column['we_lead_ps']:g}p",
             f".param t_ws={{t_we + t_lead}} t_wl={{t_ws + tr + {write['ws_lead_ps']:g}p}}",
             f".param t_wl2={{t_wl + tr + {pulse_ns:g}n}} t_ws2={{t_wl2 + tr + {write['ws_lag_ps']:g}p}}",
             f".param t_we2={{t_wl2 + {write['hold_ps']:g}p}} t_end={{t_we2 + tr + {column['restore_ps']:g}p + 300p}}",
             ".option noinit", ".csparam vsup={vdd}", ".csparam tend={t_end}", ".csparam tmeas={t_end - 50p}", ".csparam tstart={t_we - 50p}", ".csparam weon={we_on}",
             f".csparam thr_low={column['wz_mv'] / 1000:g}", f".csparam thr_high={{vdd - {column['restore_mv'] / 1000:g}}}",
             "* supplies: the column periphery, the cells, and the control inputs each through its own source",
             "vcol VCOL 0 {vdd}", "vss VSS 0 0", "vcells VCELLS 0 {vdd}",
             "vpch PCH 0 {vdd}", "vdin DIN 0 {din * vdd}",
             "vwe WE 0 pwl(0 0 {t_we} 0 {t_we + tr} {we_on * vdd} {t_we2} {we_on * vdd} {t_we2 + tr} 0)",
             "vsae SAE 0 {vdd}"]
    # the written row: its lines and, on za8t, its supply at the assist level during the pulse
    if leaf == "za8t":
        lines += [f"vws{far} WS{far} 0 pwl(0 {{vdd}} {{t_ws}} {{vdd}} {{t_ws + tr}} {{vdd * (1 - wr)}} "
                  f"{{t_ws2}} {{vdd * (1 - wr)}} {{t_ws2 + tr}} {{vdd}})",
                  f"vwwl{far} WWL{far} 0 pwl(0 0 {{t_wl}} 0 {{t_wl + tr}} {{wr * vdd}} {{t_wl2}} {{wr * vdd}} {{t_wl2 + tr}} 0)",
                  f"vc{far} VC{far} 0 pwl(0 {{vdd}} {{t_wl}} {{vdd}} {{t_wl + tr}} "
                  f"{{vdd - wr * (vdd - {write['assist_vdd']:g})}} {{t_wl2}} {{vdd - wr * (vdd - {write['assist_vdd']:g})}} "
                  f"{{t_wl2 + tr}} {{vdd}})",
                  f"vrwl{far} RWL{far} 0 0"]
        for r in range(rows - 1):
            lines += [f"vws{r} WS{r} VCELLS 0", f"vwwl{r} WWL{r} 0 0", f"vrwl{r} RWL{r} 0 0", f"vc{r} VC{r} VCELLS 0"]
    else:
        lines += [f"vwl{far} WL{far} 0 pwl(0 0 {{t_wl}} 0 {{t_wl + tr}} {{wr * vdd}} {{t_wl2}} {{wr * vdd}} {{t_wl2 + tr}} 0)",
                  f"vc{far} VC{far} VCELLS 0"]
        for r in range(rows - 1):
            lines += [f"vwl{r} WL{r} 0 0", f"vc{r} VC{r} VCELLS 0"]

    # each column: periphery at the top, rows 0 .. rows-1 down the bitline, amplifier at the bottom
    for c in range(columns):
        lines.append(f"xp{c} BL{c}_0 BLB{c}_0 PCH WE DIN VCOL VSS {tile}")
        for r in range(rows):
            # with flip, the far cell stores the opposite of DIN, so that a write flips it; the others store DIN
            q = "{(1 - din) * vdd}" if r == far and flip else "{din * vdd}"
            qb = "{din * vdd}" if r == far and flip else "{(1 - din) * vdd}"
            lines += [f"rbl{c}_{r} BL{c}_{r} BL{c}_{r + 1} {r_bl:.4g}", f"rblb{c}_{r} BLB{c}_{r} BLB{c}_{r + 1} {r_bl:.4g}",
                      f"xc{c}_{r} {ports.format(c=c, n=r + 1, r=r)} {leaf}",
                      f".ic v(xc{c}_{r}.q)={q} v(xc{c}_{r}.qb)={qb}"]
        # the amplifier's keeper holds a word; left free, it starts at its metastable point
        lines += [f"xs{c} BL{c}_{rows} BLB{c}_{rows} SAE DOUT{c} VCOL VSS senseamp",
                  f".ic v(DOUT{c})=0 v(xs{c}.DOUTB)={{vdd}}"]
    lines += [".ic " + " ".join(f"v(BL{c}_{r})={{vdd}} v(BLB{c}_{r})={{vdd}}" for c in range(columns)
                                for r in range(rows + 1))]

    bl, blb = f"v(BL0_{rows})", f"v(BLB0_{rows})"
    moved = blb if din == 1 else bl
    lines += [".control", f"save {bl} {blb} v(WE) v(DIN) v(PCH) v(VCOL) v(VCELLS) v(xc0_{far}.q) i(vcol) i(vcells) i(vwe) i(vdin) i(vpch)",
              f"tran {STEP_PS}p $&tend",
              # WZ's fall from WE rising, the restore from WE falling, both at half supply
              "if weon > 0",
              "  meas tran t_on when v(WE)=vsup/2 rise=1", "  meas tran t_off when v(WE)=vsup/2 fall=1",
              f"  meas tran moved_min min {moved}",
              "  if moved_min lt thr_low",
              f"    meas tran t_low when {moved}=thr_low fall=1", "    let wz_ps = (t_low - t_on) * 1e12", "    print wz_ps",
              "  end",
              f"  let lo = ({bl} + {blb} - abs({bl} - {blb})) / 2",
              "  meas tran lo_end find lo at=$&tmeas",
              "  meas tran lo_min min lo from=$&t_off to=$&tmeas",
              "  if lo_end ge thr_high",
              "    let restore_ps = 0",
              "    if lo_min lt thr_high",
              "      meas tran t_back when lo=thr_high rise=last", "      let restore_ps = (t_back - t_off) * 1e12",
              "    end",
              "    print restore_ps",
              "  end",
              "end",
              f"meas tran q_far find v(xc0_{far}.q) at=$&tmeas", "let q_far_v = q_far", "print q_far_v"]
    # charge and energy drawn from each source, from just before WE's edge (the initial state has
    # settled) to the end
    for source, node in (("vcol", "VCOL"), ("vcells", "VCELLS"), ("vwe", "WE"), ("vdin", "DIN"), ("vpch", "PCH")):
        lines += [f"meas tran q_{source} integ i({source}) from=$&tstart to=$&tmeas", f"let {source}_fc = -q_{source} * 1e15",
                  f"let p_{source} = -v({node}) * i({source})",
                  f"meas tran e_{source} integ p_{source} from=$&tstart to=$&tmeas", f"let {source}_fj = e_{source} * 1e15",
                  f"print {source}_fc {source}_fj"]
    lines += [".endc"]
    return "\n".join(lines) + "\n"


# ---- runs ------------------------------------------------------------------------------------

class Column:
    """One tile's column on which candidates run: rows, the extracted cell, the amplifier's netlist,
    the cell's height and the work folder."""

    def __init__(self, tile: str, rows: int, cell: Path, senseamp: Path, height_um: float, spec, work: Path,
                 jobs: int = JOBS):
        self.tile, self.rows, self.cell, self.senseamp = tile, rows, cell, senseamp
        self.height_um, self.spec, self.work, self.jobs = height_um, spec, Path(work), jobs
        self.runs = 0
        self.drawn = {}

    def netlist(self, devices: dict) -> Path:
        key = json.dumps(devices, sort_keys=True)
        folder = self.work / f"{self.tile}_{hashlib.sha1(key.encode()).hexdigest()[:12]}"
        folder.mkdir(parents=True, exist_ok=True)
        nl.write_atomic(folder / f"{self.tile}.spice",
                        nl.render({"cell": self.tile, "devices": devices}, "a sizing candidate", "conserve size column"))
        return folder

    def extracted(self, devices: dict) -> Path:
        """The candidate drawn by its layout generator and extracted with `signoff extract`: the
        netlist with the drawn wiring's parasitics."""
        from ..layout import cells as generators

        folder = self.netlist(devices)
        found = folder / "drawn" / f"{self.tile}.spice"
        key = json.dumps(devices, sort_keys=True)
        # extracted once a run: a netlist left in the folder by an earlier run may be of another generator
        if key in self.drawn:
            return self.drawn[key]
        found.unlink(missing_ok=True)
        nl.write_atomic(folder / "column.json", json.dumps({"cell": "column", self.tile: {"devices": devices}}) + "\n")
        generators.build(self.tile, folder / "column.json", folder / f"{self.tile}.gds")
        config = folder / "extract.toml"
        config.write_text(f'include = "signoff/za16x16.limits.toml"\nname = "candidate"\n\n[library]\n'
                          f'cells = ["{self.tile}"]\nlayout = "{folder}/{{cell}}.gds"\n'
                          f'schematic = "{folder}/{{cell}}.spice"\nparasitics = "rc"\n\n[[cell]]\n'
                          f'name = "{self.tile}"\nports = "{nl.PORTS[self.tile]}"\n')
        try:
            done = subprocess.run(["signoff", "extract", str(config), self.tile, "--out", str(folder / "extract"),
                                   "--to", str(folder / "drawn")], cwd=sim.ROOT, capture_output=True, text=True)
        except FileNotFoundError:
            raise SpecError("signoff is not on PATH: the candidate's layout cannot be extracted") from None
        if done.returncode or not found.is_file():
            last = (done.stderr.strip() or done.stdout.strip() or "no output").splitlines()[-1]
            raise SpecError(f"signoff extract of the candidate {self.tile} in {folder} failed: {last}")
        self.drawn[key] = found
        return found

    def run(self, devices: dict, points: list, drawn: bool = False) -> list:
        """Figures of each (corner, case) in points; a case is a dict of deck()'s keywords. drawn runs
        the candidate's extracted layout in place of its schematic."""
        folder = self.netlist(devices)
        periphery = self.extracted(devices) if drawn else folder / f"{self.tile}.spice"
        view = "drawn_" if drawn else ""

        def tag_of(case):
            return view + "_".join(f"{key}{int(value)}" for key, value in sorted(case.items()))

        # each deck written once, before the runs that read it
        for _, case in points:
            deck_path = folder / f"{tag_of(case)}.sp"
            text = deck(self.tile, self.rows, self.cell, periphery, self.senseamp, self.height_um, self.spec, **case)
            if not deck_path.is_file() or deck_path.read_text() != text:
                nl.write_atomic(deck_path, text)

        def one(point):
            corner, case = point
            tag = tag_of(case)
            return sim.run_point(self.tile, corner, None, folder, folder / f"{tag}_{corner.name}",
                                 deck=folder / f"{tag}.sp")

        with concurrent.futures.ThreadPoolExecutor(max_workers=self.jobs) as pool:
            found = list(pool.map(one, points))
        self.runs += len(points)
        return found


def dins(tile: str) -> tuple:
    """The data values that move a bitline of the tile's column."""
    return (1,) if tile == "colza" else (1, 0)


def _figure(values: dict, key: str) -> float:
    got = values.get(key)
    return got[-1] if got and math.isfinite(got[-1]) else math.inf


def worst_of(figures: list) -> tuple:
    """(index, value) of the greatest figure, the first of equals; inf (not reached) is the worst."""
    if not figures:
        raise SpecError("no figures to take the worst of")
    index = max(range(len(figures)), key=lambda k: (figures[k], -k))
    return index, figures[index]


def size(column: Column, log=print) -> dict:
    """Sizes of the tile's periphery and the figures that chose them."""
    spec = column.spec
    targets = spec.column
    by_name = {c.name: c for c in spec.corners}
    drive = [(c, {"din": d}) for c in spec.corners for d in dins(column.tile)]

    # the driver: WZ low at the far cell within we_lead_ps at every corner
    driver_w = _least(column, DRIVER_W, lambda w: devices_of(column.tile, FIRST_PULLUP_W, w), drive, "wz_ps",
                      targets["we_lead_ps"], f"driver {{width:g}} um: WZ below {targets['wz_mv']:g} mV after",
                      "brings WZ low within", log)

    # the pull-up: both bitlines back within restore_ps at ss_125
    restore = [(by_name["ss_125"], {"din": d}) for d in dins(column.tile)]
    pullup_w = _least(column, PULLUP_W, lambda w: devices_of(column.tile, w, driver_w), restore, "restore_ps",
                      targets["restore_ps"], f"pull-up {{width:g}} um: bitlines within {targets['restore_mv']:g} mV "
                      "of the supply after", "restores the bitlines within", log)

    # the pick drawn and extracted: the drawn wiring loads the bitlines, so a width that misses
    # there steps up to the next one, and the check repeats
    while True:
        devices = devices_of(column.tile, pullup_w, driver_w)
        found = column.run(devices, drive + restore, drawn=True)
        k, wz = worst_of([_figure(v, "wz_ps") for v in found[:len(drive)]])
        j, back = worst_of([_figure(v, "restore_ps") for v in found[len(drive):]])
        log(f"size column: {column.tile} drawn with pull-up {pullup_w:g} um, driver {driver_w:g} um: WZ after "
            f"{wz:.1f} ps at {drive[k][0].name}, restore {back:.1f} ps at ss_125")
        if wz <= targets["we_lead_ps"] and back <= targets["restore_ps"]:
            return devices
        if wz > targets["we_lead_ps"]:
            driver_w = _next(DRIVER_W, driver_w, column.tile, "driver")
        if back > targets["restore_ps"]:
            pullup_w = _next(PULLUP_W, pullup_w, column.tile, "pull-up")


def _least(column: Column, widths: tuple, devices_for, points: list, key: str, target: float, said: str,
           failed: str, log) -> float:
    """The least width whose worst figure over points lies within target."""
    for width in widths:
        found = [_figure(v, key) for v in column.run(devices_for(width), points)]
        k, worst = worst_of(found)
        log(f"size column: {column.tile} {said.format(width=width)} {worst:.1f} ps at {points[k][0].name}, "
            f"DIN={points[k][1]['din']} (target {target:g} ps)")
        if worst <= target:
            return width
    what = said.split()[0]
    raise SpecError(f"{column.tile}: no {what} width up to {widths[-1]:g} um {failed} {target:g} ps")


def _next(widths: tuple, width: float, tile: str, what: str) -> float:
    larger = [w for w in widths if w > width + 1e-9]
    if not larger:
        raise SpecError(f"{tile}: the drawn cell misses its target with the widest {what} tried, {width:g} um")
    return larger[0]


def flipped(q_v: float, din: int, vdd: float) -> bool:
    """Whether the far cell holds DIN at the end: Q within 10 % of its rail."""
    return q_v >= 0.9 * vdd if din else q_v <= 0.1 * vdd


def bench(column: Column, devices: dict, word: int = 4, log=print) -> dict:
    """The column periphery bench: at every corner a write of each value into the far cell of one
    column (WZ's fall, the restore, the cell's state), on colza the 0->0 write of a word of `word`
    columns against the same word with nothing switching, and at tt_27 the charge by supply of
    each write of a word."""
    spec = column.spec
    vdd = spec.vdd
    corners = list(spec.corners)
    writes = [(c, {"din": d, "write_cell": True}) for c in corners for d in (1, 0)]
    found = column.run(devices, writes, drawn=True)
    per_corner = {c.name: {} for c in corners}
    for (corner, case), values in zip(writes, found):
        d = case["din"]
        q = _figure(values, "q_far_v")
        figures = {"restore_ps": _figure(values, "restore_ps"), "written": flipped(q, d, corner.vdd)}
        if d in dins(column.tile):
            figures["wz_ps"] = _figure(values, "wz_ps")
        per_corner[corner.name][f"din{d}"] = figures
    result = {"corners": per_corner}

    if column.tile == "colza":
        zero = [(c, {"din": 0, "write_cell": True, "flip": False, "columns": word}) for c in corners]
        still = [(c, {"din": 0, "write_cell": False, "we_on": False, "columns": word}) for c in corners]
        moving, quiet = column.run(devices, zero, drawn=True), column.run(devices, still, drawn=True)
        result["zero_word"] = {c.name: {"write_fc": round(_figure(a, "vcol_fc"), 4), "leak_fc": round(_figure(b, "vcol_fc"), 4)}
                               for c, a, b in zip(corners, moving, quiet)}

    # charge by supply of each write of a word at tt_27
    typical = next(c for c in corners if c.name == "tt_27")
    cases = [("1", {"din": 1, "write_cell": True, "columns": word}), ("0", {"din": 0, "write_cell": True, "columns": word})]
    if column.tile == "colza":
        cases.append(("0->0", {"din": 0, "write_cell": True, "flip": False, "columns": word}))
    runs = column.run(devices, [(typical, case) for _, case in cases], drawn=True)
    result["energy_fj"] = {name: {supply: round(_figure(values, f"v{supply}_fj"), 3)
                                  for supply in ("col", "cells", "we", "din", "pch")}
                           for (name, _), values in zip(cases, runs)}
    return result


def predicted(periphery: dict) -> dict:
    """The periphery's predicted figures, each the worst over corners with its corner."""
    found = {}
    for tile in ("colza", "col6t"):
        corners = periphery[tile]["corners"]
        for key, name in (("restore_ps", "precharge_ps"), ("wz_ps", "write_line_fall_ps")):
            values = [(figures[key], corner) for corner, by_din in corners.items()
                      for figures in by_din.values() if key in figures]
            k, worst = worst_of([v for v, _ in values])
            found[f"{tile}_{name}"] = {"figure": round(worst, 2), "corner": values[k][1]}
        missed = [f"{corner} DIN={din[-1]}" for corner, by_din in corners.items()
                  for din, figures in by_din.items() if not figures["written"]]
        found[f"{tile}_writes_missed"] = {"figure": len(missed), "corner": ", ".join(missed) or "none"}
    word = periphery["colza"]["zero_word"]
    excess = [(round(v["write_fc"] - v["leak_fc"], 4), corner) for corner, v in word.items()]
    k, worst = worst_of([v for v, _ in excess])
    found["colza_zero_word_excess_fc"] = {"figure": worst, "corner": excess[k][1]}
    return found

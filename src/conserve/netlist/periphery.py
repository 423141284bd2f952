"""Schematics of the tile periphery cells from sizes/periphery.json, through jinja2 templates."""

from __future__ import annotations

import json
import math
from pathlib import Path

import jinja2

from ..spec import SpecError
from . import GRID_UM, L_MIN_UM, NMOS, PMOS, W_MIN_UM

def _pair_row(r: int) -> dict:
    """Devices of row r of rowpair_za: WS, WWL's enable, the two-step WWL driver and RWL."""
    def n(d, g, s, key):
        return (d + str(r), g, s, "VSS", NMOS, key)

    def p(d, g, s, key):
        return (d + str(r), g, s, "VDD", PMOS, key)

    k = str(r)
    return {
        "NI" + k: n("WSELB", "WSEL" + k, "VSS", "inv_n"), "PI" + k: p("WSELB", "WSEL" + k, "VDD", "inv_p"),
        "NOA" + k: n("WSN", "WSEL" + k, "VSS", "nor_n"), "NOB" + k: n("WSN", "WWL" + k, "VSS", "nor_n"),
        "POA" + k: p("O", "WSEL" + k, "VDD", "nor_p"), "POB" + k: p("WSN", "WWL" + k, "O" + k, "nor_p"),
        "NS1" + k: n("WSM", "WSN" + k, "VSS", "ws1_n"), "PS1" + k: p("WSM", "WSN" + k, "VDD", "ws1_p"),
        "NS2" + k: n("WS", "WSM" + k, "VSS", "ws2_n"), "PS2" + k: p("WS", "WSM" + k, "VDD", "ws2_p"),
        "NEA" + k: n("EN", "WSELB" + k, "VSS", "nor_n"), "NEB" + k: n("EN", "WS" + k, "VSS", "nor_n"),
        "PEA" + k: p("E", "WSELB" + k, "VDD", "nor_p"), "PEB" + k: p("EN", "WS" + k, "E" + k, "nor_p"),
        "NEI" + k: n("ENB", "EN" + k, "VSS", "en_n"), "PEI" + k: p("ENB", "EN" + k, "VDD", "en_p"),
        "ND1" + k: n("ED", "ENB" + k, "VSS", "dly_n"), "PD1" + k: p("ED", "ENB" + k, "VDD", "dly_p"),
        "ND2" + k: n("EDB", "ED" + k, "VSS", "dly_n"), "PD2" + k: p("EDB", "ED" + k, "VDD", "dly_p"),
        "NFA" + k: n("GF", "EN" + k, "F" + k, "gate_n"), "NFB" + k: n("F", "EDB" + k, "VSS", "gate_n"),
        "PFA" + k: p("GF", "EN" + k, "VDD", "gate_p"), "PFB" + k: p("GF", "EDB" + k, "VDD", "gate_p"),
        "NTA" + k: n("GT", "WSEL" + k, "T" + k, "gate_n"), "NTB" + k: n("T", "ED" + k, "VSS", "gate_n"),
        "PTA" + k: p("GT", "WSEL" + k, "VDD", "gate_p"), "PTB" + k: p("GT", "ED" + k, "VDD", "gate_p"),
        "NPD" + k: n("WWL", "ENB" + k, "VSS", "wwl_n"),
        "PFD" + k: p("WWL", "GF" + k, "VR", "wwl_p"),
        "PTU" + k: p("WWL", "GT" + k, "VDD", "top_p"),
        "NR1" + k: n("R1", "RSEL" + k, "VSS", "rwl1_n"), "PR1" + k: p("R1", "RSEL" + k, "VDD", "rwl1_p"),
        "NR2" + k: n("RWL", "R1" + k, "VSS", "rwl2_n"), "PR2" + k: p("RWL", "R1" + k, "VDD", "rwl2_p"),
    }


# Ports, then each device as (drain, gate, source, bulk, model, size key). Names follow
# the reference thesis: switchable pull-up (figure 7B), enable circuit (figure 14) and
# the zero-aware write circuit (figure 17).
CELLS = {
    "ctlbuf": ("A Y VDD VSS", {
        "N1": ("M", "A", "VSS", "VSS", NMOS, "n1"),
        "P1": ("M", "A", "VDD", "VDD", PMOS, "p1"),
        "N2": ("Y", "M", "VSS", "VSS", NMOS, "n2"),
        "P2": ("Y", "M", "VDD", "VDD", PMOS, "p2"),
    }),
    "inverter": ("A Y VDD VSS", {
        "N": ("Y", "A", "VSS", "VSS", NMOS, "n"),
        "P": ("Y", "A", "VDD", "VDD", PMOS, "p"),
    }),
    "nand2": ("A B Y VDD VSS", {
        "NA": ("Y", "A", "S", "VSS", NMOS, "n"),
        "NB": ("S", "B", "VSS", "VSS", NMOS, "n"),
        "PA": ("Y", "A", "VDD", "VDD", PMOS, "p"),
        "PB": ("Y", "B", "VDD", "VDD", PMOS, "p"),
    }),
    "pullup": ("BL BLB PCB VDD", {
        "PBL": ("BL", "PCB", "VDD", "VDD", PMOS, "pullup"),
        "PBLB": ("BLB", "PCB", "VDD", "VDD", PMOS, "pullup"),
        "PEQ": ("BL", "PCB", "BLB", "VDD", PMOS, "equaliser"),
    }),
    # PCB = NOR(PCH, AND(WE, NOT MOVING)) as one AOI21, so that a column that does not
    # move holds PCB low through the write with no gate output toggling.
    "colgate": ("PCH WE MOVING PCB VDD VSS", {
        "NM": ("MB", "MOVING", "VSS", "VSS", NMOS, "inv_n"),
        "PM": ("MB", "MOVING", "VDD", "VDD", PMOS, "inv_p"),
        "NP": ("PCB", "PCH", "VSS", "VSS", NMOS, "aoi_n"),
        "NW": ("PCB", "WE", "X", "VSS", NMOS, "aoi_n"),
        "NB": ("X", "MB", "VSS", "VSS", NMOS, "aoi_n"),
        "PW": ("Y", "WE", "VDD", "VDD", PMOS, "aoi_p"),
        "PB": ("Y", "MB", "VDD", "VDD", PMOS, "aoi_p"),
        "PP": ("PCB", "PCH", "Y", "VDD", PMOS, "aoi_p"),
    }),
    # The stack's foot is gated by PCB, so the driver conducts only while the column's
    # pull-up is off: the pull-up comes back before WE falls and must not fight it.
    "wdriver_za": ("BLB DIN WE PCB VSS", {
        "ND": ("BLB", "DIN", "S1", "VSS", NMOS, "stack"),
        "NW": ("S1", "WE", "S2", "VSS", NMOS, "stack"),
        "NE": ("S2", "PCB", "VSS", "VSS", NMOS, "stack"),
    }),
    "wdriver_6t": ("BL BLB DIN WE PCB VDD VSS", {
        "NI": ("DINB", "DIN", "VSS", "VSS", NMOS, "inv_n"),
        "PI": ("DINB", "DIN", "VDD", "VDD", PMOS, "inv_p"),
        "ND": ("BLB", "DIN", "S1", "VSS", NMOS, "stack"),
        "NW": ("S1", "WE", "S2", "VSS", NMOS, "stack"),
        "NE": ("S2", "PCB", "VSS", "VSS", NMOS, "stack"),
        "NDB": ("BL", "DINB", "S3", "VSS", NMOS, "stack"),
        "NWB": ("S3", "WE", "S4", "VSS", NMOS, "stack"),
        "NEB": ("S4", "PCB", "VSS", "VSS", NMOS, "stack"),
    }),
    # WWL = AND(WSEL, D) and WS = NOR(WSEL, D), D being WSEL through four inverters: WS
    # falls before WWL rises and rises after WWL falls, each by about the chain's delay.
    "rowdrv_za": ("WSEL RSEL WWL WS RWL WENB VDD VSS", {
        "NC1": ("D1", "WSEL", "VSS", "VSS", NMOS, "chain_n"),
        "PC1": ("D1", "WSEL", "VDD", "VDD", PMOS, "chain_p"),
        "NC2": ("D2", "D1", "VSS", "VSS", NMOS, "chain_n"),
        "PC2": ("D2", "D1", "VDD", "VDD", PMOS, "chain_p"),
        "NC3": ("D3", "D2", "VSS", "VSS", NMOS, "chain_n"),
        "PC3": ("D3", "D2", "VDD", "VDD", PMOS, "chain_p"),
        "NC4": ("D", "D3", "VSS", "VSS", NMOS, "chain_n"),
        "PC4": ("D", "D3", "VDD", "VDD", PMOS, "chain_p"),
        "NA": ("WENB", "D", "A1", "VSS", NMOS, "nand_n"),
        "NB": ("A1", "WSEL", "VSS", "VSS", NMOS, "nand_n"),
        "PA": ("WENB", "D", "VDD", "VDD", PMOS, "nand_p"),
        "PB": ("WENB", "WSEL", "VDD", "VDD", PMOS, "nand_p"),
        "NWL": ("WWL", "WENB", "VSS", "VSS", NMOS, "wwl_n"),
        "PWL": ("WWL", "WENB", "VDD", "VDD", PMOS, "wwl_p"),
        "NOA": ("WSB", "WSEL", "VSS", "VSS", NMOS, "nor_n"),
        "NOB": ("WSB", "D", "VSS", "VSS", NMOS, "nor_n"),
        "POA": ("O1", "WSEL", "VDD", "VDD", PMOS, "nor_p"),
        "POB": ("WSB", "D", "O1", "VDD", PMOS, "nor_p"),
        "NS1": ("S1", "WSB", "VSS", "VSS", NMOS, "ws1_n"),
        "PS1": ("S1", "WSB", "VDD", "VDD", PMOS, "ws1_p"),
        "NS2": ("WS", "S1", "VSS", "VSS", NMOS, "ws2_n"),
        "PS2": ("WS", "S1", "VDD", "VDD", PMOS, "ws2_p"),
        "NR1": ("R1", "RSEL", "VSS", "VSS", NMOS, "rwl1_n"),
        "PR1": ("R1", "RSEL", "VDD", "VDD", PMOS, "rwl1_p"),
        "NR2": ("RWL", "R1", "VSS", "VSS", NMOS, "rwl2_n"),
        "PR2": ("RWL", "R1", "VDD", "VDD", PMOS, "rwl2_p"),
    }),
    # Two rows and the pair's supply VR. WS and WWL are interlocked: WS = NOR(WSEL, WWL) and
    # WWL's enable EN = NOR(not WSEL, WS), so WWL rises only once WS has fallen and WS rises
    # only once WWL has fallen, whatever the corner. On a write the header lets go of VR, which
    # then shares its charge with the share capacitor PCS and with the rising word line (PFD)
    # and settles at the write-assist level. After the delay of ED, PFD lets go and PTU lifts
    # WWL to VDD, because a 0->1 write draws VR down through P2 and a word line fed from VR
    # would sink with it. PTU's gate GT = NAND(WSEL, ED) takes WSEL, not EN, so that PTU lets
    # go one gate before NPD pulls WWL down: the write's hold (write study, section The write's
    # hold; design review C1). The clamp NCL, a source follower from VDD, is off at the assist level
    # and holds VR up in a word of 0->1 writes. When WWL falls, the header restores VR and NCS
    # empties the share capacitor.
    "rowpair_za": ("WSEL0 WSEL1 RSEL0 RSEL1 WWL0 WS0 RWL0 WWL1 WS1 RWL1 VR VDD VSS", {
        **_pair_row(0), **_pair_row(1),
        "NHA": ("HN", "EN0", "VSS", "VSS", NMOS, "nor_n"),
        "NHB": ("HN", "EN1", "VSS", "VSS", NMOS, "nor_n"),
        "PHA": ("H", "EN0", "VDD", "VDD", PMOS, "nor_p"),
        "PHB": ("HN", "EN1", "H", "VDD", PMOS, "nor_p"),
        "NHI": ("HOFF", "HN", "VSS", "VSS", NMOS, "inv_n"),
        "PHI": ("HOFF", "HN", "VDD", "VDD", PMOS, "inv_p"),
        "PH": ("VR", "HOFF", "VDD", "VDD", PMOS, "header"),
        "NCL": ("VDD", "VDD", "VR", "VSS", NMOS, "clamp"),
        "PSW": ("CS", "HN", "VR", "VDD", PMOS, "share_p"),
        "NCS": ("CS", "HN", "VSS", "VSS", NMOS, "share_n"),
        "PCS": ("VDD", "CS", "VDD", "VDD", PMOS, "share_cap"),
    }),
    "rowdrv_6t": ("WSEL RSEL WL VDD VSS", {
        "NOA": ("WLB", "WSEL", "VSS", "VSS", NMOS, "nor_n"),
        "NOB": ("WLB", "RSEL", "VSS", "VSS", NMOS, "nor_n"),
        "POA": ("O1", "WSEL", "VDD", "VDD", PMOS, "nor_p"),
        "POB": ("WLB", "RSEL", "O1", "VDD", PMOS, "nor_p"),
        "NWL": ("WL", "WLB", "VSS", "VSS", NMOS, "wl_n"),
        "PWL": ("WL", "WLB", "VDD", "VDD", PMOS, "wl_p"),
    }),
    "header": ("VR EN VDD VSS", {
        "P": ("VR", "VSS", "VDD", "VDD", PMOS, "header"),
    }),
}
SUBCKT = {"header": "assist"}
WELL_CELLS = ("za8t", "ref6t")


def _size(value, where: str, key: str, least: float) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SpecError(f"{where}.{key} is not a number")
    if value < least - 1e-9:
        raise SpecError(f"{where}.{key} = {value} um is below the minimum {least} um")
    if abs(value / GRID_UM - round(value / GRID_UM)) > 1e-6:
        raise SpecError(f"{where}.{key} = {value} um is off the 5 nm grid")
    return float(value)


def read_sizes(path: str | Path) -> dict:
    """sizes/periphery.json, checked: every size key of every cell, on the grid, and the NWell of a row pair."""
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except OSError as error:
        raise SpecError(f"cannot read sizes {path}: {error.strerror or error}") from None
    except json.JSONDecodeError as error:
        raise SpecError(f"sizes {path} is not valid JSON: {error.msg} at line {error.lineno}") from None
    if not isinstance(data, dict) or data.get("cell") != "periphery" or not isinstance(data.get("cells"), dict):
        raise SpecError(f"sizes {path} is not a periphery sizes file (cell \"periphery\" with a cells table)")
    for cell, (_, devices) in CELLS.items():
        given = data["cells"].get(cell)
        keys = {device[5] for device in devices.values()}
        if not isinstance(given, dict) or set(given) != keys:
            raise SpecError(f"sizes {path}: {cell} must give exactly {', '.join(sorted(keys))}")
        for key, size in given.items():
            for side, least in (("w", W_MIN_UM), ("l", L_MIN_UM)):
                _size(size.get(side) if isinstance(size, dict) else None, f"sizes {path}: {cell}.{key}", side, least)
    wells = data.get("nwell")
    for cell in WELL_CELLS:
        well = wells.get(cell) if isinstance(wells, dict) else None
        if not isinstance(well, dict):
            raise SpecError(f"sizes {path}: nwell.{cell} is missing")
        for key in ("w", "l", "count"):
            value = well.get(key)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
                raise SpecError(f"sizes {path}: nwell.{cell}.{key} must be a number above zero")
        if well["count"] != int(well["count"]):
            raise SpecError(f"sizes {path}: nwell.{cell}.count must be a whole number")
    return data


def render(cell: str, sizes: dict, source: str, generator: str) -> str:
    """The subcircuit of one periphery cell."""
    ports, devices = CELLS[cell]
    table = sizes["cells"][cell]
    env = jinja2.Environment(loader=jinja2.PackageLoader("conserve.netlist", "templates"),
                             undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    rows = [dict(name=name, drain=d, gate=g, source=s, bulk=b, model=m,
                 w=f"{table[key]['w']:.3f}", l=f"{table[key]['l']:.3f}")
            for name, (d, g, s, b, m, key) in devices.items()]
    return env.get_template(f"{cell}.spice.j2").render(devices=rows, ports=ports, name=SUBCKT.get(cell, cell),
                                                       source=source, generator=generator)


def write(sizes_path: str | Path, out_path: str | Path, generator: str) -> None:
    """Every periphery cell's subcircuit and the row pair's NWell junction, in one file that the benches include."""
    from . import write_atomic

    sizes_path = Path(sizes_path)
    sizes = read_sizes(sizes_path)
    text = "".join(render(cell, sizes, str(sizes_path), generator) for cell in CELLS)
    for cell in WELL_CELLS:
        well = sizes["nwell"][cell]
        text += (f"* nwell_{cell}: the NWell junction of one row pair of {cell}, which extraction leaves out, approximated by the kit diode scaled to the drawn well\n"
                 f".subckt nwell_{cell} VR VSS\n"
                 f"XD VR VSS ddnwpsub w={well['w']:g}u l={well['l']:g}u mf={int(well['count'])}\n"
                 f".ends nwell_{cell}\n")
    write_atomic(Path(out_path), text)

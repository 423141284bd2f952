"""Cell netlists (the LVS schematics) from committed sizes, through jinja2 templates."""

from __future__ import annotations

import json
import math
import os
import tempfile
from pathlib import Path

import jinja2

from ..spec import SpecError

NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"

# Connections of each device: (drain, gate, source, bulk, model). Names follow
# the reference thesis figures; WZ is the wire BLB (thesis section 5.3.2).
TOPOLOGY = {
    "za8t": {
        "P1": ("Q", "QB", "VDD", "VDD", PMOS),
        "N1": ("Q", "QB", "VSS", "VSS", NMOS),
        "P2": ("QB", "Q", "VDD", "VDD", PMOS),
        "N2": ("QB", "Q", "T", "VSS", NMOS),
        "N3": ("T", "WS", "VSS", "VSS", NMOS),
        "N4": ("BLB", "WWL", "QB", "VSS", NMOS),
        "RA": ("BL", "RWL", "Q", "VSS", NMOS),
        "RB": ("BLB", "RWL", "QB", "VSS", NMOS),
    },
    "ref6t": {
        "P1": ("Q", "QB", "VDD", "VDD", PMOS),
        "N1": ("Q", "QB", "VSS", "VSS", NMOS),
        "P2": ("QB", "Q", "VDD", "VDD", PMOS),
        "N2": ("QB", "Q", "VSS", "VSS", NMOS),
        "A1": ("BL", "WL", "Q", "VSS", NMOS),
        "A2": ("BLB", "WL", "QB", "VSS", NMOS),
    },
}
# Buffered latch sense amplifier (reference thesis, section 3.4, figure 5). M5 (SAE low)
# feeds the cross-coupled load M3 M4; the input pair M1 M2 holds X1 and X2 low while SAE is
# high. IDLE = NOR(X1, X2) enables two equal tristate inverters, A from X1 onto DOUT and B from
# X2 onto DOUTB, and a weak latch holds DOUT between reads. B loads X2 exactly as A loads X1,
# because the latch's decision follows any difference in the loads of its two nodes.
TOPOLOGY["senseamp"] = {
    "M1": ("X1", "BL", "VSS", "VSS", NMOS),
    "M2": ("X2", "BLB", "VSS", "VSS", NMOS),
    "M3": ("X1", "X2", "TOP", "VDD", PMOS),
    "M4": ("X2", "X1", "TOP", "VDD", PMOS),
    "M5": ("TOP", "SAE", "VDD", "VDD", PMOS),
    "NA": ("IDLE", "X1", "VSS", "VSS", NMOS),
    "NB": ("IDLE", "X2", "VSS", "VSS", NMOS),
    "PA": ("O", "X1", "VDD", "VDD", PMOS),
    "PB": ("IDLE", "X2", "O", "VDD", PMOS),
    "PEA": ("EA", "IDLE", "VDD", "VDD", PMOS),
    "PDA": ("DOUT", "X1", "EA", "VDD", PMOS),
    "NDA": ("DOUT", "X1", "VSS", "VSS", NMOS),
    "PEB": ("EB", "IDLE", "VDD", "VDD", PMOS),
    "PDB": ("DOUTB", "X2", "EB", "VDD", PMOS),
    "NDB": ("DOUTB", "X2", "VSS", "VSS", NMOS),
    "NKA": ("DOUTB", "DOUT", "VSS", "VSS", NMOS),
    "PKA": ("DOUTB", "DOUT", "VDD", "VDD", PMOS),
    "NKB": ("DOUT", "DOUTB", "VSS", "VSS", NMOS),
    "PKB": ("DOUT", "DOUTB", "VDD", "VDD", PMOS),
}
# Column periphery of one column (architecture, section 2). The pull-up PBL PBLB with the
# equaliser PEQ (thesis, section 3.6, figure 7B) is on while PCB is low. The column gate makes
# PCB = NAND(PCH, MB) with MB = NAND(WE, MOVING), so the pull-up lets go only in a write that
# moves this column's bitline. colza: MOVING is DIN, and the zero-aware driver (thesis, section
# 5.3.2) pulls WZ = BLB low only to write a 1. col6t: MOVING is tied high, and the differential
# driver pulls BLB low for a 1 and BL low for a 0. WE is at the foot of every stack, so that a
# write that moves nothing (DIN low on colza) only pulls the inner nodes to VSS and takes no
# charge from VDD.
_PULLUP_AND_GATE = {
    "PBL": ("BL", "PCB", "VDD", "VDD", PMOS),
    "PBLB": ("BLB", "PCB", "VDD", "VDD", PMOS),
    "PEQ": ("BL", "PCB", "BLB", "VDD", PMOS),
    "PM1": ("MB", "WE", "VDD", "VDD", PMOS),
    "PM2": ("MB", "MOVING", "VDD", "VDD", PMOS),
    "NM1": ("MB", "MOVING", "SM", "VSS", NMOS),
    "NM2": ("SM", "WE", "VSS", "VSS", NMOS),
    "PP1": ("PCB", "PCH", "VDD", "VDD", PMOS),
    "PP2": ("PCB", "MB", "VDD", "VDD", PMOS),
    "NP1": ("PCB", "PCH", "SP", "VSS", NMOS),
    "NP2": ("SP", "MB", "VSS", "VSS", NMOS),
}


def _column_cell(moving: str, driver: dict) -> dict:
    cell = {name: tuple(moving if net == "MOVING" else net for net in conn)
            for name, conn in _PULLUP_AND_GATE.items()}
    cell.update(driver)
    return cell


TOPOLOGY["colza"] = _column_cell("DIN", {
    "NW1": ("BLB", "DIN", "SW", "VSS", NMOS),
    "NW2": ("SW", "WE", "VSS", "VSS", NMOS),
})
TOPOLOGY["col6t"] = _column_cell("VDD", {
    "PI": ("DINB", "DIN", "VDD", "VDD", PMOS),
    "NI": ("DINB", "DIN", "VSS", "VSS", NMOS),
    "NW1": ("BLB", "DIN", "SW", "VSS", NMOS),
    "NW2": ("SW", "WE", "VSS", "VSS", NMOS),
    "NW3": ("BL", "DINB", "SX", "VSS", NMOS),
    "NW4": ("SX", "WE", "VSS", "VSS", NMOS),
})
PORTS = {"za8t": "BL BLB RWL WWL WS VDD VSS", "ref6t": "BL BLB WL VDD VSS", "senseamp": "BL BLB SAE DOUT VDD VSS",
         "colza": "BL BLB PCH WE DIN VDD VSS", "col6t": "BL BLB PCH WE DIN VDD VSS"}
# A sizes file of several cells ({"cell": NAME, CELL: {"devices": ...}, ...}) and the cells it holds
GROUPS = {"column": ("senseamp", "colza", "col6t")}
GRID_UM = 0.005
W_MIN_UM, L_MIN_UM = 0.15, 0.13


def read_sizes(path: str | Path, cell: str | None = None) -> dict:
    """A sizes file, checked: every device of its cell, on the 5 nm grid, at least minimum size.

    A file of several cells (GROUPS) gives {"cell": cell, "devices": ...} of the cell asked."""
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except OSError as error:
        raise SpecError(f"cannot read sizes {path}: {error.strerror or error}") from None
    except json.JSONDecodeError as error:
        raise SpecError(f"sizes {path} is not valid JSON: {error.msg} at line {error.lineno}") from None
    group = data.get("cell") if isinstance(data, dict) else None
    if group in GROUPS:
        if cell not in GROUPS[group]:
            raise SpecError(f"sizes {path} hold the cells {', '.join(GROUPS[group])}, not {cell}")
        part = data.get(cell)
        data = {"cell": cell, "devices": part.get("devices") if isinstance(part, dict) else None}
    cell = data.get("cell") if isinstance(data, dict) else None
    if cell not in TOPOLOGY:
        raise SpecError(f"sizes {path} names no known cell ({', '.join(TOPOLOGY)})")
    devices = data.get("devices")
    if not isinstance(devices, dict) or set(devices) != set(TOPOLOGY[cell]):
        raise SpecError(f"sizes {path} must give exactly the devices {', '.join(TOPOLOGY[cell])}")
    for name, size in devices.items():
        for key, least in (("w", W_MIN_UM), ("l", L_MIN_UM)):
            value = size.get(key) if isinstance(size, dict) else None
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise SpecError(f"sizes {path}: {name}.{key} is not a number")
            if value < least - 1e-9:
                raise SpecError(f"sizes {path}: {name}.{key} = {value} um is below the minimum {least} um")
            if abs(value / GRID_UM - round(value / GRID_UM)) > 1e-6:
                raise SpecError(f"sizes {path}: {name}.{key} = {value} um is off the 5 nm grid")
    return data


def render(sizes: dict, source: str, generator: str | None = None) -> str:
    """The netlist text; generator names the command that writes it (default `conserve netlist CELL`)."""
    cell = sizes["cell"]
    env = jinja2.Environment(loader=jinja2.PackageLoader("conserve.netlist", "templates"),
                             undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    devices = [dict(name=name, drain=d, gate=g, source=s, bulk=b, model=m,
                    w=f"{sizes['devices'][name]['w']:.3f}", l=f"{sizes['devices'][name]['l']:.3f}")
               for name, (d, g, s, b, m) in TOPOLOGY[cell].items()]
    return env.get_template(f"{cell}.spice.j2").render(devices=devices, source=source,
                                                        generator=generator or f"conserve netlist {cell}")


def write_atomic(path: str | Path, text: str) -> None:
    """Write to a temporary file beside the target and rename it: a failure overwrites nothing."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.")
    try:
        with os.fdopen(handle, "w") as stream:
            stream.write(text)
        os.chmod(temporary, 0o644)  # mkstemp makes 0600; outputs are ordinary files
        os.replace(temporary, path)
    except BaseException:
        os.unlink(temporary)
        raise


def write(sizes_path: str | Path, out_path: str | Path, cell: str | None = None) -> str:
    sizes = read_sizes(sizes_path, cell)
    write_atomic(out_path, render(sizes, str(sizes_path)))
    return sizes["cell"]

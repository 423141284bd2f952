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
PORTS = {"za8t": "BL BLB RWL WWL WS VDD VSS", "ref6t": "BL BLB WL VDD VSS"}
GRID_UM = 0.005
W_MIN_UM, L_MIN_UM = 0.15, 0.13


def read_sizes(path: str | Path) -> dict:
    """A sizes file, checked: every device of its cell, on the 5 nm grid, at least minimum size."""
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except OSError as error:
        raise SpecError(f"cannot read sizes {path}: {error.strerror or error}") from None
    except json.JSONDecodeError as error:
        raise SpecError(f"sizes {path} is not valid JSON: {error.msg} at line {error.lineno}") from None
    cell = data.get("cell") if isinstance(data, dict) else None
    if cell not in TOPOLOGY:
        raise SpecError(f"sizes {path} names no known cell (za8t or ref6t)")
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


def write(sizes_path: str | Path, out_path: str | Path) -> str:
    sizes = read_sizes(sizes_path)
    write_atomic(out_path, render(sizes, str(sizes_path)))
    return sizes["cell"]

"""Cell generators: build(cell, sizes_path, out_path) writes the GDS; footprint(cell, sizes) gives
the drawn width and height (um) without writing anything; connectivity(cell, sizes) compares
the drawn nets with the nets the generator meant (connect.check).

build() writes nothing when the drawn nets differ from the intended ones (a short or an
open found by connect.check): it fails with one line naming the nets.

The GDS is written to a temporary file beside the target and renamed when complete, so a
bad sizes file (one error line, conserve.spec.SpecError) or a failed drawing overwrites
nothing.
"""

from __future__ import annotations

import os
import tempfile
from pathlib import Path

from ...netlist import TOPOLOGY, read_sizes
from ...spec import SpecError
from .. import connect
from .. import rules as rulesmod
from ..draw import Canvas
from . import colperiph, ref6t, senseamp, za8t

GENERATORS = {"za8t": za8t.draw, "ref6t": ref6t.draw, "senseamp": senseamp.draw,
              "colza": colperiph.draw_colza, "col6t": colperiph.draw_col6t}


def _check_sizes(cell: str, sizes: dict) -> None:
    if cell not in GENERATORS:
        raise SpecError(f"unknown cell {cell!r}; cells: {', '.join(GENERATORS)}")
    if not isinstance(sizes, dict) or sizes.get("cell") != cell:
        raise SpecError(f"the sizes given are not sizes of {cell}")
    devices = sizes.get("devices")
    if not isinstance(devices, dict) or set(devices) != set(TOPOLOGY[cell]):
        raise SpecError(f"sizes of {cell} must give exactly the devices {', '.join(TOPOLOGY[cell])}")


def draw(cell: str, sizes: dict) -> Canvas:
    """The cell drawn in memory (a Canvas of rectangles on the kit's layers)."""
    _check_sizes(cell, sizes)
    rules, layers = rulesmod.load()
    canvas = Canvas(rules, layers)
    try:
        GENERATORS[cell](canvas, sizes)
    except ValueError as error:
        raise SpecError(str(error)) from None
    return canvas


def footprint(cell: str, sizes: dict) -> tuple:
    """(width_um, height_um) of the cell's bounding box, as signoff measures its area."""
    canvas = draw(cell, sizes)
    x0, y0, x1, y1 = canvas.bbox()
    return ((x1 - x0) / 1000.0, (y1 - y0) / 1000.0)


def connectivity(cell: str, sizes: dict) -> list:
    """Differences between the drawn and the intended nets of CELL at SIZES (empty: none)."""
    return connect.check(draw(cell, sizes))


def build(cell: str, sizes_path: str | Path, out_path: str | Path) -> Path:
    """Draw CELL from SIZES_PATH and write OUT_PATH (GDS), atomically, if its drawn nets are
    the intended ones."""
    sizes = read_sizes(sizes_path, cell)
    if sizes["cell"] != cell:
        raise SpecError(f"{sizes_path} holds sizes of {sizes['cell']}, not {cell}")
    canvas = draw(cell, sizes)
    errors = connect.check(canvas)
    if errors:
        more = f" (and {len(errors) - 1} more)" if len(errors) > 1 else ""
        raise SpecError(f"{cell}: the drawing does not connect as meant: {errors[0]}{more}")
    layout = canvas.to_layout(cell)
    out_path = Path(out_path)
    out_path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=out_path.parent, prefix=f".{out_path.name}.", suffix=".gds")
    os.close(handle)
    try:
        layout.write(temporary)
        os.replace(temporary, out_path)
    except BaseException:
        if os.path.exists(temporary):
            os.unlink(temporary)
        raise
    return out_path

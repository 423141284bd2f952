"""The kit's design rules and layer numbers, read at build time.

Rule values come from the kit's rule table
($PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json,
key drc_rules) by name (Act_a, Gat_b, Cnt_f, M1_b ...); layer numbers come from the
kit's KLayout layer properties (libs.tech/klayout/tech/sg13g2.lyp) by name
(Activ.drawing, Metal1.pin ...). Nothing here retypes a value: a name the kit does not
define is an error (SpecError with one line), never a default.

Lengths are handed out in nanometres (integers) so that the generators draw on the
database grid; the kit's grid rule is 5 nm and every rule value is a multiple of it.
"""

from __future__ import annotations

import functools
import json
import os
import xml.etree.ElementTree as ET
from pathlib import Path

from ..spec import SpecError


def kit_root() -> Path:
    """$PDK_ROOT/ihp-sg13g2 (PDK_ROOT defaults to /opt/pdk, as in sim.py)."""
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"


def rule_table_path() -> Path:
    return kit_root() / "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"


def layer_table_path() -> Path:
    return kit_root() / "libs.tech/klayout/tech/sg13g2.lyp"


class Rules:
    """Named rule values of the kit's table. rules.um('Act_b') -> 0.21, rules.nm('Act_b') -> 210."""

    def __init__(self, path: str | Path | None = None):
        self.path = Path(path) if path else rule_table_path()
        try:
            data = json.loads(self.path.read_text())
        except OSError as error:
            raise SpecError(f"cannot read the kit's rule table {self.path}: {error.strerror or error}") from None
        except json.JSONDecodeError as error:
            raise SpecError(f"the kit's rule table {self.path} is not valid JSON: {error.msg} at line {error.lineno}") from None
        table = data.get("drc_rules") if isinstance(data, dict) else None
        if not isinstance(table, dict) or not table:
            raise SpecError(f"the kit's rule table {self.path} has no drc_rules")
        self.table = table
        self.grid_nm = self.nm("grid")

    def um(self, name: str) -> float:
        if name not in self.table:
            raise SpecError(f"unknown design rule {name!r}: the kit's rule table {self.path} has no such entry")
        value = self.table[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise SpecError(f"design rule {name!r} in {self.path} is not a number ({value!r})")
        return float(value)

    def nm(self, name: str) -> int:
        """The rule in nanometres, checked to be a whole number of nanometres."""
        value = self.um(name) * 1000.0
        whole = round(value)
        if abs(value - whole) > 1e-6:
            raise SpecError(f"design rule {name!r} = {self.um(name)} um is not a whole number of nanometres")
        return whole

    def area_nm2(self, name: str) -> int:
        """An area rule (um2) in nm2."""
        return round(self.um(name) * 1e6)


class Layers:
    """GDS layer/datatype pairs by the kit's layer names, from the .lyp file."""

    def __init__(self, path: str | Path | None = None):
        self.path = Path(path) if path else layer_table_path()
        try:
            root = ET.parse(self.path).getroot()
        except OSError as error:
            raise SpecError(f"cannot read the kit's layer table {self.path}: {error.strerror or error}") from None
        except ET.ParseError as error:
            raise SpecError(f"the kit's layer table {self.path} is not valid XML: {error}") from None
        self.table: dict[str, tuple[int, int]] = {}
        for props in root.iter("properties"):
            name, source = props.findtext("name"), props.findtext("source")
            if not name or not source or "/" not in source:
                continue
            layer, _, datatype = source.partition("@")[0].partition("/")
            try:
                self.table[name.strip()] = (int(layer), int(datatype))
            except ValueError:
                continue
        if not self.table:
            raise SpecError(f"the kit's layer table {self.path} names no layers")

    def __getitem__(self, name: str) -> tuple[int, int]:
        if name not in self.table:
            raise SpecError(f"unknown layer {name!r}: the kit's layer table {self.path} has no such layer")
        return self.table[name]


@functools.lru_cache(maxsize=4)
def load(rules_path: str | None = None, layers_path: str | None = None) -> tuple[Rules, Layers]:
    """The kit's rules and layers, read once per process."""
    return Rules(rules_path), Layers(layers_path)

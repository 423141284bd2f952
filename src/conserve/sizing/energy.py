"""Energy of a ZA zero write of one 16-cell word, estimated from a za8t candidate's own sizes.

A zero write swings the word's WS line and WWL line once, each from the supply,
and a 1->0 write also lifts every cell's QB from 0 to the supply. Each part is
C x VDD^2, with C from the kit's model parameters and the drawn row wire:

    ws   16 (Cox W3 L3 + 2 Cov W3 + c_wire x)           N3 inverts
    wwl  16 (2 Cov W4 + c_wire x)                       WZ is high: N4's channel is gone by the end of a write
    qb   16 (gates of P1, N1 + drains of P2, N2, N4, RB, the Q-QB overlaps twice)

x is the cell's drawn width (conserve.layout.cells.footprint). e00 = ws + wwl
is a 0->0 word, e10 = e00 + qb a 1->0 word, and zero = e00 + e10 the pair of
writes that write_energy_zero_ratio adds up. The gate area counts Cox in full,
so the ws and qb parts are upper figures (threshold and poly depletion left
out), and the junctions are taken at zero bias.
"""

from __future__ import annotations

EPS_OX = 3.9 * 8.854e-3            # fF/um
COLS = 16
# The schematic drain of one finger is W x z1 (sg13_lv_nmos and sg13_lv_pmos, z1 = 0.34 um).
Z1_UM = 0.34
# Metal3 row line, 0.2 um wide at 0.3 um spacing, ground and coupling lumped (Magic 8.3.629
# extraction in "Budget", section The array).
WIRE_FF_PER_UM = 0.2952

# sg13g2_moslv_parm.lib with pre_layout = 1: toxo, toxovo and lov in um, cfrw in fF per um of
# width, cjorbot in fF/um2, cjorsti and cjorgat in fF/um.
KIT = {
    "nmos": {"toxo": 2.2404e-3, "toxovo": 2.2404e-3, "lov": 2.9423e-2, "cfrw": 0.2,
             "cjorbot": 0.97636, "cjorsti": 0.025279, "cjorgat": 0.03},
    "pmos": {"toxo": 1.9704e-3, "toxovo": 1.9704e-3, "lov": 2.5254e-2, "cfrw": 0.1,
             "cjorbot": 0.86306, "cjorsti": 0.031915, "cjorgat": 0.027474},
}
KIND = {"P1": "pmos", "P2": "pmos", "N1": "nmos", "N2": "nmos", "N3": "nmos", "N4": "nmos", "RA": "nmos",
        "RB": "nmos"}
PARTS = ("ws", "wwl", "qb", "e00", "e10", "zero")


def _check(devices: dict) -> None:
    missing = sorted(set(KIND) - set(devices))
    if missing:
        raise ValueError(f"za8t sizes lack {', '.join(missing)}")


def gate(device: str, size: dict) -> float:
    """Gate-area capacitance in inversion, fF."""
    kit = KIT[KIND[device]]
    return EPS_OX / kit["toxo"] * size["w"] * size["l"]


def overlap(device: str, size: dict) -> float:
    """Overlap and outer fringe capacitance of one side of the gate, fF."""
    kit = KIT[KIND[device]]
    return (EPS_OX / kit["toxovo"] * kit["lov"] + kit["cfrw"]) * size["w"]


def junction(device: str, size: dict) -> float:
    """Zero-bias capacitance of the drain junction of a schematic device, fF."""
    kit = KIT[KIND[device]]
    w = size["w"]
    return kit["cjorbot"] * w * Z1_UM + kit["cjorsti"] * 2 * (w + Z1_UM) + kit["cjorgat"] * w


def capacitances(devices: dict, width_um: float, wire: bool = True) -> dict:
    """{part: C in fF per cell} of the WS line, the WWL line and QB; wire=False leaves the row wire out."""
    _check(devices)
    line = WIRE_FF_PER_UM * width_um if wire else 0.0
    d = devices
    qb = (gate("P1", d["P1"]) + 3 * overlap("P1", d["P1"]) + gate("N1", d["N1"]) + 3 * overlap("N1", d["N1"])
          + junction("P2", d["P2"]) + 2 * overlap("P2", d["P2"]) + junction("N2", d["N2"]) + 2 * overlap("N2", d["N2"])
          + junction("N4", d["N4"]) + overlap("N4", d["N4"]) + junction("RB", d["RB"]) + overlap("RB", d["RB"]))
    return {"ws": gate("N3", d["N3"]) + 2 * overlap("N3", d["N3"]) + line,
            "wwl": 2 * overlap("N4", d["N4"]) + line,
            "qb": qb}


def zero_write(devices: dict, vdd: float, wire: bool = True) -> dict:
    """{part: energy in fJ of one 16-cell word} for the parts of PARTS."""
    from ..layout.cells import footprint

    if not vdd > 0:
        raise ValueError(f"supply {vdd} V is not positive")
    _check(devices)
    width_um = footprint("za8t", {"cell": "za8t", "devices": devices})[0]
    c = capacitances(devices, width_um, wire)
    e = {part: COLS * c[part] * vdd ** 2 for part in ("ws", "wwl", "qb")}
    e["e00"] = e["ws"] + e["wwl"]
    e["e10"] = e["e00"] + e["qb"]
    e["zero"] = e["e00"] + e["e10"]
    return e

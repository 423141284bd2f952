"""Data retention voltage from the files that benches/drv.sp writes.

For each stored state (0: Q low, 1: Q high) two findings are made, going down
the deck's list of supply levels:
- static: the lowest level reached before the state's lobe of the hold
  butterfly first closes (its largest square, snm.lobes, is 0);
- restore: the lowest level after which the transient restore (hold at the
  level, supply back up, judge Q against QB) still found the state.
drv_v is the higher of the two: the restore confirms the static level, or
raises it where the state is lost in the transient first. A lobe still open at
the lowest level gives that level (the search's floor) for the state; a state
lost at the top level gives the top level, never a smaller number.
"""

from __future__ import annotations

import dataclasses

from . import MeasureError
from .datafile import read_blocks
from .snm import lobes

LEVEL_TOLERANCE = 1e-6  # V: the same level in two files


@dataclasses.dataclass(frozen=True)
class Finding:
    state: int
    drv_v: float
    static_v: float
    restore_v: float
    note: str


def _state_of(q: float, qb: float, top: float) -> int | None:
    """1 for Q high, 0 for Q low, None when the two lie within half the supply of each other (unresolved)."""
    if q - qb > top / 2:
        return 1
    if qb - q > top / 2:
        return 0
    return None


def static_levels(levels: list, snms: list) -> tuple[float, str]:
    """(lowest level reached before the lobe first closes, words). levels descend; snms in volts."""
    for index, (level, value) in enumerate(zip(levels, snms)):
        if value <= 0:
            if index == 0:
                return level, f"its lobe is closed at the top level {level:g} V"
            return levels[index - 1], (f"its lobe is open down to {levels[index - 1]:g} V "
                                       f"(SNM {snms[index - 1] * 1e3:.2f} mV there) and closed at {level:g} V")
    return levels[-1], f"its lobe is open at every level down to the floor {levels[-1]:g} V (SNM {snms[-1] * 1e3:.2f} mV there)"


def restore_level(levels: list, states: list, state: int) -> tuple[float, str]:
    """(lowest level after which the restore still found the state, words). states[0] is the start."""
    if states[0] != state:
        raise MeasureError(f"the restore of the stored {state} did not start in that state")
    for index, found in enumerate(states[1:]):
        if found != state:
            if index == 0:
                return levels[0], f"the restore lost it after the first level {levels[0]:g} V"
            return levels[index - 1], (f"the restore kept it down to {levels[index - 1]:g} V "
                                       f"and lost it after {levels[index]:g} V")
    return levels[-1], f"the restore kept it after every level down to {levels[-1]:g} V"


def findings(levels: list, snm_by_state: dict, restore_by_state: dict) -> list:
    """[Finding] for the stored 0 then the stored 1."""
    out = []
    for state in (0, 1):
        static_v, static_words = static_levels(levels, snm_by_state[state])
        restore_v, restore_words = restore_level(levels, restore_by_state[state], state)
        drv_v = max(static_v, restore_v)
        if restore_v > static_v:
            verdict = "the restore lost it above the static level, so drv_v is the restore's"
        elif restore_v == static_v:
            verdict = "the restore confirms the static level"
        else:
            verdict = ("the restore confirms the static level and still found the state below it "
                       "(a loss there is slower than the restore's hold)")
        out.append(Finding(state, drv_v, static_v, restore_v,
                           f"stored {state}: {static_words}; {restore_words}: {verdict}"))
    return out


def read(folder: str) -> tuple[list, dict, dict]:
    """(levels, {state: [snm V per level]}, {state: [state found: start, then after each level]})."""
    blocks_b = read_blocks(f"{folder}/drv_b.dat", 4, least_rows=3)
    blocks_a = read_blocks(f"{folder}/drv_a.dat", 4, least_rows=3)
    if len(blocks_b) != len(blocks_a):
        raise MeasureError(f"drv_b.dat holds {len(blocks_b)} levels and drv_a.dat {len(blocks_a)}")
    levels, snms = [], {0: [], 1: []}
    for (_, rows_b), (_, rows_a) in zip(blocks_b, blocks_a):
        level = rows_b[0][1]
        if any(abs(row[1] - level) > LEVEL_TOLERANCE for row in rows_b + rows_a):
            raise MeasureError(f"the butterfly at {level:g} V mixes supply levels")
        if levels and not level < levels[-1] - LEVEL_TOLERANCE:
            raise MeasureError(f"the supply levels do not fall: {level:g} V after {levels[-1]:g} V")
        if not level > 0:
            raise MeasureError(f"a supply level of {level:g} V")
        one, zero = lobes([(q, qb) for _, _, q, qb in rows_b], [(q, qb) for _, _, q, qb in rows_a])
        levels.append(level)
        snms[1].append(one)
        snms[0].append(zero)
    restores = {}
    for state in (0, 1):
        path = f"{folder}/drv_restore_{state}.dat"
        blocks = read_blocks(path, 4, least_rows=2)
        if len(blocks) != 1:
            raise MeasureError(f"{path} holds {len(blocks)} tables, not one")
        rows = blocks[0][1]
        if len(rows) != len(levels) + 1:
            raise MeasureError(f"{path} holds {len(rows)} rows; the start and one row per level ({len(levels) + 1}) belong")
        top = rows[0][1]
        for row, level in zip(rows[1:], levels):
            if abs(row[1] - level) > LEVEL_TOLERANCE:
                raise MeasureError(f"{path}: a row at {row[1]:g} V where the level {level:g} V belongs")
        restores[state] = [_state_of(q, qb, top) for _, _, q, qb in rows]
    return levels, snms, restores


def report(folder: str) -> list:
    """The post's lines: a note per state, then drv_v for the stored 0 and the stored 1."""
    found = findings(*read(folder))
    return [item.note for item in found] + [f"drv_v = {item.drv_v:.4f}" for item in found]

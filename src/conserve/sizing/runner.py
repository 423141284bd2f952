"""ngspice runs of the sign-off bench decks for a candidate cell, with the candidate's write pulse.

The decks are the ones signoff/za16x16.toml names (benches/*.sp); their text is
taken through conserve.sim.deck_body, so the netlist folder is the candidate's.
The one change: the deck's include of build/benches/write.spice (the write pulse
of spec/za8t.toml, written by `conserve bench-params`) is pointed at a
write.spice rendered from the spec or the candidate being sized. Each run has a
folder of its own and one ngspice thread, as in conserve.sim.run_point; any
failed run, missing figure or bad post raises SimError, never a pass or a zero.
"""

from __future__ import annotations

import math
from pathlib import Path

from .. import benchparams, sim
from ..spec import Corner, SpecError


def write_params_text(write: dict, source: str) -> str:
    """The write pulse of a candidate, in the form that conserve.benchparams writes."""
    return f"* Write pulse for sizing, from {source}.\n" + benchparams.params(write)


def run_bench(name: str, corner: Corner, netlist_dir: Path, folder: Path, write_file: Path | None = None,
              deck: Path | None = None, post: str | None = None, seed: int | None = None) -> dict:
    """One bench at one corner in its own folder: {figure: [values]}, through conserve.sim.run_point.

    name: a [[bench]] of signoff/za16x16.toml (deck and post from there), unless deck is given
    (the sizing's own decks for ref6t, with post given or none). A deck that includes the write
    pulse needs write_file."""
    text = Path(deck).read_text() if deck is not None and Path(deck).is_file() else ""
    if deck is None and name in sim.benches() and "deck" in sim.benches()[name]:
        path = sim.ROOT / sim.benches()[name]["deck"]
        text = path.read_text() if path.is_file() else ""
    if "write.spice" in text and write_file is None:
        raise sim.SimError(f"bench {name} includes the write pulse but no write.spice was given")
    return sim.run_point(name, corner, seed, netlist_dir, folder, deck=deck, post=post, write_file=write_file)


def figure(values: dict, key: str, count: int, where: str) -> list:
    """The key's values, exactly count of them and all finite, or SimError."""
    found = values.get(key)
    if not found or len(found) != count or not all(math.isfinite(v) for v in found):
        raise sim.SimError(f"{where}: expected {count} finite value(s) of {key}, found {found!r}")
    return found


def check_corner(corner) -> Corner:
    if not isinstance(corner, Corner):
        raise SpecError(f"not a corner: {corner!r}")
    return corner

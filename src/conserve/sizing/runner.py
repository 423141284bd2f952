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
import os
import subprocess
from pathlib import Path

from .. import sim
from ..spec import Corner, SpecError

WRITE_INCLUDE = "build/benches/write.spice"


def write_params_text(write: dict, source: str) -> str:
    """The .param lines of the write pulse, the same names as conserve.benchparams writes."""
    w = write
    return (f"* Write pulse for sizing, from {source}.\n"
            f".param t_edge={w['edge_ps']:g}p t_pulse={w['pulse_ns']:g}n t_lead={w['ws_lead_ps']:g}p\n"
            f".param t_lag={w['ws_lag_ps']:g}p t_settle={w['settle_ns']:g}n v_assist={w['assist_vdd']:g}\n")


def run_bench(name: str, corner: Corner, netlist_dir: Path, folder: Path, write_file: Path | None = None,
              deck: Path | None = None, post: str | None = None, seed: int | None = None) -> dict:
    """One bench at one corner in its own folder: {figure: [values]}.

    name: a [[bench]] of signoff/za16x16.toml (deck and post from there), unless deck is given
    (the sizing's own decks for ref6t, with post given or none)."""
    if deck is None:
        entry = sim.benches().get(name)
        if entry is None or "deck" not in entry:
            raise sim.SimError(f"no bench {name!r} with a deck in signoff/za16x16.toml")
        deck = sim.ROOT / entry["deck"]
        post = entry.get("post")
    if not Path(deck).is_file():
        raise sim.SimError(f"bench deck {deck} is missing")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(sim.spiceinit())
    body = sim.deck_body(Path(deck), netlist_dir)
    if WRITE_INCLUDE in body or "write.spice" in body:
        if write_file is None:
            raise sim.SimError(f"bench {name} includes the write pulse but no write.spice was given")
        body = body.replace(str(sim.ROOT / WRITE_INCLUDE), str(Path(write_file).resolve()))
    (folder / "run.sp").write_text(f"* {name} at {corner.name} (sizing)\n{sim.header(corner, seed)}{body}\n.end\n")
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder), PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=env, capture_output=True, text=True,
                              timeout=900)
    except FileNotFoundError:
        raise sim.SimError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise sim.SimError(f"ngspice timed out for {name} at {corner.name}; see {folder}") from None
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    bad = [line for line in log.split("\n") if sim._ERROR.search(line)]
    if done.returncode or bad:
        raise sim.SimError(f"ngspice failed for {name} at {corner.name}: "
                           f"{(bad or ['exit ' + str(done.returncode)])[0].strip()}; see {folder}/run.log")
    values = sim.parse_values(done.stdout)
    if post:
        env.update(SIGNOFF_DIR=str(folder), SIGNOFF_CORNER=corner.name, SIGNOFF_VDD=f"{corner.vdd:g}",
                   SIGNOFF_TEMP=f"{corner.temp:g}", SIGNOFF_PROCESS=corner.process, SIGNOFF_SEED=str(seed or ""))
        done = subprocess.run(["bash", "-e", "-o", "pipefail", "-c", post], cwd=sim.ROOT, env=env,
                              capture_output=True, text=True)
        (folder / "post.log").write_text(done.stdout + done.stderr)
        if done.returncode:
            raise sim.SimError(f"the post of bench {name} failed at {corner.name}: "
                               f"{(done.stderr.strip().splitlines() or ['?'])[-1]}")
        values.update(sim.parse_values(done.stdout))
    return values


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

"""ngspice runs of the sign-off decks for characterisation and sizing, one folder and one thread a run."""

from __future__ import annotations

import concurrent.futures
import math
import os
import re
import subprocess
import tomllib
from pathlib import Path

from .spec import Corner, SpecError

ROOT = Path(__file__).resolve().parents[2]
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = PDK / "libs.tech/ngspice/models"
OSDI = PDK / "libs.tech/ngspice/osdi"
_VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
_ERROR = re.compile(r"^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|Timestep too small|no such command|"
                    r"Unable to open input file|^Undefined parameter|Too (few|many) parameters for subcircuit")


class SimError(SpecError):
    """An ngspice run that failed; never a pass or a zero."""


def benches(config: Path | None = None) -> dict:
    """{name: [[bench]] entry} of the sign-off configuration, so that both run the same decks."""
    config = config or ROOT / "signoff/za16x16.toml"
    try:
        data = tomllib.loads(config.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SpecError(f"cannot read {config}: {error}") from None
    return {entry["name"]: entry for entry in data.get("bench", [])}


def header(corner: Corner, seed: int | None) -> str:
    """Model sections of the corner (the mismatch ones with a seed), temperature and supply."""
    end = "_mismatch" if seed else ""
    lines = [f".lib {MODELS}/cornerMOSlv.lib mos_{corner.process}{end}", f".lib {MODELS}/cornerDIO.lib dio_tt",
             f".option seed={seed or 1}", f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]
    return "\n".join(lines) + "\n"


def spiceinit() -> str:
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {path}" for path in sorted(OSDI.glob("*.osdi"))]
    return "\n".join(lines) + "\n"


def deck_body(deck: Path, netlist_dir: Path) -> str:
    """The deck without its title line, with $ROOT and the netlist folder filled in."""
    text = deck.read_text()
    lines = text.split("\n")[1:]
    body = "\n".join(lines).replace("$ROOT", str(ROOT))
    default = str(ROOT / "build/netlist")
    return body.replace(default, str(netlist_dir.resolve()))


def parse_values(text: str) -> dict:
    """{name: [values]} of the 'name = number' lines; ngspice's failed measures give nan."""
    found: dict = {}
    for line in text.split("\n"):
        match = _VALUE.match(line)
        if match:
            found.setdefault(match[1].lower(), []).append(float(match[2]))
        elif re.match(r"^\s*(\w+)\s*=\s*failed", line):
            found.setdefault(line.split("=")[0].strip().lower(), []).append(math.nan)
    return found


WRITE_INCLUDE = "build/benches/write.spice"


def run_point(name: str, corner: Corner, seed: int | None, netlist_dir: Path, folder: Path, *,
              deck: Path | None = None, post: str | None = None, write_file: Path | None = None) -> dict:
    """{figure: [values]} of one bench at one corner and sample, run in its own folder.

    A deck given here replaces the [[bench]] entry's; write_file replaces the write pulse that the
    deck includes (the sizing's candidates).
    """
    if deck is None:
        entry = benches().get(name)
        if entry is None or "deck" not in entry:
            raise SimError(f"no bench {name!r} with a deck in signoff/za16x16.toml")
        deck, post = ROOT / entry["deck"], entry.get("post")
    if not Path(deck).is_file():
        raise SimError(f"bench deck {deck} is missing")
    if not MODELS.is_dir():
        raise SimError(f"the kit ihp-sg13g2 is not under PDK_ROOT: no folder {MODELS}")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    body = deck_body(Path(deck), netlist_dir)
    if write_file is not None:
        body = body.replace(str(ROOT / WRITE_INCLUDE), str(Path(write_file).resolve()))
    (folder / "run.sp").write_text(f"* {name} at {corner.name} seed {seed}\n{header(corner, seed)}{body}\n.end\n")
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder), PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=env, capture_output=True, text=True,
                              timeout=900)
    except FileNotFoundError:
        raise SimError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise SimError(f"ngspice timed out for {name} at {corner.name}; see {folder}") from None
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    bad = [line for line in log.split("\n") if _ERROR.search(line)]
    if done.returncode or bad:
        raise SimError(f"ngspice failed for {name} at {corner.name}: {(bad or ['exit ' + str(done.returncode)])[0].strip()}"
                       f"; see {folder}/run.log")
    values = parse_values(done.stdout)
    if post:
        env.update(SIGNOFF_DIR=str(folder), SIGNOFF_CORNER=corner.name, SIGNOFF_VDD=f"{corner.vdd:g}",
                   SIGNOFF_TEMP=f"{corner.temp:g}", SIGNOFF_PROCESS=corner.process, SIGNOFF_SEED=str(seed or ""))
        done = subprocess.run(["bash", "-e", "-o", "pipefail", "-c", post], cwd=ROOT, env=env,
                              capture_output=True, text=True)
        (folder / "post.log").write_text(done.stdout + done.stderr)
        if done.returncode:
            raise SimError(f"the post of bench {name} failed at {corner.name}: {(done.stderr.strip().splitlines() or ['?'])[-1]}")
        values.update(parse_values(done.stdout))
    return values


def sweep(name: str, corners: list, samples: int = 0, seed: int = 1, netlist_dir: Path = ROOT / "build/netlist",
          jobs: int | None = None, runs: Path = ROOT / "build/runs") -> list:
    """[(corner, sample seed or None, values)] in a fixed order, whatever the number of workers.

    Sample k at seed s runs with ngspice seed s * 10000 + k, the same draw at every corner.
    """
    points = [(corner, None) for corner in corners] if not samples else \
        [(corner, seed * 10_000 + index + 1) for corner in corners for index in range(samples)]
    jobs = jobs or os.cpu_count() or 1

    def one(point):
        corner, sample = point
        folder = runs / name / (corner.name + (f"_s{sample}" if sample else ""))
        return corner, sample, run_point(name, corner, sample, netlist_dir, folder)

    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(one, points))


def format_table(table: list) -> str:
    names = list(dict.fromkeys(key for _, _, values in table for key in values))
    lines = ["corner  sample  " + "  ".join(names)]
    for corner, sample, values in table:
        cells = [" ".join(f"{v:.5g}" for v in values.get(key, [])) or "-" for key in names]
        lines.append(f"{corner.name}  {sample or '-'}  " + "  ".join(cells))
    return "\n".join(lines)

"""`conserve size cell`: sizes of za8t and ref6t from margin equations, then optuna trials on ngspice.

    conserve size cell --vdd 1.2 --spec spec/za8t.toml [--out build/sizes]

Steps (each ngspice run one thread, two runs at a time, corners in the spec's order):

1. Device model: one DC run per corner fits the compact model of
   conserve.sizing.devmodel (15 runs).
2. ref6t: the candidates of REF6T_GRID in order of drawn area
   (conserve.layout.cells.footprint); the margin equations
   (conserve.sizing.equations) screen each at every corner, and the first that
   they pass is run at every corner on the sizing's ref6t decks; the first
   that meets every guarded target there is the 6T reference: as small as the
   grid and the rules allow, at the same hold, write and read targets.
3. za8t, equations: for each inverter-A choice of ZA_A_CHOICES, scipy's brentq
   solves the narrowest N2 = N3 that meets the read target and the narrowest
   N4 (at each length of N4_LENGTHS) that meets both write targets, at the
   corners where the equations find each row worst; the smallest drawn area
   that meets every target is the equations' answer (with more corners added
   when a full pass over all corners finds a new worst one). The answer runs at
   every corner on the sign-off decks (wtrip, hold, read), which gives each
   row's mc_worst worst corners (the screen corners), and on the spec's
   mismatch samples there, which give each row's sigma.
4. za8t, optuna refinement (conserve.sizing.refine): a TPE sampler seeded with
   refine.seed runs refine.trials trials one at a time, the answer first. A
   trial's sizes lie on the 5 nm grid; one outside the area goal (the spec's
   cell_area_ratio times ref6t's drawn area) scores without a run, the others
   run the screen benches at the screen corners. A trial meets when every row
   lies inside its guarded target and mc_guard_sigma sigma inside its limit,
   and scores its area, else the area goal plus its shortfall. The refine.verify
   smallest trials that met (ties in area broken by the zero-write energy that
   conserve.sizing.energy estimates from the sizes) run at every corner, then on drv.sp, then on the
   mismatch samples at each row's worst corners (every limit on each sample
   and the worst corner's figure mc_guard_sigma sigma inside the limit); the
   first that holds is the result.
5. Writes OUT/za8t.json, OUT/ref6t.json (devices, the figures found with each
   row's worst corner by conserve.spec.worst, and za8t's mismatch margins) and OUT/za8t.spice,
   OUT/ref6t.spice, atomically, after everything has run.

With --from DIR --trials N the command re-sizes za8t from the committed sizes in DIR:
no device model and no equations stage, the start run at every corner, the guard bands
from the mismatch margins recorded in DIR/za8t.json, then steps 4 and 5 with N trials;
ref6t is written as committed. This is the build of the planted fault worst_swap.

Every worst corner is picked by conserve.spec.worst. When no candidate meets
every target, the least short one is still written, with the rows it misses
under "unmet", and the command exits non-zero naming them.
"""

from __future__ import annotations

import concurrent.futures
import itertools
import json
import math
import time
from pathlib import Path

import click
from scipy.optimize import brentq

from .. import netlist as nl
from .. import spec as specmod
from ..spec import SpecError
from . import devmodel, energy, equations, evaluate, refine
from .rows import (BENCH_OF, GRID_UM, ROW_SCALE, ROWS, ZA_FIXED, area, row_values, row_worst, snap,
                   snap_up, worst_corners, za_devices)


class SizingUnmet(SpecError):
    """Sizes were written, but they miss a guarded target; the command exits non-zero."""


W_MAX = 1.0
JOBS = 2

# ref6t: pMOS P1 = P2, pull-down N1 = N2, access A1 = A2; (w, l) in um.
REF6T_GRID = {"P": [(0.15, 0.13), (0.15, 0.18), (0.15, 0.25)],
              "N": [(0.15, 0.13), (0.2, 0.13), (0.25, 0.13), (0.3, 0.13)],
              "A": [(0.15, 0.13), (0.2, 0.13), (0.25, 0.13)]}
REF6T_VERIFY = 6                 # at most this many ref6t candidates run on ngspice at every corner
# za8t: inverter A choices (N1 w, N1 l, P1 l), P1 w 0.15; N4 lengths (P2, RA: rows.ZA_FIXED).
# A short P1 and a long N1 are the write study's levers for the read margin and the write.
ZA_A_CHOICES = [(w, l, pl) for w in (0.3, 0.4, 0.5, 0.6) for l in (0.2, 0.3, 0.5) for pl in (0.13, 0.2, 0.3)]
N4_LENGTHS = (0.4, 0.5)


def ref_devices(p, n, a) -> dict:
    table = {"P1": p, "P2": p, "N1": n, "N2": n, "A1": a, "A2": a}
    return {name: {"w": snap(table[name][0]), "l": snap(table[name][1])} for name in nl.TOPOLOGY["ref6t"]}


def rows_in(result: dict) -> list:
    return [row for row, (figs, _, _) in ROWS.items() if all(fig in v for v in result.values() for fig in figs)]


def by_area(cell: str, candidates: list) -> list:
    """[(area, devices)] in order of drawn area, ties in the order of their JSON text: whatever the input order."""
    rows = sorted((area(cell, d), json.dumps(d, sort_keys=True), d) for d in candidates)
    return [(a, d) for a, _, d in rows]


def shortfall(result: dict, targets: dict) -> float:
    """Sum of the unmet margins (<= 0; 0 when every row is met): the larger, the less short."""
    return sum(min(0.0, m) for m in margins(result, targets).values())


def margins(result: dict, targets: dict) -> dict:
    """{row: margin of the worst corner inside the guarded target, in units of ROW_SCALE} (negative: unmet)."""
    return {row: targets[ROWS[row][2]].margin(row_worst(result, row)[1]) / ROW_SCALE[row] for row in rows_in(result)}


def sample_values(samples: dict, row: str) -> list:
    """Per sample, the row's worst lobe or state."""
    figs, sense, _ = ROWS[row]
    columns = [samples.get(fig) or [] for fig in figs]
    if len({len(c) for c in columns}) != 1 or not columns[0]:
        raise SpecError(f"{row}: the samples of {', '.join(figs)} are missing or of unequal count")
    pick = min if sense == "min" else max
    return [pick(values) for values in zip(*columns)]


def mismatch_margins(result: dict, samples: dict, targets: dict, count: int, guard_sigma: float) -> dict:
    """{row: {"corners": {corner: {"worst", "mean", "sigma", "misses"}}, "worst_corner", "margin_sigma", "met"}}.

    samples: {(bench, corner): {figure: [values]}}, at least each row's count worst corners of
    result. A sample misses when it lies outside the limit (the specification's, not the guarded
    target). margin_sigma is the distance of the worst corner's nominal figure inside the limit
    over the sigma of that corner's samples.
    """
    out = {}
    for row in rows_in(result):
        target = targets[ROWS[row][2]]
        limit, sense = (target.min, "min") if target.min is not None else (target.max, "max")
        inside = (lambda v: v - limit) if sense == "min" else (lambda v: limit - v)
        corners = {}
        for corner in worst_corners(result, row, count):
            if (BENCH_OF[row], corner) not in samples:
                raise SpecError(f"{row}: no samples of bench {BENCH_OF[row]} at its worst corner {corner}")
            values = sample_values(samples[(BENCH_OF[row], corner)], row)
            if len(values) < 2:
                raise SpecError(f"{row} at {corner}: a sigma needs at least two samples")
            mean = sum(values) / len(values)
            sigma = math.sqrt(sum((v - mean) ** 2 for v in values) / (len(values) - 1))
            corners[corner] = {"worst": specmod.worst(dict(enumerate(values)), sense)[1], "mean": mean,
                               "sigma": sigma, "misses": sum(1 for v in values if inside(v) < 0)}
        worst_corner = next(iter(corners))
        sigma = corners[worst_corner]["sigma"]
        distance = inside(row_values(result, row)[worst_corner])
        margin = distance / sigma if sigma > 0 else (math.inf if distance >= 0 else -math.inf)
        met = all(c["misses"] == 0 for c in corners.values()) and margin >= guard_sigma
        out[row] = {"corners": corners, "worst_corner": worst_corner, "margin_sigma": margin, "met": met}
    return out


class Sizer:
    def __init__(self, spec, out_dir: Path, work: Path | None = None, log=click.echo):
        self.spec = spec
        self.out_dir = Path(out_dir)
        self.work = Path(work) if work else self.out_dir.parent / "sizing"
        self.corners = list(spec.corners)
        self.targets = spec.targets
        self.write = dict(spec.write)
        self.counter = evaluate.Counter()
        self.log = log
        self.models: dict = {}
        self.notes: list = []
        self.runs_to_met: int | None = None

    # -- ngspice -----------------------------------------------------------------------------------
    def fit_models(self) -> None:
        def one(corner):
            return corner.name, devmodel.fit(corner, self.work / "devmodel" / corner.name)
        with concurrent.futures.ThreadPoolExecutor(max_workers=JOBS) as pool:
            self.models = dict(pool.map(one, self.corners))
        self.counter.runs += len(self.corners)

    def run(self, cell, devices, corners, benches) -> dict:
        return evaluate.evaluate(cell, devices, self.write, corners, benches, self.work / "runs", jobs=JOBS,
                                 counter=self.counter)

    def mismatch(self, cell, devices, result) -> dict:
        """mismatch_margins of a candidate: the spec's samples at each row's worst corners."""
        by_name = {c.name: c for c in self.corners}
        seeds = [self.spec.mc_seed * 10_000 + k for k in range(1, self.spec.mc_samples + 1)]
        wanted: dict = {}
        for row in rows_in(result):
            for corner in worst_corners(result, row, self.spec.mc_worst):
                wanted.setdefault(BENCH_OF[row], [])
                if corner not in wanted[BENCH_OF[row]]:
                    wanted[BENCH_OF[row]].append(corner)
        points = [(bench, by_name[c], seeds) for bench in sorted(wanted) for c in wanted[bench]]
        samples = evaluate.evaluate_samples(cell, devices, self.write, points, self.work / "runs", jobs=JOBS,
                                            counter=self.counter)
        return mismatch_margins(result, samples, self.targets, self.spec.mc_worst, self.spec.mc_guard_sigma)

    # -- equations ---------------------------------------------------------------------------------
    def predict(self, cell, devices, corner_names) -> dict:
        return {name: equations.predict(cell, devices, self.write, self.models[name]) for name in corner_names}

    def meets(self, result: dict) -> bool:
        return all(m >= 0 for m in margins(result, self.targets).values())

    # -- ref6t -------------------------------------------------------------------------------------
    def size_ref6t(self) -> tuple:
        names = [c.name for c in self.corners]
        cands = [ref_devices(p, n, a) for p, n, a in itertools.product(REF6T_GRID["P"], REF6T_GRID["N"],
                                                                        REF6T_GRID["A"])]
        fallback = None
        verified = 0
        for a, devices in by_area("ref6t", cands):
            eq = self.predict("ref6t", devices, names)
            if not self.meets(eq):
                continue
            if verified == REF6T_VERIFY:
                break
            verified += 1
            result = self.run("ref6t", devices, self.corners, ("wtrip", "hold", "read"))
            short = shortfall(result, self.targets)
            self.log(f"size cell: ref6t {_brief(devices)} area {a:.3f} um2: "
                     + ", ".join(f"{row} {v:.4g} at {c}" for row, (c, v) in
                                 ((r, row_worst(result, r)) for r in rows_in(result))))
            if short >= 0:
                return devices, a, result
            if fallback is None or short > fallback[3]:
                fallback = (devices, a, result, short)
        if fallback is None:
            raise SpecError("no ref6t candidate passes the margin equations; the grid REF6T_GRID is too small")
        self.notes.append("ref6t: no candidate met every guarded target; the least short one is written")
        return fallback[:3]

    # -- za8t: equations ---------------------------------------------------------------------------
    def _eq_rows(self, devices, corner_names, rows) -> dict:
        """{row: margin} of the equations at the given corners (only the rows asked)."""
        out = {}
        for name in corner_names:
            c = equations.Cell("za8t", devices, self.models[name])
            fig = {}
            if "read_snm" in rows:
                fig["read0"], fig["read1"] = c.snm("read")
            if "hold_snm" in rows:
                fig["hold0"], fig["hold1"] = c.snm("hold")
            if "write_trip_1to0" in rows:
                fig["w1to0"] = c.write_1to0(self.write["pulse_ns"] * 1e-9, self.write["assist_vdd"])
            if "write_trip_0to1" in rows:
                fig["w0to1"] = c.write_0to1(self.write["assist_vdd"])
            out[name] = fig
        return {row: m for row, m in margins(out, self.targets).items() if row in rows}

    def _narrowest(self, f, lo=0.15, hi=W_MAX) -> tuple:
        """(the narrowest width in [lo, hi] with f(width) >= 0, met?); f rises with the width."""
        flo, fhi = f(lo), f(hi)
        if flo >= 0:
            return lo, True
        if fhi < 0:
            return hi, False
        return snap_up(brentq(f, lo, hi, xtol=GRID_UM / 2)), True

    def equations_answer(self) -> tuple:
        """(devices, raw equation figures at every corner): the smallest drawn area that the equations
        find meeting every target."""
        start = za_devices(0.4, 0.3, 0.3, 0.3, 0.5, 0.4, 0.15)
        names = [c.name for c in self.corners]
        full = self.predict("za8t", start, names)
        critical = {row: [row_worst(full, row)[0]] for row in ROWS if row != "retention"}
        for _ in range(3):
            best = None
            for n1w, n1l, p1l in ZA_A_CHOICES:
                base = dict(n1w=n1w, n1l=n1l, p1l=p1l, n4w=0.3, n4l=0.5, n23w=0.3, rbw=0.15)
                read = lambda w: self._eq_rows(za_devices(**dict(base, n23w=w)), critical["read_snm"],
                                               ("read_snm",))["read_snm"]
                n23w, ok_read = self._narrowest(read)
                for n4l in N4_LENGTHS:
                    def write(w, row):
                        d = za_devices(**dict(base, n23w=n23w, n4w=w, n4l=n4l))
                        return self._eq_rows(d, critical[row], (row,))[row]
                    w10, ok10 = self._narrowest(lambda w: write(w, "write_trip_1to0"))
                    w01, ok01 = self._narrowest(lambda w: write(w, "write_trip_0to1"))
                    devices = za_devices(**dict(base, n23w=n23w, n4w=max(w10, w01), n4l=n4l))
                    hold = self._eq_rows(devices, critical["hold_snm"], ("hold_snm",))["hold_snm"]
                    met = ok_read and ok10 and ok01 and hold >= 0
                    key = (not met, area("za8t", devices), json.dumps(devices, sort_keys=True))
                    if best is None or key < best[0]:
                        best = (key, devices)
            devices = best[1]
            full = self.predict("za8t", devices, names)
            grown = False
            for row in critical:
                corner, _ = row_worst(full, row)
                if corner not in critical[row]:
                    critical[row].append(corner)
                    grown = True
            if not grown:
                break
        return devices, full

    # -- za8t: optuna refinement ----------------------------------------------------------------
    def size_za8t(self, ref_area: float) -> tuple:
        answer, eq_full = self.equations_answer()
        self.log(f"size cell: za8t equations' answer {_brief(answer)} area {area('za8t', answer):.3f} um2; "
                 + ", ".join(f"{row} {v:.4g} at {c}" for row, (c, v) in
                             ((r, row_worst(eq_full, r)) for r in rows_in(eq_full))))
        full = self.run("za8t", answer, self.corners, ("wtrip", "hold", "read"))
        self.log("size cell: za8t answer on the benches: " + ", ".join(
            f"{row} {v:.4g} at {c}" for row, (c, v) in ((r, row_worst(full, r)) for r in rows_in(full))))

        # screen corners and mismatch guard from the answer, then the trials
        guard = {}
        if self.spec.mc_worst:
            guard = refine.guard_bands(self.mismatch("za8t", answer, full), self.spec.mc_guard_sigma)
        return self.refine_and_verify(answer, full, guard, ref_area, self.spec.refine_trials)

    def size_za8t_from(self, start: dict, found: dict, ref_area: float, trials: int) -> tuple:
        """size_za8t without the equations stage: the trials start from committed sizes, and the guard
        bands come from the mismatch margins recorded with them (found, as a sizes file holds them)."""
        self.log(f"size cell: za8t from {_brief(start)} area {area('za8t', start):.3f} um2")
        full = self.run("za8t", start, self.corners, ("wtrip", "hold", "read"))
        self.log("size cell: za8t start on the benches: " + ", ".join(
            f"{row} {v:.4g} at {c}" for row, (c, v) in ((r, row_worst(full, r)) for r in rows_in(full))))
        guard = refine.guard_bands(found, self.spec.mc_guard_sigma) if self.spec.mc_worst else {}
        return self.refine_and_verify(start, full, guard, ref_area, trials)

    def refine_and_verify(self, answer: dict, full: dict, guard: dict, ref_area: float, trials: int) -> tuple:
        screen = refine.screen_corners(full, max(1, self.spec.mc_worst))
        bound = self.targets["cell_area_ratio"].bound * ref_area
        refiner = refine.Refiner(self, screen, guard, bound, self.spec.refine_seed)
        refiner.study(answer, trials)
        ranked = refiner.ranked()
        by_area = refiner.ranked(by_energy=False)
        moved = sum(1 for one, other in zip(ranked, by_area) if one[1] != other[1])
        self.log(f"size cell: za8t energy term: {moved} of {len(ranked)} trials that met change place against "
                 f"the order by area alone; the first {'changes' if ranked[:1] != by_area[:1] else 'stays'}")
        self.log(f"size cell: za8t refinement: {trials} trials at "
                 + "; ".join(f"{bench} {', '.join(names)}" for bench, names in screen.items())
                 + f", {len(ranked)} met every guarded target there"
                 + (f", the first after {refiner.runs_to_met} ngspice runs" if refiner.runs_to_met else ""))
        self.runs_to_met = refiner.runs_to_met

        # the least area first, at every corner, then retention, then mismatch
        tried = {json.dumps(answer, sort_keys=True): (area("za8t", answer), full, answer)}
        held_nominal = None
        for a, devices in ranked[:self.spec.refine_verify]:
            result = self.run("za8t", devices, self.corners, ("wtrip", "hold", "read"))
            tried[json.dumps(devices, sort_keys=True)] = (a, result, devices)
            if not self.meets(result):
                continue
            drv = self.run("za8t", devices, self.corners, ("drv",))
            for name in result:
                result[name].update(drv[name])
            if not self.meets(result):
                continue
            self.log(f"size cell: za8t {_brief(devices)} meets every row at every corner, "
                     f"{self.counter.runs} ngspice runs so far")
            if not self.spec.mc_worst:
                return devices, a, result, {}
            found = self.mismatch("za8t", devices, result)
            self.log(f"size cell: za8t {_brief(devices)} under mismatch: " + ", ".join(
                f"{row} {m['margin_sigma']:+.2f} sigma at {m['worst_corner']}"
                + ("" if m["met"] else " (unmet)") for row, m in found.items()))
            if all(m["met"] for m in found.values()):
                return devices, a, result, found
            if held_nominal is None:
                held_nominal = (devices, a, result, found)
        if held_nominal is not None:
            self.notes.append("za8t: no verified candidate of the refinement met every row under mismatch; "
                              "the first that met every guarded target at the corners is written")
            return held_nominal

        # nothing met every target at every corner: the least short candidate that ran everywhere
        best = None
        for key in sorted(tried):
            a, result, devices = tried[key]
            if a > bound + 1e-9:
                continue
            score = shortfall(result, self.targets)
            if best is None or score > best[3]:
                best = (devices, a, result, score)
        if best is None:
            a, result, _ = tried[json.dumps(answer, sort_keys=True)]
            best = (answer, a, result, 0.0)
        devices, a, result, _ = best
        if "drv0" not in next(iter(result.values())):
            drv = self.run("za8t", devices, self.corners, ("drv",))
            for name in result:
                result[name].update(drv[name])
        self.notes.append(f"za8t: no candidate of the refinement met every guarded target at every corner "
                          f"({len(ranked)} met them at the screen corners, {min(len(ranked), self.spec.refine_verify)} "
                          "were run at every corner); the least short one that ran at every corner is written")
        return devices, a, result, {}


def _brief(devices: dict) -> str:
    return " ".join(f"{n} {d['w']:g}/{d['l']:g}" for n, d in devices.items())


def predicted(result: dict) -> dict:
    return {row: {"figure": round(value, 4), "corner": corner}
            for row, (corner, value) in ((r, row_worst(result, r)) for r in rows_in(result))}


def document(cell: str, devices: dict, area_um2: float, result: dict, spec, found: dict | None = None) -> dict:
    doc = {
        "cell": cell,
        "generated_by": f"conserve size cell --vdd {spec.vdd:g} --spec {spec.path.as_posix()}",
        "devices": devices,
        "area_um2": area_um2,
        "write": {k: spec.write[k] for k in specmod.WRITE_KEYS},
        "predicted": predicted(result),
    }
    if cell == "za8t":
        doc["energy_fj"] = {part: round(value, 2) for part, value in energy.zero_write(devices, spec.vdd).items()}
    if found:
        doc["mismatch"] = {row: {"worst_corner": m["worst_corner"], "margin_sigma": round(m["margin_sigma"], 2),
                                 "corners": {c: {k: round(v, 4) for k, v in f.items()} for c, f in m["corners"].items()}}
                           for row, m in found.items()}
    return doc


def committed(start_dir: Path) -> dict:
    """{cell: sizes document} of the committed za8t.json and ref6t.json in start_dir; za8t's must hold
    its mismatch margins, from which a re-size takes its guard bands."""
    docs = {}
    for cell in ("za8t", "ref6t"):
        path = Path(start_dir) / f"{cell}.json"
        devices = nl.read_sizes(path)["devices"]
        doc = json.loads(path.read_text())
        if doc.get("unmet"):
            raise SpecError(f"{path} is marked unmet; a re-size starts only from accepted sizes")
        docs[cell] = dict(doc, devices=devices)
    found = docs["za8t"].get("mismatch")
    if not isinstance(found, dict) or not found:
        raise SpecError(f"{Path(start_dir) / 'za8t.json'} holds no mismatch margins to take the guard bands from")
    for row, m in found.items():
        try:
            float(m["corners"][m["worst_corner"]]["sigma"])
        except (KeyError, TypeError, ValueError):
            raise SpecError(f"{Path(start_dir) / 'za8t.json'}: the mismatch margin of {row} has no sigma "
                            "at its worst corner") from None
    return docs


def run(spec, out_dir: Path, work: Path | None = None, start_dir: Path | None = None,
        trials: int | None = None, samples: int | None = None, seed: int | None = None) -> dict:
    """Size both cells and write OUT/{za8t,ref6t}.{json,spice}; returns {cell: document}.

    With start_dir, ref6t is kept as committed there and za8t is re-sized from its committed sizes
    with trials trials and no equations stage (the worst_swap fault's build)."""
    start = time.time()
    trials = spec.refine_trials if trials is None else trials
    sizer = Sizer(spec, Path(out_dir), work)
    if start_dir is None:
        sizer.fit_models()
        ref, ref_area, ref_result = sizer.size_ref6t()
        za, za_area, za_result, za_mismatch = sizer.size_za8t(ref_area)
        ref_doc = document("ref6t", ref, ref_area, ref_result, spec)
    else:
        kept = committed(start_dir)
        ref_doc = kept["ref6t"]
        ref_area = area("ref6t", ref_doc["devices"])
        za, za_area, za_result, za_mismatch = sizer.size_za8t_from(
            kept["za8t"]["devices"], kept["za8t"]["mismatch"], ref_area, trials)
    docs = {"za8t": document("za8t", za, za_area, za_result, spec, za_mismatch), "ref6t": ref_doc}
    if start_dir is not None:
        docs["za8t"]["generated_by"] += f" --from {Path(start_dir).as_posix()} --trials {trials}"
    if samples is not None:
        docs["za8t"]["generated_by"] += f" --samples {samples}"
    if seed is not None:
        docs["za8t"]["generated_by"] += f" --seed {seed}"
    ratio = za_area / ref_area
    goal = spec.targets["cell_area_ratio"]
    misses = misses_of(docs, spec)
    misses["za8t"] += [f"{row}_mc_worst" for row, m in za_mismatch.items() if not m["met"]]
    if goal.margin(ratio) < 0:
        misses["za8t"].append("cell_area_ratio")
    for cell, doc in docs.items():
        if misses[cell]:
            doc["unmet"] = misses[cell]
    texts = {}
    for cell, doc in docs.items():
        texts[f"{cell}.json"] = json.dumps(doc, indent=2) + "\n"
        texts[f"{cell}.spice"] = nl.render({"cell": cell, "devices": doc["devices"]},
                                           f"{Path(out_dir).as_posix()}/{cell}.json", doc["generated_by"])
    for name, text in texts.items():       # every output rendered before any is written
        nl.write_atomic(Path(out_dir) / name, text)
    sizer.log(f"size cell: za8t {za_area:.3f} um2, ref6t {ref_area:.3f} um2, cell_area_ratio {ratio:.3f} "
              f"(goal {goal.bound:g}): {'met' if goal.margin(ratio) >= 0 else 'UNMET'}")
    sizer.log("size cell: za8t zero-write estimate of a 16-cell word, fJ: "
              + ", ".join(f"{part} {value:.1f}" for part, value in docs["za8t"]["energy_fj"].items()))
    for cell, doc in docs.items():
        for row, p in doc["predicted"].items():
            target = spec.targets[ROWS[row][2]]
            met = "met" if target.margin(p["figure"]) >= 0 else "UNMET"
            sizer.log(f"size cell: {cell} {row} {p['figure']:.4g} at {p['corner']} "
                      f"(guarded target {target.bound:g}): {met}")
    for note in sizer.notes:
        sizer.log(f"size cell: {note}")
    sizer.log(f"size cell: {sizer.counter.runs} ngspice runs, {time.time() - start:.0f} s on {JOBS} processes")
    missed = [f"{cell} {row}" for cell, rows in misses.items() for row in rows]
    if missed:
        raise SizingUnmet(f"size cell: no size met every guarded target; the best candidate is written to "
                          f"{Path(out_dir).as_posix()} marked unmet; it misses {', '.join(missed)}")
    return docs


def misses_of(docs: dict, spec) -> dict:
    """{cell: [rows whose predicted figure lies outside the guarded target]}, in the rows' order."""
    return {cell: [row for row, p in doc["predicted"].items() if spec.targets[ROWS[row][2]].margin(p["figure"]) < 0]
            for cell, doc in docs.items()}

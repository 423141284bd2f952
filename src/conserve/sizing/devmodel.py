"""A compact model of sg13_lv_nmos and sg13_lv_pmos per corner, fitted to ngspice DC curves.

The margin equations (conserve.sizing.equations) need each device's current
at a few bias points at every corner. This model is an alpha-power law
(Sakurai-Newton) with a smooth subthreshold tail, written per unit W/L:

    veff = n phi_t ln(1 + exp((Vgs - Vt) / (n phi_t)))          (-> Vgs - Vt above threshold)
    Isat = K (W/L) veff^alpha ,   Vdsat = rho veff + 2 phi_t
    Id   = Isat (1 - (1 - Vds/Vdsat)^2)  below Vdsat, Isat above (times 1 + lam Vds)
    Vt   = Vt0 + gam Vsb - eta Vds

fitted per corner and per drawn width and length on the grid WIDTHS x LENGTHS
(interpolated linearly in 1/W and 1/L between them: this kit's threshold
falls with L and narrow devices differ), from one ngspice run per corner:
Id-Vgs at |Vds| = vdd and at 50 mV, Id-Vds at |Vgs| = vdd, and Id-Vgs at
|Vsb| = 0.4 V for the body effect.
"""

from __future__ import annotations

import math
import os
import subprocess
from dataclasses import astuple, dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from .. import sim
from ..spec import Corner

LENGTHS = (0.13, 0.18, 0.25, 0.35, 0.5, 0.75, 1.0)
WIDTHS = (0.15, 0.3, 1.0)
GRID = [(w, l) for w in WIDTHS for l in LENGTHS]
KB_Q = 8.617333e-5  # V/K
STEP = 0.01


@dataclass(frozen=True)
class Params:
    k: float       # A per unit W/L at veff = 1 V
    vt0: float     # V
    alpha: float
    n: float       # subthreshold slope factor
    rho: float     # Vdsat per veff
    lam: float     # 1/V
    gam: float     # V/V, threshold shift per volt of source-bulk bias
    eta: float     # V/V, threshold lowering per volt of drain-source bias (DIBL)


class DeviceModel:
    """Per-corner fitted parameters of both device types; current() in amperes, magnitudes."""

    def __init__(self, corner: Corner, fits: dict):
        self.corner = corner
        self.phit = KB_Q * (corner.temp + 273.15)
        self.fits = fits          # {(type, W, L): Params}

    def params(self, kind: str, width: float, length: float) -> Params:
        def weights(grid, value):
            value = min(max(value, grid[0]), grid[-1])
            for lo, hi in zip(grid, grid[1:]):
                if lo <= value <= hi:
                    t = (1 / lo - 1 / value) / (1 / lo - 1 / hi)
                    return ((lo, 1 - t), (hi, t))
            return ((grid[-1], 1.0),)
        acc = None
        for wv, wt in weights(WIDTHS, width):
            for lv, lt in weights(LENGTHS, length):
                vec = np.array(astuple(self.fits[(kind, wv, lv)])) * (wt * lt)
                acc = vec if acc is None else acc + vec
        return Params(*[float(x) for x in acc])

    def current(self, kind: str, w: float, length: float, vgs: float, vds: float, vsb: float = 0.0) -> float:
        """Drain current magnitude (A) for bias magnitudes (V); vds >= 0 assumed (source the lower side)."""
        p = self.params(kind, w, length)
        return unit_current(p, self.phit, vgs, vds, vsb) * w / length


def unit_current(p: Params, phit: float, vgs, vds, vsb=0.0):
    nphi = p.n * phit
    vds = np.maximum(np.asarray(vds, dtype=float), 0.0)
    x = (np.asarray(vgs, dtype=float) - (p.vt0 + p.gam * np.asarray(vsb, dtype=float) - p.eta * vds)) / nphi
    veff = nphi * np.logaddexp(0.0, x)
    isat = p.k * veff ** p.alpha
    vdsat = p.rho * veff + 2 * phit
    r = np.minimum(vds / vdsat, 1.0)
    return isat * (1 - (1 - r) ** 2) * (1 + p.lam * vds)


def deck(corner: Corner) -> str:
    """One DC run: per type and length, four sweeps written to files by wrdata."""
    vdd = corner.vdd
    lines = [f"* device curves for the sizing model at {corner.name}", sim.header(corner, None).rstrip(),
             "vg g 0 0", "vd d 0 0", "vs s 0 0", "vb b 0 0"]
    for kind, model in (("n", "sg13_lv_nmos"), ("p", "sg13_lv_pmos")):
        for i, (width, length) in enumerate(GRID):
            # the device sees (vg, vd, vs, vb) scaled by +1 (nMOS) or -1 (pMOS) through E sources
            s = 1 if kind == "n" else -1
            lines += [f"e{kind}g{i} {kind}g{i} 0 g 0 {s}", f"e{kind}d{i} {kind}d{i}x 0 d 0 {s}",
                      f"v{kind}m{i} {kind}d{i}x {kind}d{i} 0",
                      f"e{kind}s{i} {kind}s{i} 0 s 0 {s}", f"e{kind}b{i} {kind}b{i} 0 b 0 {s}",
                      f"x{kind}{i} {kind}d{i} {kind}g{i} {kind}s{i} {kind}b{i} {model} w={width}u l={length}u ng=1 m=1"]
    cur = " ".join(f"i(v{k}m{i})" for k in "np" for i in range(len(GRID)))
    lines += [".control", "set wr_singlescale",
              f"alter vd dc={vdd}", f"dc vg 0 {vdd} {STEP}", f"wrdata sat.dat {cur}",
              "alter vd dc=0.05", f"dc vg 0 {vdd} {STEP}", f"wrdata lin.dat {cur}",
              f"alter vg dc={vdd}", f"dc vd 0 {vdd} {STEP}", f"wrdata out.dat {cur}",
              f"alter vd dc={vdd}", "alter vs dc=0.4", "alter vb dc=0", f"dc vg 0.4 {vdd} {STEP}",
              f"wrdata body.dat {cur}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def _fit_one(phit, sat, lin, out, body, vdd, vgs_sat, vgs_lin, vds_out, vgs_body) -> Params:
    def model(q, vgs, vds, vsb=0.0):
        return unit_current(Params(math.exp(q[0]), *q[1:]), phit, vgs, vds, vsb)

    def residual(q):
        res = []
        for v, i, d, sb in ((vgs_sat, sat, vdd, 0.0), (vgs_lin, lin, 0.05, 0.0), (vgs_body, body, vdd - 0.4, 0.4)):
            m = model(q, v, d, sb)
            res.append(np.log((m + 1e-13) / (i + 1e-13)))
        m = model(q, vdd, vds_out)
        res.append(2 * np.log((m[1:] + 1e-13) / (out[1:] + 1e-13)))
        return np.concatenate(res)

    q0 = [math.log(max(sat[-1], 1e-9)), 0.4, 1.3, 1.4, 0.7, 0.05, 0.1, 0.05]
    fit = least_squares(residual, q0, bounds=([-30, -0.2, 0.8, 1.0, 0.1, 0.0, 0.0, 0.0],
                                              [5, 1.0, 2.2, 3.0, 2.0, 1.0, 0.5, 0.3]))
    q = fit.x
    return Params(math.exp(q[0]), *[float(v) for v in q[1:]])


def fit(corner: Corner, folder: Path) -> DeviceModel:
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(sim.spiceinit())
    (folder / "run.sp").write_text(deck(corner))
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=env, capture_output=True, text=True,
                              timeout=600)
    except FileNotFoundError:
        raise sim.SimError("ngspice is not on PATH") from None
    (folder / "run.log").write_text(done.stdout + done.stderr)
    bad = [line for line in (done.stdout + done.stderr).split("\n") if sim._ERROR.search(line)]
    if done.returncode or bad:
        raise sim.SimError(f"ngspice failed for the device curves at {corner.name}: "
                           f"{(bad or ['exit ' + str(done.returncode)])[0].strip()}; see {folder}/run.log")
    data = {}
    for name in ("sat", "lin", "out", "body"):
        path = folder / f"{name}.dat"
        try:
            table = np.loadtxt(path, ndmin=2)
        except (OSError, ValueError) as error:
            raise sim.SimError(f"device curves {path} unreadable: {error}") from None
        if table.shape[1] != 1 + 2 * len(GRID) or table.shape[0] < 10 or not np.all(np.isfinite(table)):
            raise sim.SimError(f"device curves {path} have {table.shape} values, not the expected columns")
        data[name] = table
    vdd, phit = corner.vdd, KB_Q * (corner.temp + 273.15)
    fits = {}
    for t, kind in enumerate("np"):
        for i, (width, length) in enumerate(GRID):
            col = t * len(GRID) + i
            grab = lambda name: (data[name][:, 0], np.abs(data[name][:, 1 + col]) * length / width)
            vs, isat = grab("sat")
            vl, ilin = grab("lin")
            vo, iout = grab("out")
            vb, ibody = grab("body")
            keep = vs > 0.05
            keepb = vb > 0.45
            fits[(kind, width, length)] = _fit_one(phit, isat[keep], ilin[keep], iout, ibody[keepb],
                                            vdd, vs[keep], vl[keep], vo, vb[keepb] - 0.4)
    return DeviceModel(corner, fits)

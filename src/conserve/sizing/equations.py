"""Margin equations of za8t (and ref6t) on the fitted device model (conserve.sizing.devmodel).

Each equation gives a figure that a sign-off bench also measures, so that it can
be compared with ngspice at one point (tests/test_sizing_equations.py):

- trip_a(vsup): inverter A's trip point, I_P1 = I_N1 at Q = QB (the hold
  bench's curve A crossing the diagonal).
- pass_time(wwl, level): the time that N4 takes to lift QB from 0 to level, a
  source follower from WZ at the supply into the QB node capacitance (plus T
  through N2), t = integral C dV / I_N4(WWL, V).
- write_1to0: the lowest WWL at which pass_time to trip_a (at the assisted
  supply) fits in the write pulse (the write of a stored 1, WS low).
- write_0to1: the lowest WWL at which N4 pulls QB (against P2 at the assisted
  supply, WZ low) below trip_a: a static ratio of N4 against P2.
- read_level: QB of a stored 1 in a read, RB from BLB at the supply against
  N2 and N3 in series (design review DR3).
- write_6t: ref6t's write trips, the lowest WL at which the stored state's
  lobe of the butterfly closes with one bitline low (static write margin).
- butterfly(mode): both transfer curves from the device model, solved node by
  node; their largest squares (conserve.measure.snm.lobes, the post of the
  hold and read benches) are the hold and read SNM estimates.
- retention(): going down the drv bench's supply levels, the lowest level
  reached before the stored state's lobe of the hold butterfly at that supply
  closes, for each state (the static half of drv.sp's data retention voltage).

Every solve is a bisection on a monotone current balance (vectorised with
numpy); no equation is fitted to the bench it predicts.
"""

from __future__ import annotations


import numpy as np

from ..measure import snm as snmmod
from .devmodel import DeviceModel

COX = 11.0e-15        # F/um2, effective gate capacitance (tox 2.24 nm in the kit's model card, less depletion)
COV = 0.45e-15        # F/um, gate overlap per side (lov 29 nm)
CJ = 0.39e-15         # F/um, drain junction per um of width (0.34 um diffusion, bottom and sidewall)
CJ0 = 0.02e-15        # F, drain junction end sidewall



def bisect(f, lo, hi, iters: int = 26):
    """x in [lo, hi] (arrays) where f(x) falls through zero; f decreasing in x. Ends are kept if no root."""
    lo = np.asarray(lo, dtype=float) + 0.0
    hi = np.asarray(hi, dtype=float) + 0.0
    for _ in range(iters):
        mid = 0.5 * (lo + hi)
        up = f(mid) > 0
        lo = np.where(up, mid, lo)
        hi = np.where(up, hi, mid)
    return 0.5 * (lo + hi)


class Cell:
    """One cell's devices on one corner's device model."""

    def __init__(self, cell: str, devices: dict, model: DeviceModel):
        self.cell = cell
        self.d = devices
        self.m = model
        self.vdd = model.corner.vdd

    # -- currents, magnitudes of the flow from the higher to the lower terminal ---------------
    def i_n(self, name, vg, va, vb_):
        """nMOS current from node a to node b (signed), body at 0."""
        w, l = self.d[name]["w"], self.d[name]["l"]
        va, vb_ = np.asarray(va, float), np.asarray(vb_, float)
        hi, lo = np.maximum(va, vb_), np.minimum(va, vb_)
        i = self.m.current("n", w, l, np.asarray(vg, float) - lo, hi - lo, lo)
        return np.where(va >= vb_, i, -i)

    def i_p(self, name, vg, vsrc, vdrn, vbody):
        """pMOS current from vsrc to vdrn (signed), body at vbody."""
        w, l = self.d[name]["w"], self.d[name]["l"]
        vsrc, vdrn = np.asarray(vsrc, float), np.asarray(vdrn, float)
        hi, lo = np.maximum(vsrc, vdrn), np.minimum(vsrc, vdrn)
        i = self.m.current("p", w, l, hi - np.asarray(vg, float), hi - lo, np.asarray(vbody, float) - hi)
        return np.where(vsrc >= vdrn, i, -i)

    # -- capacitances ----------------------------------------------------------------------------
    def c_gate(self, name):
        return COX * self.d[name]["w"] * self.d[name]["l"] + 2 * COV * self.d[name]["w"]

    def c_drain(self, name):
        return (CJ + COV) * self.d[name]["w"] + CJ0

    def c_qb(self):
        if self.cell == "za8t":
            return self.c_gate("P1") + self.c_gate("N1") + sum(self.c_drain(n) for n in ("N4", "P2", "N2", "RB"))
        return self.c_gate("P1") + self.c_gate("N1") + sum(self.c_drain(n) for n in ("A2", "P2", "N2"))

    def c_t(self):
        return self.c_drain("N2") + self.c_drain("N3")

    # -- inverter A (P1 N1, input QB, output Q), with RA from BL when read --------------------
    def q_of(self, qb, vsup, read=False, bl=None, wl=None):
        bl = self.vdd if bl is None else bl
        wl = self.vdd if wl is None else wl
        acc = "RA" if self.cell == "za8t" else "A1"

        def into_q(q):
            i = self.i_p("P1", qb, vsup, q, vsup) - self.i_n("N1", qb, q, 0.0)
            if read:
                i = i + self.i_n(acc, wl, bl, q)
            return i
        qb = np.asarray(qb, float)
        return bisect(into_q, np.zeros_like(qb), np.full_like(qb, max(vsup, self.vdd)))

    # -- inverter B (P2, N2 over N3 with WS high), input Q, output QB, with RB from BLB when read --
    def t_of(self, qb, q, ws):
        """T between N2 and N3: I_N2(QB->T) = I_N3(T->0)."""
        if self.cell != "za8t":
            return np.zeros_like(np.asarray(qb, float))
        return bisect(lambda t: self.i_n("N2", q, qb, t) - self.i_n("N3", ws, t, 0.0),
                      np.zeros_like(np.asarray(qb, float)), np.asarray(qb, float) + 0.0, iters=20)

    def qb_of(self, q, vsup, read=False, blb=None, ws=None, wl=None):
        blb = self.vdd if blb is None else blb
        ws = self.vdd if ws is None else ws
        wl = self.vdd if wl is None else wl
        acc = "RB" if self.cell == "za8t" else "A2"
        q = np.asarray(q, float)

        def into_qb(qb):
            if self.cell == "za8t":
                t = self.t_of(qb, q, ws)
                down = self.i_n("N2", q, qb, t)
            else:
                down = self.i_n("N2", q, qb, 0.0)
            i = self.i_p("P2", q, vsup, qb, vsup) - down
            if read:
                i = i + self.i_n(acc, wl, blb, qb)
            return i
        return bisect(into_qb, np.zeros_like(q), np.full_like(q, max(vsup, self.vdd)))

    # -- equations -------------------------------------------------------------------------------
    def trip_a(self, vsup=None):
        """Inverter A's switching point: Q = QB (V)."""
        vsup = self.vdd if vsup is None else vsup
        return float(bisect(lambda v: self.q_of(v, vsup) - v, 0.0, vsup))

    def trip_b(self, vsup=None):
        """Inverter B's switching point (WS high): QB = Q (V)."""
        vsup = self.vdd if vsup is None else vsup
        return float(bisect(lambda v: self.qb_of(np.atleast_1d(v), vsup)[0] - v, 0.0, vsup))

    def write_6t(self, points: int = 61, iters: int = 12):
        """ref6t: (0->1, 1->0) lowest WL levels at which the stored state's lobe of the butterfly closes with
        one bitline at 0 and the other at the supply (both access devices on at the WL level)."""
        if self.cell != "ref6t":
            raise ValueError("write_6t is an equation of ref6t")
        v = np.linspace(0.0, self.vdd, points)
        out = []
        for bl, blb, lobe in ((self.vdd, 0.0, 1), (0.0, self.vdd, 0)):   # write 1 (stored 0 goes), write 0
            def left(wl):
                b = list(zip(v, self.qb_of(v, self.vdd, read=True, blb=blb, wl=wl)))
                a = list(zip(self.q_of(v, self.vdd, read=True, bl=bl, wl=wl), v))
                one, zero = snmmod.lobes(b, a)
                return zero if lobe == 1 else one
            lo, hi = 0.0, self.vdd
            if left(hi) > 0:
                out.append(hi)
                continue
            for _ in range(iters):
                mid = 0.5 * (lo + hi)
                if left(mid) > 0:
                    lo = mid
                else:
                    hi = mid
            out.append(hi)
        return tuple(out)

    def read_level(self):
        """QB of a stored 1 (Q at the supply) with RB on from BLB at the supply (V)."""
        return float(self.qb_of(np.array([self.vdd]), self.vdd, read=True)[0])

    def pass_time(self, wwl, level, steps: int = 200):
        """Seconds for N4 (WZ at the supply) to lift QB from 0 to level with WWL held at wwl (arrays of wwl)."""
        if self.cell != "za8t":
            raise ValueError("pass_time is an equation of za8t")
        wwl = np.atleast_1d(np.asarray(wwl, float))[:, None]
        v = np.linspace(0.0, level, steps + 1)
        mid = (0.5 * (v[1:] + v[:-1]))[None, :]
        i = self.i_n("N4", wwl, self.vdd, mid)
        c = self.c_qb() + self.c_t()
        dt = c * (level / steps) / np.maximum(i, 1e-30)
        return np.sum(dt, axis=1)

    WWL_STEP = 0.0025

    def _first_crossing(self, wwl, f) -> float:
        """The lowest wwl where f (rising with wwl) passes 0, interpolated; the top if never."""
        above = np.nonzero(f >= 0)[0]
        if len(above) == 0:
            return float(wwl[-1])
        k = above[0]
        if k == 0:
            return float(wwl[0])
        f0, f1 = f[k - 1], f[k]
        return float(wwl[k - 1] + (wwl[k] - wwl[k - 1]) * (-f0) / (f1 - f0))

    def write_1to0(self, pulse_s, vsup):
        """Lowest WWL at which N4 lifts QB past inverter A's trip (at the cell supply vsup) within the pulse."""
        target = self.trip_a(vsup)
        wwl = np.arange(0.0, self.vdd + 1e-9, self.WWL_STEP)
        t = self.pass_time(wwl, target)
        return self._first_crossing(wwl, np.log(pulse_s) - np.log(t))

    def write_0to1(self, vsup):
        """Lowest WWL at which N4 (WZ low) pulls QB below inverter A's trip against P2 at the supply vsup."""
        target = self.trip_a(vsup)
        wwl = np.arange(0.0, self.vdd + 1e-9, self.WWL_STEP)
        qb = bisect(lambda qb: self.i_p("P2", 0.0, vsup, qb, vsup) - self.i_n("N4", wwl, qb, 0.0),
                    np.zeros_like(wwl), np.full_like(wwl, vsup))
        return self._first_crossing(wwl, target - qb)

    def butterfly(self, mode: str, points: int = 121, vsup: float | None = None):
        """(curve_b, curve_a) as the hold and read benches write them: [(q, qb)], forced node swept upward."""
        read = mode == "read"
        vsup = self.vdd if vsup is None else vsup
        v = np.linspace(0.0, vsup, points)
        qb = self.qb_of(v, vsup, read=read)
        q = self.q_of(v, vsup, read=read)
        return list(zip(v, qb)), list(zip(q, v))

    def retention(self, levels=None, points: int = 51) -> tuple:
        """(level of the stored 0, of the stored 1) in V: going down the levels, the lowest one reached
        before the state's lobe of the hold butterfly at that supply closes. A lobe open at the last
        level gives that level, one closed at the first gives the first. Each state's level is found by
        bisection over the list, which takes a lobe to close once on the way down."""
        levels = drv_levels(self.vdd) if levels is None else list(levels)
        known: dict = {}

        def lobe(index: int, state: int) -> float:
            if index not in known:
                one, zero = snmmod.lobes(*self.butterfly("hold", points, levels[index]))
                known[index] = (zero, one)
            return known[index][state]

        found = []
        for state in (0, 1):
            if lobe(0, state) <= 0:
                found.append(levels[0])
                continue
            if lobe(len(levels) - 1, state) > 0:
                found.append(levels[-1])
                continue
            open_, closed = 0, len(levels) - 1
            while closed - open_ > 1:
                middle = (open_ + closed) // 2
                if lobe(middle, state) > 0:
                    open_ = middle
                else:
                    closed = middle
            found.append(levels[open_])
        return found[0], found[1]

    def snm(self, mode: str) -> tuple:
        """(lobe of the stored 0, lobe of the stored 1) in mV, from the model's butterfly."""
        one, zero = snmmod.lobes(*self.butterfly(mode))
        return zero * 1e3, one * 1e3


def drv_levels(vdd: float) -> list:
    """The supply levels of benches/drv.sp: 50 mV steps down to 0.6 V, then 10 mV steps to 0.05 V."""
    coarse = [round(vdd - 0.05 * k, 6) for k in range(100) if vdd - 0.05 * k > 0.6 + 1e-6]
    return coarse + [round(0.6 - 0.01 * k, 6) for k in range(56)]


def predict(cell: str, devices: dict, write: dict, model: DeviceModel) -> dict:
    """The figures of one corner predicted by the equations, named as in conserve.sizing.evaluate."""
    c = Cell(cell, devices, model)
    hold0, hold1 = c.snm("hold")
    read0, read1 = c.snm("read")
    out = {"hold0": hold0, "hold1": hold1, "read0": read0, "read1": read1}
    out["drv0"], out["drv1"] = c.retention()
    if cell == "za8t":
        va = write["assist_vdd"]
        out["w1to0"] = c.write_1to0(write["pulse_ns"] * 1e-9, va)
        out["w0to1"] = c.write_0to1(va)
    else:
        out["w0to1"], out["w1to0"] = c.write_6t()
    return out

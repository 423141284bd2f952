"""Static noise margin: the largest square in each lobe of a butterfly.

Seevinck's rotated-axis construction, done exactly on the sampled curves. A
line QB = Q + c (slope +1) crosses each transfer curve once, because both fall
monotonically: curve B (QB = f_B(Q), Q forced) at Q = x_b(c), curve A
(Q = f_A(QB), QB forced) at Q = x_a(c). A square with sides parallel to the
axes and two opposite corners on that line, one on each curve, has side
d(c) = x_a(c) - x_b(c), and it lies inside the lobe between them. So each
lobe's SNM is the largest |d| over the lines that cut it. The curves are
taken as piecewise linear between the samples; d is then piecewise linear in
c with breakpoints at the samples, and its extremes lie on those breakpoints,
which are all evaluated: the result is exact for the sampled curves.

Lobes. The curves cross where the cell has an equilibrium; a crossing with
c < 0 has Q > QB (the stored 1), one with c > 0 has Q < QB (the stored 0).
Between the stable 1 and the metastable point d > 0: that is the lobe of the
stored 1, and the lobe of the stored 0 (d < 0) ends at the stable 0. Beyond a
stable point, toward a corner of the plot, the curves part again by a little
(a tail, micro-volts in hold): a tail has the sign of the other lobe but lies
on the wrong side of its crossing, and is not a lobe. A lobe that is gone (the
cell keeps only one state) gives 0. Differences below EPS volts count as 0.
"""

from __future__ import annotations

import bisect
import math

from . import MeasureError
from .datafile import read_table

EPS = 1e-5  # V: differences between the curves below this are taken as crossings (numerical noise)


def _checked(points, name: str, forced: int) -> list[tuple[float, float]]:
    """The curve's (q, qb) points, which must be finite and swept upward in the forced coordinate."""
    points = [(float(q), float(qb)) for q, qb in points]
    if len(points) < 2:
        raise MeasureError(f"curve {name} has {len(points)} points; a butterfly needs at least 2 on each curve")
    for q, qb in points:
        if not (math.isfinite(q) and math.isfinite(qb)):
            raise MeasureError(f"curve {name} holds a value that is not finite")
    for before, after in zip(points, points[1:]):
        if not after[forced] > before[forced]:
            raise MeasureError(f"curve {name}: the forced node is not swept upward at "
                               f"{'Q' if forced == 0 else 'QB'} = {after[forced]:.6g} V")
    return points


class _Line:
    """x (the Q coordinate) of a curve as a function of c = QB - Q, linear between samples."""

    def __init__(self, cs: list[float], xs: list[float], name: str):
        for before, after, x in zip(cs, cs[1:], xs[1:]):
            if not after > before:
                raise MeasureError(f"curve {name} is not monotone along the diagonal near Q = {x:.6g} V "
                                   "(a transfer curve must fall as its input rises)")
        self.cs, self.xs = cs, xs

    def __call__(self, c: float) -> float:
        cs, xs = self.cs, self.xs
        i = min(max(bisect.bisect_right(cs, c), 1), len(cs) - 1)
        c0, c1, x0, x1 = cs[i - 1], cs[i], xs[i - 1], xs[i]
        return x0 + (x1 - x0) * (c - c0) / (c1 - c0)


def lobes(curve_b, curve_a, eps: float = EPS) -> tuple[float, float]:
    """(SNM of the stored 1, SNM of the stored 0) in volts.

    curve_b: [(q, qb)] with Q forced upward and QB = f_B(Q).
    curve_a: [(q, qb)] with QB forced upward and Q = f_A(QB).
    """
    b = _checked(curve_b, "B (Q forced)", 0)
    a = _checked(curve_a, "A (QB forced)", 1)
    line_b = _Line([qb - q for q, qb in reversed(b)], [q for q, _ in reversed(b)], "B (Q forced)")
    line_a = _Line([qb - q for q, qb in a], [q for q, _ in a], "A (QB forced)")
    low, high = max(line_b.cs[0], line_a.cs[0]), min(line_b.cs[-1], line_a.cs[-1])
    if not high > low:
        raise MeasureError("the two curves share no diagonal line QB = Q + c: not a butterfly")
    cs = sorted({low, high, *(c for c in line_b.cs + line_a.cs if low < c < high)})
    ds = [line_a(c) - line_b(c) for c in cs]
    signs = [1 if d > eps else -1 if d < -eps else 0 for d in ds]
    one = zero = 0.0
    i, n = 0, len(cs)
    while i < n:
        if signs[i] == 0:
            i += 1
            continue
        j = i
        while j + 1 < n and signs[j + 1] == signs[i]:
            j += 1
        lower = (cs[i - 1] + cs[i]) / 2 if i > 0 else cs[i]
        upper = (cs[j] + cs[j + 1]) / 2 if j + 1 < n else cs[j]
        peak = max(signs[i] * d for d in ds[i:j + 1])
        if signs[i] > 0 and lower < 0:
            one = max(one, peak)
        elif signs[i] < 0 and upper > 0:
            zero = max(zero, peak)
        i = j + 1
    return one, zero


def read_butterfly(folder: str, prefix: str = "snm") -> tuple[list, list]:
    """The two curves that benches/hold.sp and read.sp write: PREFIX_b.dat and PREFIX_a.dat (sweep, q, qb)."""
    _, rows_b = read_table(f"{folder}/{prefix}_b.dat", 3, least_rows=3)
    _, rows_a = read_table(f"{folder}/{prefix}_a.dat", 3, least_rows=3)
    return [(q, qb) for _, q, qb in rows_b], [(q, qb) for _, q, qb in rows_a]

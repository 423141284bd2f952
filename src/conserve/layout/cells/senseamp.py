"""senseamp: the column's latch sense amplifier, one za8t pitch wide, drawn below the column."""

from __future__ import annotations

import math
from pathlib import Path

from ...netlist import TOPOLOGY, W_MIN_UM, read_sizes
from ..draw import Canvas
from ..parts import Strip, box_distance, gl, gr, half, snap, snap_up, tie_rows
from . import za8t

COLUMN_SIZES = Path(__file__).resolve().parents[4] / "sizes" / "za8t.json"

# the generator's range (M5 is twice M3, so it may be twice as wide)
WIDEST_UM = 10.0
LONGEST_UM = 1.0
WIDEST_M5_UM = 2 * WIDEST_UM

GATES = {name: terminals[1] for name, terminals in TOPOLOGY["senseamp"].items()}

# layers that only steer the stacking (never drawn), and virtual names of drawn layers
WELLS = ("nw.keep", "nw.need", "psd.keep", "psd.need", "band")
DRAWN_AS = {"Cont.poly": "Cont.drawing", "Metal1.wide": "Metal1.drawing"}


def _um(value: float) -> int:
    return int(round(value * 1000))


def column(canvas: Canvas) -> dict:
    """Width and bitline x (nm) of za8t drawn at its committed sizes."""
    cell = Canvas(canvas.rules, canvas.layers)
    za8t.draw(cell, read_sizes(COLUMN_SIZES))
    x0, _, x1, _ = cell.bbox()
    lines = {label: x - x0 for layer, label, x, y in cell.texts if layer == "Metal2.text"}
    return {"width": x1 - x0, "BL": lines["BL"], "BLB": lines["BLB"]}


class Block:
    """Shapes of one band of the cell in its own y, stacked onto the cell by lift()."""

    def __init__(self, canvas: Canvas):
        self.canvas = canvas
        self.rules = canvas.rules
        self.shapes = []           # [layer, x0, y0, x1, y1]
        self.probes = []
        self.texts = []
        self.vias = []             # (net, x, y) of Via1 under a Metal2 track
        self.marks = {}

    def r(self, name: str) -> int:
        return self.canvas.r(name)

    @property
    def cnt(self) -> int:
        return self.canvas.cnt

    def box(self, layer, x0, y0, x1, y1) -> tuple:
        x0, x1 = sorted((int(x0), int(x1)))
        y0, y1 = sorted((int(y0), int(y1)))
        if x1 > x0 and y1 > y0:
            self.shapes.append([layer, x0, y0, x1, y1])
        return (x0, y0, x1, y1)

    def contact(self, x, y, net=None, layer="Cont.drawing") -> tuple:
        h = self.cnt // 2
        if net is not None:
            self.probe(net, "Cont.drawing", x, y)
        return self.box(layer, x - h, y - h, x + h, y + h)

    def probe(self, net, layer, x, y) -> None:
        self.probes.append((net, layer, int(x), int(y)))

    def text(self, layer, label, x, y) -> None:
        self.texts.append((layer, label, int(x), int(y)))

    def via(self, net, x, y) -> None:
        """Via1 at (x, y) under the Metal2 track of NET, with the track's landing."""
        h = self.r("V1_a") // 2
        self.box("Via1.drawing", x - h, y - h, x + h, y + h)
        self.box("Metal2.drawing", x - self.r("Mn_a") // 2, y - h - self.r("Vn_c1"),
                 x + self.r("Mn_a") // 2, y + h + self.r("Vn_c1"))
        self.vias.append((net, x, y))

    def shift(self, dy: int) -> None:
        for shape in self.shapes:
            shape[2] += dy
            shape[4] += dy
        self.probes = [(n, l, x, y + dy) for n, l, x, y in self.probes]
        self.texts = [(l, t, x, y + dy) for l, t, x, y in self.texts]
        self.vias = [(n, x, y + dy) for n, x, y in self.vias]
        self.marks = {k: v + dy for k, v in self.marks.items()}

    def merge(self, other: "Block") -> None:
        self.shapes += other.shapes
        self.probes += other.probes
        self.texts += other.texts
        self.vias += other.vias

    def extent(self, layers=None) -> tuple:
        ys = [(s[2], s[4]) for s in self.shapes if layers is None or s[0] in layers]
        return (min(y for y, _ in ys), max(y for _, y in ys))

    def emit(self, canvas: Canvas) -> None:
        for layer, x0, y0, x1, y1 in self.shapes:
            if layer not in WELLS:
                canvas.box(DRAWN_AS.get(layer, layer), x0, y0, x1, y1)
        canvas.probes += self.probes
        canvas.texts += self.texts


def spacing_table(canvas: Canvas) -> dict:
    """Least distance between shapes of two layers (0: they must not overlap)."""
    r = canvas.r
    metal1 = ("Metal1.drawing", "Metal1.wide")
    table = {
        ("Activ.drawing", "Activ.drawing"): r("Act_b"),
        ("GatPoly.drawing", "GatPoly.drawing"): r("Gat_b"),
        ("GatPoly.drawing", "Activ.drawing"): r("Gat_d"),
        ("Cont.poly", "Activ.drawing"): r("Cnt_e"),
        ("Cont.drawing", "GatPoly.drawing"): r("Cnt_f"),
        ("Via1.drawing", "Via1.drawing"): r("V1_b"),
        ("Metal2.drawing", "Metal2.drawing"): r("Mn_b"),
        ("Via2.drawing", "Via2.drawing"): r("Vn_b"),
        ("Metal3.drawing", "Metal3.drawing"): r("Mn_b"),
        ("nw.keep", "nw.need"): 0,
        ("psd.keep", "psd.need"): 0,
        ("band", "band"): 0,
    }
    for a in ("Cont.drawing", "Cont.poly"):
        for b in ("Cont.drawing", "Cont.poly"):
            table[(a, b)] = r("Cnt_b")
    for a in metal1:
        for b in metal1:
            table[(a, b)] = r("M1_e") if "Metal1.wide" in (a, b) else r("M1_b")
    for (a, b), value in list(table.items()):
        table[(b, a)] = value
    return table


def lift(table: dict, fixed: list, moving: list, grid: int):
    """Least upward shift of MOVING that keeps every pair of its shapes with FIXED's at the
    table's distance (Euclidean at corners); None if no pair interacts."""
    need = None
    for a in fixed:
        for b in moving:
            s = table.get((a[0], b[0]))
            if s is None:
                continue
            if s == 0:
                if not (b[1] < a[3] and a[1] < b[3]):
                    continue
                n = a[4] - b[2]
            else:
                gx = max(b[1] - a[3], a[1] - b[3], 0)
                if gx >= s:
                    continue
                gy = s if gx == 0 else math.ceil(math.sqrt(s * s - gx * gx))
                n = a[4] + gy - b[2]
            need = n if need is None else max(need, n)
    return None if need is None else snap_up(need, grid)


def mirrored(shapes: list) -> list:
    return [[s[0], s[1], -s[4], s[3], -s[2]] for s in shapes]


def split(total: int, count: int, grid: int) -> list:
    """COUNT finger widths on the grid that add up to TOTAL, the wider ones first."""
    base = total // count // grid * grid
    extra = (total - base * count) // grid
    return [base + grid if k < extra else base for k in range(count)]


def take_rules(block, canvas: Canvas) -> None:
    """The contact, via, metal and poly rules that the column's generators use, as attributes."""
    r = canvas.r
    block.cnt = canvas.cnt
    block.hc = block.cnt // 2
    block.cenc, block.penc = r("Cnt_c"), r("Cnt_d")
    block.hpoly = block.hc + block.penc
    block.m1s, block.m1end = r("M1_b"), r("M1_c1")
    block.v1, block.v1enc, block.v1end = r("V1_a"), r("V1_c"), r("V1_c1")
    block.hv1 = block.v1 // 2
    block.m2w, block.m2s, block.m2end = r("Mn_a"), r("Mn_b"), r("Vn_c1")
    block.gat_b, block.gat_c = r("Gat_b"), r("Gat_c")


class Amplifier:
    def __init__(self, canvas: Canvas, sizes: dict):
        self.canvas = canvas
        r = self.r = canvas.r
        self.grid = canvas.rules.grid_nm
        self.dev = {name: (_um(v["w"]), _um(v["l"])) for name, v in sizes["devices"].items()}
        for name, (w, l) in self.dev.items():
            widest = WIDEST_M5_UM if name == "M5" else WIDEST_UM
            if w > _um(widest):
                raise ValueError(f"senseamp: {name} w = {w / 1000:g} um is past the generator's range "
                                 f"(w at most {widest:g} um)")
            if l > _um(LONGEST_UM):
                raise ValueError(f"senseamp: {name} l = {l / 1000:g} um is past the generator's range "
                                 f"(l at most {LONGEST_UM:g} um)")
        pitch = column(canvas)
        self.width = pitch["width"]
        self.x_bl, self.x_blb = pitch["BL"], pitch["BLB"]
        self.axis = snap((self.x_bl + self.x_blb) // 2, canvas)
        take_rules(self, canvas)
        self.cnt_e = r("Cnt_e")
        self.act_s = r("Act_b")
        self.wire_h = self.v1 + 2 * self.v1enc                 # Metal1 that can take a Via1
        self.m1_len = snap_up(-(-canvas.rules.area_nm2("M1_d") // self.wire_h), self.grid)
        self.table = spacing_table(canvas)
        # Metal2 tracks, one pitch apart and symmetric about the axis. The two inner ones
        # carry IDLE through the logic and VDD from the well tie past the loads to the far rail.
        step = self.m2w + self.m2s
        a = self.axis
        self.x = {"DOUT": a - 3 * step, "X1": a - 2 * step, "inner": a - step, "axis": a,
                  "innerb": a + step, "X2": a + 2 * step, "DOUTB": a + 3 * step}
        if self.x["DOUT"] - self.m2w // 2 < self.m2s // 2 or self.x["DOUTB"] + self.m2w // 2 > self.width - self.m2s // 2:
            raise ValueError("senseamp: the Metal2 tracks do not fit in the column pitch")
        if self.x["X1"] - self.x_blb < step or self.x_bl - self.x["X2"] < step:
            raise ValueError("senseamp: the X1 and X2 tracks come too close to the bitlines")
        self.n_margin = self.act_s // 2                       # n+ diffusion to the side edges
        self.p_margin = r("NW_c")                             # p+ diffusion to the side edges (NWell edge)

    # ---- small pieces ---------------------------------------------------------------------------
    def wire(self, block, xa, xb, y):
        """A Metal1 wire at y from xa to xb (ends included as given), long enough for M1_d."""
        x0, x1 = min(xa, xb), max(xa, xb)
        short = self.m1_len - (x1 - x0)
        if short > 0:
            x0 -= short // 2 // self.grid * self.grid
            x1 = max(x1, x0 + self.m1_len)
        return block.box("Metal1.drawing", x0, y - self.wire_h // 2, x1, y + self.wire_h // 2)

    def pad(self, block, x, y, net, gate_x0=None, gate_x1=None):
        """A poly contact at (x, y): the pad, widened to reach a gate from gate_x0 to gate_x1."""
        x0, x1 = x - self.hpoly, x + self.hpoly
        if gate_x0 is not None:
            x0, x1 = min(x0, gate_x0), max(x1, gate_x1)
        block.box("GatPoly.drawing", x0, y - self.hpoly, x1, y + self.hpoly)
        block.contact(x, y, net, layer="Cont.poly")

    def place(self, block, fixed, moving, above=True, floor=None):
        """Shift MOVING (a Block) above (or below) FIXED's shapes, at least to FLOOR, and
        merge it into BLOCK."""
        if above:
            dy = lift(self.table, fixed, moving.shapes, self.grid)
            if floor is not None:
                dy = floor if dy is None else max(dy, floor)
        else:
            dy = lift(self.table, mirrored(fixed), mirrored(moving.shapes), self.grid)
            dy = None if dy is None else -dy
            if floor is not None:
                dy = floor if dy is None else min(dy, floor)
        moving.shift(dy or 0)
        block.merge(moving)
        return dy or 0

    # ---- a strip of vertical gates (the logic) ---------------------------------------------------
    def strip(self, block, items, centre, ptype):
        """Draw a strip bottom-aligned at y = 0 with item CENTRE on the axis; contact columns
        up every terminal, each under a Metal1 strap. Returns the Strip and its gates."""
        s = self.fit(block, items, centre, ptype)
        s.draw(block, 0)
        pitch = self.cnt + self.r("Cnt_b")
        columns = {}
        for index, item in enumerate(items):
            if item[0] != "c":
                continue
            x = s.x[index]
            h = s.contact_h(block, index)
            ys = [self.cenc + self.hc]
            while ys[-1] + pitch + self.hc + self.cenc <= h:
                ys.append(ys[-1] + pitch)
            for y in ys[1:]:
                block.contact(x, y, item[1])
            block.box("Metal1.drawing", x - self.hc, ys[0] - self.hc - self.m1end, x + self.hc, ys[-1] + self.hc + self.m1end)
            columns[index] = (x, ys[0], ys[-1])
        gates = {}
        for index, item in enumerate(items):
            if item[0] == "g":
                x = s.x[index]
                gates[item[1]] = {"x": x, "x0": gl(x, item[3]), "x1": gr(x, item[3]), "w": item[2]}
                block.probe(GATES[item[1]], "GatPoly.drawing", x, item[2] // 2)
        self.wells(block, s, ptype)
        return s, gates, columns

    def fit(self, block, items, centre, ptype):
        """A Strip with item CENTRE on the axis, or moved sideways as little as keeps it
        inside the pitch."""
        s = Strip(items)
        s.place(block, 0)
        margin = self.p_margin if ptype else self.n_margin
        x = self.axis - s.x[centre]
        x = min(x, self.width - margin - s.right(block))
        x = max(x, margin - s.left(block))
        x = snap(x, self.canvas)
        s.place(block, x)
        if s.left(block) < margin or s.right(block) > self.width - margin:
            names = ", ".join(item[1] for item in items if item[0] == "g")
            raise ValueError(f"senseamp: the strip of {names} is {(s.right(block) - s.left(block)) / 1000:g} um "
                             f"wide and does not fit in the {self.width / 1000:g} um pitch")
        return s

    def to_track(self, block, x, y, net, track="axis"):
        """A terminal's contact at (x, y) over a Metal1 wire to the Via1 of a track."""
        xt = self.x[track]
        self.wire(block, min(x - self.hc - self.m1end, xt - self.hv1 - self.v1end),
                  max(x + self.hc + self.m1end, xt + self.hv1 + self.v1end), y)
        block.via(net, xt, y)

    def wells(self, block, s, ptype):
        """The virtual shapes that keep the wells and implants apart across blocks."""
        w = self.width
        lo = 0
        hi = s.height(block)
        gate_hi = max(item[2] for item in s.items if item[0] == "g")
        if ptype:
            block.box("nw.need", 0, lo - self.r("NW_c"), w, hi + self.r("NW_c"))
            block.box("psd.need", 0, lo - self.r("pSD_i"), w, max(hi + self.r("pSD_c"), gate_hi + self.r("pSD_i")))
        else:
            block.box("nw.keep", 0, lo - self.r("NW_d"), w, hi + self.r("NW_d"))
            block.box("psd.keep", 0, lo - self.r("pSD_j"), w, max(hi + self.r("pSD_d"), gate_hi + self.r("pSD_j")))
        block.box("band", 0, lo, w, hi)

    def gate_polys(self, block, gates, pads):
        """Each gate's poly from its pad (or endcap) below to its pad (or endcap) above."""
        for name, g in gates.items():
            below, above = pads.get(name, {}).get("below"), pads.get(name, {}).get("above")
            y0 = below if below is not None else -self.gat_c
            y1 = above if above is not None else g["w"] + self.gat_c
            block.box("GatPoly.drawing", g["x0"], y0, g["x1"], y1)

    def pad_x(self, gates, name):
        """The pad's centre: over its gate, moved sideways as little as keeps it Gat_b off the
        neighbouring gates' endcaps."""
        g = gates[name]
        lo, hi = -10 ** 9, 10 ** 9
        for other, o in gates.items():
            if other == name:
                continue
            if o["x1"] <= g["x0"]:
                lo = max(lo, o["x1"] + self.gat_b + self.hpoly)
            elif o["x0"] >= g["x1"]:
                hi = min(hi, o["x0"] - self.gat_b - self.hpoly)
        if lo > hi:
            return g["x"]
        return min(max(g["x"], lo), hi)

    def gate_pad(self, block, s, gates, name, side, track, placed_pads):
        """The pad of gate NAME above or below the strip, with its wire to TRACK's Via1."""
        net = GATES[name]
        g = gates[name]
        x = self.pad_x(gates, name)
        group = Block(self.canvas)
        self.pad(group, x, 0, net, g["x0"], g["x1"])
        xt = self.x[track]
        self.wire(group, min(x - self.hc - self.m1end, xt - self.hv1 - self.v1end), max(x + self.hc + self.m1end, xt + self.hv1 + self.v1end), 0)
        group.via(net, xt, 0)
        fixed = [sh for sh in block.shapes if sh[0] not in WELLS]
        for other, o in gates.items():
            if other != name:
                fixed.append(["GatPoly.drawing", o["x0"], -self.gat_c, o["x1"], o["w"] + self.gat_c])
        floor = s.height(block) + self.cnt_e + self.hc if side == "above" else -(self.cnt_e + self.hc)
        y = self.place(block, fixed, group, above=(side == "above"), floor=floor)
        placed_pads.setdefault(name, {})[side] = y
        return y

    # ---- a stack of horizontal gates (the matched pairs and M5) --------------------------------------
    def stack(self, segments, sides, style, vias, optional=(), lines=None, ptype=False):
        """Diffusions of horizontal gates centred on the axis, stacked in y from y = 0.

        sides: device -> 'left' | 'right', where its gate pads are.
        style: side -> ('bar', net) for a Metal1 bar joining the pads of that side (rows of
               the same net run into it), or ('wire', net) for a wire from each pad to the
               Metal2 line at lines[side].
        vias: net -> track names whose Via1 lands on every row of that net; optional vias
              are left out where the row cannot reach them clear of a pad bar.
        """
        b = Block(self.canvas)
        margin = self.p_margin if ptype else self.n_margin
        axis = self.axis
        strips, first = [], self.cenc + self.hc
        for items in segments:
            s = Strip(items)
            s.place(b, first)
            strips.append(s)
            first = s.right(b) + self.act_s + self.cenc + self.hc
        rows, fingers = [], []
        for s in strips:
            for i, item in enumerate(s.items):
                if item[0] == "c":
                    w = s.contact_h(b, i)
                    x0 = axis - half(w)
                    y = s.x[i]
                    b.box("Activ.drawing", x0, y - self.hc - self.cenc, x0 + w, y + self.hc + self.cenc)
                    rows.append({"net": item[1], "y": y, "x0": x0, "x1": x0 + w})
                else:
                    w, l = item[2], item[3]
                    x0 = axis - half(w)
                    b.box("Activ.drawing", x0, s.x[i - 1], x0 + w, s.x[i + 1])
                    fingers.append({"dev": item[1], "y": s.x[i], "l": l, "w": w, "x0": x0, "x1": x0 + w})
                    b.probe(GATES[item[1]], "GatPoly.drawing", axis, s.x[i])
            b.box("band", 0, s.left(b), self.width, s.right(b))
        x_lo = min(r["x0"] for r in rows + fingers)
        x_hi = max(r["x1"] for r in rows + fingers)
        if x_lo < margin or x_hi > self.width - margin:
            raise ValueError("senseamp: a stack is wider than the pitch")

        # contacts along every row, and its strap
        pitch = self.cnt + self.r("Cnt_b")
        strap_len = snap_up(-(-self.canvas.rules.area_nm2("M1_d") // self.cnt), self.grid)
        for row in rows:
            lo, hi = row["x0"] + self.cenc, row["x1"] - self.cenc
            n = max(1, (hi - lo - self.cnt) // pitch + 1)
            span = n * self.cnt + (n - 1) * self.r("Cnt_b")
            start = axis - span // 2
            row["xs"] = [start + self.hc + k * pitch for k in range(n)]
            for x in row["xs"]:
                b.contact(x, row["y"], row["net"])
            s0, s1 = row["xs"][0] - self.hc - self.m1end, row["xs"][-1] + self.hc + self.m1end
            if s1 - s0 < strap_len:
                s0 = axis - half(strap_len)
                s1 = s0 + strap_len
            row["strap"] = [s0, row["y"] - self.hc, s1, row["y"] + self.hc]

        def reach(row, x):
            """Extend the row's strap to take a Via1 at x; the whole strap is as tall as the
            via's landing, which leaves no notch where it passes a pad bar."""
            st = row["strap"]
            st[0] = min(st[0], x - self.hv1 - self.v1end)
            st[2] = max(st[2], x + self.hv1 + self.v1end)
            st[1], st[3] = row["y"] - self.wire_h // 2, row["y"] + self.wire_h // 2
            row.setdefault("landings", []).append(x)

        for row in rows:
            for track in vias.get(row["net"], ()):
                if track not in optional:
                    reach(row, self.x[track])

        # gate pads, pushed out until their Metal1 clears the other nets' straps
        pads = {}
        for side in ("left", "right"):
            on_side = [f for f in fingers if sides[f["dev"]] == side]
            if not on_side:
                continue
            kind, net = style[side]
            sign = -1 if side == "left" else 1
            reach_side = max((axis - r["x0"]) if side == "left" else (r["x1"] - axis) for r in rows + fingers)
            d = reach_side + self.cnt_e + self.hc
            limit = (axis if side == "left" else self.width - axis) - self.gat_b // 2 - self.hpoly
            while True:
                if d > limit:
                    raise ValueError("senseamp: the gate pads of a stack do not fit in the pitch")
                xp = axis + sign * d
                if kind == "bar":
                    ys = [f["y"] for f in on_side] + [r["y"] for r in rows if r["net"] == net]
                    y0, y1 = min(ys) - self.hv1 - self.v1end, max(ys) + self.hv1 + self.v1end
                    if y1 - y0 < self.m1_len:
                        y0 -= (self.m1_len - (y1 - y0)) // 2 // self.grid * self.grid
                        y1 = y0 + self.m1_len
                    landings = [(xp - self.wire_h // 2, y0, xp + self.wire_h // 2, y1)]
                else:
                    xl = lines[side]
                    landings = [(min(xp - self.hc - self.m1end, xl - self.hv1 - self.v1end), f["y"] - self.wire_h // 2,
                                 max(xp + self.hc + self.m1end, xl + self.hv1 + self.v1end), f["y"] + self.wire_h // 2)
                                for f in on_side]
                clear = all(box_distance(land, row["strap"]) >= self.m1s
                            for land in landings for row in rows
                            if not (kind == "bar" and row["net"] == net))
                if clear:
                    break
                d += self.grid
            xp = axis + sign * d
            if (kind == "bar" and (xp - self.wire_h // 2 < self.m1s // 2 or xp + self.wire_h // 2 > self.width - self.m1s // 2)):
                raise ValueError("senseamp: the gate bar of a stack does not fit in the pitch")
            pads[side] = xp
            for f in on_side:
                self.pad(b, xp, f["y"], GATES[f["dev"]])
            for land in landings:
                b.box("Metal1.drawing", *land)
            if kind == "bar":
                for row in rows:
                    if row["net"] == net:
                        st = row["strap"]
                        st[0], st[2] = min(st[0], xp - self.wire_h // 2), max(st[2], xp + self.wire_h // 2)
            else:
                for f in on_side:
                    b.via(net, lines[side], f["y"])

        # optional vias where the strap reaches them clear of a bar
        for row in rows:
            for track in vias.get(row["net"], ()):
                if track in optional:
                    x = self.x[track]
                    trial = [min(row["strap"][0], x - self.hv1 - self.v1end), row["y"] - self.wire_h // 2,
                             max(row["strap"][2], x + self.hv1 + self.v1end), row["y"] + self.wire_h // 2]
                    bars = [(pads[sd] - self.wire_h // 2, -10 ** 9, pads[sd] + self.wire_h // 2, 10 ** 9)
                            for sd in pads if style[sd][0] == "bar" and style[sd][1] != row["net"]]
                    if all(box_distance(trial, bar) >= self.m1s for bar in bars):
                        reach(row, x)

        # straps, Via1 landings, finger polys
        for row in rows:
            b.box("Metal1.drawing", *row["strap"])
            for x in row.get("landings", ()):
                b.box("Metal1.drawing", x - self.hv1 - self.v1end, row["y"] - self.wire_h // 2,
                      x + self.hv1 + self.v1end, row["y"] + self.wire_h // 2)
                b.via(row["net"], x, row["y"])
        for f in fingers:
            side = sides[f["dev"]]
            if side == "left":
                b.box("GatPoly.drawing", pads["left"], gl(f["y"], f["l"]), f["x1"] + self.gat_c, gr(f["y"], f["l"]))
            else:
                b.box("GatPoly.drawing", f["x0"] - self.gat_c, gl(f["y"], f["l"]), pads["right"], gr(f["y"], f["l"]))

        # wells and implants
        lo, hi = 0, strips[-1].right(b)
        if ptype:
            b.box("nw.need", 0, lo - self.r("NW_c"), self.width, hi + self.r("NW_c"))
            b.box("psd.need", 0, lo - self.r("pSD_c"), self.width, hi + self.r("pSD_c"))
            for f in fingers:
                b.box("psd.need", 0, gl(f["y"], f["l"]) - self.r("pSD_i"), self.width, gr(f["y"], f["l"]) + self.r("pSD_i"))
        else:
            b.box("nw.keep", 0, lo - self.r("NW_d"), self.width, hi + self.r("NW_d"))
            b.box("psd.keep", 0, lo - self.r("pSD_d"), self.width, hi + self.r("pSD_d"))
            for f in fingers:
                b.box("psd.keep", 0, gl(f["y"], f["l"]) - self.r("pSD_j"), self.width, gr(f["y"], f["l"]) + self.r("pSD_j"))
        b.rows, b.fingers, b.pads = rows, fingers, pads
        return b

    def pair(self, a, b, source, drain_a, drain_b):
        """The items of a matched pair for every finger count, fewest first: groups of two
        fingers around a shared drain, in the order A B B A A B ..., with the source between
        groups. A pair too narrow to split is one finger each, in two diffusions drawn alike."""
        wa, la = self.dev[a]
        wb, lb = self.dev[b]
        w_min = _um(W_MIN_UM)
        if min(wa, wb) < 2 * w_min:
            yield [[("c", source), ("g", a, wa, la), ("c", drain_a)],
                   [("c", source), ("g", b, wb, lb), ("c", drain_b)]]
            return
        m = 1
        while min(wa, wb) >= 2 * m * w_min:
            widths = {a: iter(split(wa, 2 * m, self.grid)), b: iter(split(wb, 2 * m, self.grid))}
            items = [("c", source)]
            for k in range(2 * m):
                dev, l, drain = (a, la, drain_a) if k % 4 in (0, 3) else (b, lb, drain_b)
                items += [("g", dev, next(widths[dev]), l), ("c", drain), ("g", dev, next(widths[dev]), l), ("c", source)]
            yield [items]
            m += 1

    # ---- the blocks ------------------------------------------------------------------------------
    def tie_block(self, near):
        """Stand-in for a rail drawn by tie_rows: its diffusion, implant and rail metal."""
        b = Block(self.canvas)
        w, cnt, enc = self.width, self.cnt, self.cenc
        tie_h = cnt + 2 * enc
        if near:
            half_act = self.act_s // 2
            b.box("Activ.drawing", half_act, half_act, w - half_act, half_act + tie_h)
            b.box("psd.need", 0, 0, w, half_act + tie_h + self.r("pSD_c1"))
            b.box("Metal1.wide", 0, 0, w, half_act + enc + cnt)
            # VSS tab: the track's Via1 sits above the rail, so that its Metal2 keeps Mn_b off
            # the edge that the column's cells abut
            y_via = self.m2s + self.m2end + self.hv1
            b.box("Metal1.wide", self.axis - self.hv1 - self.v1end, 0, self.axis + self.hv1 + self.v1end, y_via + self.hv1 + self.v1enc)
            b.via("VSS", self.axis, y_via)
            b.box("band", 0, half_act, w, half_act + tie_h)
        else:
            nw_e = self.r("NW_e")
            b.box("Activ.drawing", nw_e, 0, w - nw_e, tie_h)
            b.box("psd.keep", 0, -self.r("pSD_d1"), w, tie_h + self.r("pSD_d1"))
            b.box("Metal1.wide", 0, enc, w, tie_h + nw_e)
            for track in ("inner", "innerb"):
                b.via("VDD", self.x[track], enc + self.hv1 + self.v1enc)
            b.box("band", 0, 0, w, tie_h)
            b.marks["top"] = tie_h + nw_e
        return b

    def well_tie(self):
        """A well tie across the cell with a VDD rail that the Metal2 tracks drop onto."""
        b = Block(self.canvas)
        w, cnt, enc = self.width, self.cnt, self.cenc
        tie_h = cnt + 2 * enc
        nw_e = self.r("NW_e")
        b.box("Activ.drawing", nw_e, 0, w - nw_e, tie_h)
        y = enc + self.hc
        pitch = cnt + self.r("Cnt_b")
        count = (w - 2 * nw_e - 2 * enc - cnt) // pitch + 1
        start = snap(w // 2 - (count - 1) * pitch // 2, self.canvas)
        for k in range(count):
            b.contact(start + k * pitch, y, "VDD")
        b.box("Metal1.drawing", 0, y - self.wire_h // 2, w, y + self.wire_h // 2)
        for track in ("inner", "axis", "innerb"):
            b.via("VDD", self.x[track], y)
        b.box("psd.keep", 0, -self.r("pSD_d1"), w, tie_h + self.r("pSD_d1"))
        b.box("band", 0, 0, w, tie_h)
        return b

    def input_pair(self):
        lines = {"left": self.x_blb, "right": self.x_bl}
        for segments in self.pair("M2", "M1", "VSS", "X2", "X1"):
            try:
                return self.stack(segments, {"M2": "left", "M1": "right"},
                                  {"left": ("wire", "BLB"), "right": ("wire", "BL")},
                                  {"VSS": ("axis",), "X1": ("X1",), "X2": ("X2",)}, lines=lines)
            except ValueError as error:
                last = error
        raise last

    def load_pair(self):
        for segments in self.pair("M4", "M3", "TOP", "X2", "X1"):
            try:
                b = self.stack(segments, {"M4": "left", "M3": "right"},
                               {"left": ("bar", "X1"), "right": ("bar", "X2")},
                               {"TOP": ("axis",), "X1": ("X1",), "X2": ("X2",)}, ptype=True)
            except ValueError as error:
                last = error
                continue
            # the X1 and X2 tracks span the same rows, so that they load X1 and X2 alike
            ys = [y for net, x, y in b.vias if net in ("X1", "X2")]
            lo, hi = min(ys), max(ys)
            for net in ("X1", "X2"):
                b.box("Metal2.drawing", self.x[net] - self.m2w // 2, lo - self.hv1 - self.m2end,
                      self.x[net] + self.m2w // 2, hi + self.hv1 + self.m2end)
            return b
        raise last

    def enable(self):
        w5, l5 = self.dev["M5"]
        count = 1
        last = None
        while w5 // count >= _um(W_MIN_UM):
            widths = split(w5, count, self.grid)
            items = [("c", "VDD")]
            for k in range(count):
                items += [("g", "M5", widths[k], l5), ("c", "TOP" if k % 2 == 0 else "VDD")]
            try:
                b = self.stack([items], {"M5": "left"}, {"left": ("bar", "SAE")},
                               {"TOP": ("axis",), "VDD": ("inner", "innerb")}, optional=("inner",), ptype=True)
            except ValueError as error:
                last = error
                count += 1
                continue
            self.sae(b)
            return b
        raise last or ValueError("senseamp: M5 does not fit in the pitch")

    def sae(self, b):
        """SAE: the pad bar of M5 up through a Metal2 stub to the Metal3 line across the cell."""
        xp = b.pads["left"]
        ys = sorted(f["y"] for f in b.fingers)
        y = ys[len(ys) // 2]
        xs = min(xp, self.x["X1"])
        if xs < xp:
            self.wire(b, xs - self.hv1 - self.v1end, xp + self.wire_h // 2, y)
        hv = self.hv1
        b.box("Via1.drawing", xs - hv, y - hv, xs + hv, y + hv)
        length = snap_up(-(-self.canvas.rules.area_nm2("Mn_d") // self.m2w), self.grid)
        length = max(length, 2 * (hv + self.m2end) + self.r("Vn_b") + self.r("Vn_a"))
        y0 = y - hv - self.m2end
        b.box("Metal2.drawing", xs - self.m2w // 2, y0, xs + self.m2w // 2, y0 + length)
        y2 = y0 + length - self.m2end - self.r("Vn_a") // 2
        h2 = self.r("Vn_a") // 2
        b.box("Via2.drawing", xs - h2, y2 - h2, xs + h2, y2 + h2)
        b.box("Metal3.drawing", 0, y2 - self.m2w // 2, self.width, y2 + self.m2w // 2)
        b.marks["sae"] = y2

    def nor_down(self):
        b = Block(self.canvas)
        items = [("c", "IDLE"), ("g", "NA", *self.dev["NA"]), ("c", "VSS"), ("g", "NB", *self.dev["NB"]), ("c", "IDLE")]
        s, gates, columns = self.strip(b, items, 2, False)
        self.to_track(b, s.x[2], columns[2][1], "VSS")
        pads = {}
        for name, track in (("NA", "X1"), ("NB", "X2")):
            self.gate_pad(b, s, gates, name, "below", track, pads)
        # IDLE: both ends up to one bar above the strip, which drops onto both IDLE tracks
        bar = Block(self.canvas)
        x0 = min(s.x[0] - self.hc - self.m1end, self.x["inner"] - self.hv1 - self.v1end)
        x1 = max(s.x[4] + self.hc + self.m1end, self.x["innerb"] + self.hv1 + self.v1end)
        self.wire(bar, x0, x1, 0)
        for track in ("inner", "innerb"):
            bar.via("IDLE", self.x[track], 0)
        fixed = [sh for sh in b.shapes if sh[0] not in WELLS]
        for g in gates.values():
            fixed.append(["GatPoly.drawing", g["x0"], -self.gat_c, g["x1"], g["w"] + self.gat_c])
        y = self.place(b, fixed, bar, floor=0)
        for index in (0, 4):
            x, _, top = columns[index]
            b.box("Metal1.drawing", x - self.hc, top, x + self.hc, y)
        self.gate_polys(b, gates, pads)
        return b

    def outer_wires(self, b, s, columns, left_net, right_net):
        """The strip's end terminals straight out on Metal1 to the DOUT and DOUTB tracks."""
        last = len(s.items) - 1
        for index, net in ((0, left_net), (last, right_net)):
            if net is not None:
                self.to_track(b, *columns[index][:2], net, net)

    def tristate_down(self):
        b = Block(self.canvas)
        items = [("c", "DOUT"), ("g", "NDA", *self.dev["NDA"]), ("c", "VSS"), ("g", "NDB", *self.dev["NDB"]), ("c", "DOUTB")]
        s, gates, columns = self.strip(b, items, 2, False)
        self.to_track(b, s.x[2], columns[2][1], "VSS")
        self.outer_wires(b, s, columns, "DOUT", "DOUTB")
        pads = {}
        for name, track in (("NDA", "X1"), ("NDB", "X2")):
            self.gate_pad(b, s, gates, name, "above", track, pads)
        self.gate_polys(b, gates, pads)
        return b

    def keeper(self):
        """NK and PK on shared polys, cross-coupled in the gap between them (which holds the
        NWell edge): DOUT's wire runs from the right poly's pad to the left drains, DOUTB's
        from the left poly's pad to the right drains."""
        b = Block(self.canvas)
        n_items = [("c", "DOUT"), ("g", "NKB", *self.dev["NKB"]), ("c", "VSS"), ("g", "NKA", *self.dev["NKA"]), ("c", "DOUTB")]
        p_items = [("c", "DOUT"), ("g", "PKB", *self.dev["PKB"]), ("c", "VDD"), ("g", "PKA", *self.dev["PKA"]), ("c", "DOUTB")]
        ns, ngates, ncols = self.strip(b, n_items, 2, False)
        self.to_track(b, ns.x[2], ncols[2][1], "VSS")
        top = Block(self.canvas)
        ps, pgates, pcols = self.strip(top, p_items, 2, True)
        self.to_track(top, ps.x[2], pcols[2][1], "VDD")
        # the DOUT and DOUTB verticals, far enough out for the other wire's pad landing
        left = (ngates["NKB"], pgates["PKB"])
        right = (ngates["NKA"], pgates["PKA"])
        x_lp, x_rp = left[0]["x"], right[0]["x"]
        reach = self.hc + self.m1end + self.m1s + self.hc
        x_v = min(ncols[0][0], pcols[0][0], x_lp - reach)
        x_vr = max(ncols[4][0], pcols[4][0], x_rp + reach)
        # the two wires, DOUT below, DOUTB above, each lifted clear of what is drawn
        fixed = [sh for sh in b.shapes if sh[0] not in WELLS]
        n_h = ns.height(b)
        for g in (left[0], right[0]):
            fixed.append(["GatPoly.drawing", g["x0"], -self.gat_c, g["x1"], g["w"] + self.gat_c])
        # each poly passes the other's pad on its way from NK to PK
        lines = {net: [["GatPoly.drawing", g["x0"], -self.gat_c, g["x1"], 10 ** 7] for g in side]
                 for net, side in (("DOUT", left), ("DOUTB", right))}
        ys = {}
        for net, x_pad, g_n, g_p, x_end, track in (("DOUT", x_rp, right[0], right[1], x_v, "DOUT"),
                                                   ("DOUTB", x_lp, left[0], left[1], x_vr, "DOUTB")):
            group = Block(self.canvas)
            self.pad(group, x_pad, 0, net, min(g_n["x0"], g_p["x0"]), max(g_n["x1"], g_p["x1"]))
            xt = self.x[track]
            ends = (x_pad - self.hc - self.m1end, x_pad + self.hc + self.m1end, xt - self.hv1 - self.v1end,
                    xt + self.hv1 + self.v1end, x_end - self.hc, x_end + self.hc)
            self.wire(group, min(ends), max(ends), 0)
            group.via(net, xt, 0)
            ys[net] = self.place(b, fixed + lines[net], group, floor=n_h + self.cnt_e + self.hc)
            fixed = [sh for sh in b.shapes if sh[0] not in WELLS]
        # PK above the gap, clear of the wires and pads and across the NWell edge
        y_pk = self.place(b, list(b.shapes), top, floor=ys["DOUTB"] + self.cnt_e + self.hc)
        # polys: N part up to its pad, the pad, P part from the pad up
        for (gn, gp), net in ((left, "DOUTB"), (right, "DOUT")):
            yp = ys[net]
            b.box("GatPoly.drawing", gn["x0"], -self.gat_c, gn["x1"], yp)
            b.box("GatPoly.drawing", gp["x0"], yp, gp["x1"], y_pk + gp["w"] + self.gat_c)
        # drains: verticals from NK's end contacts to PK's, with stubs where they stand out
        for index, x_line in ((0, x_v), (4, x_vr)):
            xn, yn, _ = ncols[index]
            xp, yp, _ = pcols[index]
            yp += y_pk
            b.box("Metal1.drawing", x_line - self.hc, yn - self.hc, x_line + self.hc, yp + self.hc)
            b.box("Metal1.drawing", min(xn, x_line) - self.hc, yn - self.hc, max(xn, x_line) + self.hc, yn + self.hc)
            b.box("Metal1.drawing", min(xp, x_line) - self.hc, yp - self.hc, max(xp, x_line) + self.hc, yp + self.hc)
        b.marks["nwell"] = y_pk - self.r("NW_c")
        b.marks["psd"] = y_pk - self.r("pSD_i")
        return b

    def tristate_up(self, idle_x):
        """PDA, PEA, PEB, PDB in one row, mirrored about VDD, with one poly bridge for the
        IDLE gates; in two rows, A nearer the column, where one row does not fit."""
        items = [("c", "DOUT"), ("g", "PDA", *self.dev["PDA"]), ("u", "EA"), ("g", "PEA", *self.dev["PEA"]), ("c", "VDD"),
                 ("g", "PEB", *self.dev["PEB"]), ("u", "EB"), ("g", "PDB", *self.dev["PDB"]), ("c", "DOUTB")]
        try:
            self.fit(Block(self.canvas), items, 4, True)
        except ValueError:
            return self.tristate_up_rows(idle_x)
        b = Block(self.canvas)
        s, gates, columns = self.strip(b, items, 4, True)
        self.to_track(b, *columns[4][:2], "VDD")
        self.outer_wires(b, s, columns, "DOUT", "DOUTB")
        for index, label in ((2, "EA"), (6, "EB")):
            b.text("Activ.drawing", label, s.x[index], snap(min(gates["PDA"]["w"], gates["PEA"]["w"]) // 2, self.canvas))
        pads = {}
        for name, track in (("PDA", "X1"), ("PDB", "X2")):
            self.gate_pad(b, s, gates, name, "below", track, pads)
        # PEA and PEB: one poly bridge above VDD, under the IDLE bar between the IDLE tracks
        y = self.idle_bar(b, gates, ("PEA", "PEB"), idle_x, s.height(b))
        pads["PEA"] = {"above": y}
        pads["PEB"] = {"above": y}
        self.gate_polys(b, gates, pads)
        b.marks["idle_bar"] = y
        return b

    def idle_bar(self, b, gates, names, idle_x, top):
        """A poly bridge over the gates NAMES (one or two) above the strip, under a Metal1
        bar that drops onto both IDLE tracks and reaches the NOR's IDLE terminal at idle_x."""
        ga, gb = gates[names[0]], gates[names[-1]]
        bridge = Block(self.canvas)
        x0, x1 = min(ga["x0"], ga["x"] - self.hpoly), max(gb["x1"], gb["x"] + self.hpoly)
        if len(names) > 1:
            x0, x1 = ga["x0"], gb["x1"]
        bridge.box("GatPoly.drawing", x0, -self.hpoly, x1, self.hpoly)
        xa = max(ga["x"], x0 + self.hpoly)
        xb = min(gb["x"], x1 - self.hpoly)
        for x in sorted({xa, xb}):
            bridge.contact(x, 0, "IDLE", layer="Cont.poly")
        ends = (xa - self.hc - self.m1end, xb + self.hc + self.m1end, self.x["inner"] - self.hv1 - self.v1end,
                self.x["innerb"] + self.hv1 + self.v1end, idle_x - self.hc, idle_x + self.hc)
        self.wire(bridge, min(ends), max(ends), 0)
        for track in ("inner", "innerb"):
            bridge.via("IDLE", self.x[track], 0)
        fixed = [sh for sh in b.shapes if sh[0] not in WELLS]
        for name, g in gates.items():
            if name not in names:
                fixed.append(["GatPoly.drawing", g["x0"], -self.gat_c, g["x1"], g["w"] + self.gat_c])
        return self.place(b, fixed, bridge, floor=top + self.cnt_e + self.hc)

    def tristate_up_rows(self, idle_x):
        """The tristate pull-up in two rows, DOUT |PDA| EA |PEA| VDD and then
        VDD |PEB| EB |PDB| DOUTB, each fitted into the pitch on its own."""
        b = Block(self.canvas)
        a_items = [("c", "DOUT"), ("g", "PDA", *self.dev["PDA"]), ("u", "EA"), ("g", "PEA", *self.dev["PEA"]), ("c", "VDD")]
        b_items = [("c", "VDD"), ("g", "PEB", *self.dev["PEB"]), ("u", "EB"), ("g", "PDB", *self.dev["PDB"]), ("c", "DOUTB")]
        s, gates, columns = self.strip(b, a_items, 2, True)
        self.to_track(b, *columns[4][:2], "VDD")
        self.outer_wires(b, s, columns, "DOUT", None)
        b.text("Activ.drawing", "EA", s.x[2], snap(min(gates["PDA"]["w"], gates["PEA"]["w"]) // 2, self.canvas))
        pads = {}
        self.gate_pad(b, s, gates, "PDA", "below", "X1", pads)
        self.gate_pad(b, s, gates, "PEA", "above", "inner", pads)
        self.gate_polys(b, gates, pads)
        row = Block(self.canvas)
        s2, gates2, columns2 = self.strip(row, b_items, 2, True)
        self.to_track(row, *columns2[0][:2], "VDD")
        self.outer_wires(row, s2, columns2, None, "DOUTB")
        row.text("Activ.drawing", "EB", s2.x[2], snap(min(gates2["PDB"]["w"], gates2["PEB"]["w"]) // 2, self.canvas))
        pads2 = {}
        self.gate_pad(row, s2, gates2, "PDB", "below", "X2", pads2)
        y = self.idle_bar(row, gates2, ("PEB",), idle_x, s2.height(row))
        pads2["PEB"] = {"above": y}
        self.gate_polys(row, gates2, pads2)
        row.marks["idle_bar"] = y
        self.place(b, b.shapes, row)
        b.marks["idle_bar"] = row.marks["idle_bar"]
        return b

    def nor_up(self):
        b = Block(self.canvas)
        s, gates, columns = self.strip(b, self.nor_up_items(), 2, True)
        b.text("Activ.drawing", "O", s.x[2], snap(min(gates["PA"]["w"], gates["PB"]["w"]) // 2, self.canvas))
        # VDD along the row to the axis track
        self.to_track(b, *columns[0][:2], "VDD")
        pads = {}
        for name, track in (("PA", "X1"), ("PB", "X2")):
            self.gate_pad(b, s, gates, name, "above", track, pads)
        self.gate_polys(b, gates, pads)
        b.idle_x = columns[4][0]
        b.marks["idle"] = columns[4][1]
        return b

    def nor_up_x(self):
        """x of the NOR pull-up's IDLE terminal, which the tristate's IDLE bar must reach."""
        return self.fit(Block(self.canvas), self.nor_up_items(), 2, True).x[4]

    def nor_up_items(self):
        return [("c", "VDD"), ("g", "PA", *self.dev["PA"]), ("u", "O"), ("g", "PB", *self.dev["PB"]), ("c", "IDLE")]

    # ---- the cell ----------------------------------------------------------------------------------
    def draw(self) -> dict:
        canvas = self.canvas
        near, far = self.tie_block(near=True), self.tie_block(near=False)
        keeper, tristate, nor_up, well_tie, enable = (self.keeper(), self.tristate_up(self.nor_up_x()), self.nor_up(),
                                                      self.well_tie(), self.enable())
        blocks = [near, self.input_pair(), self.nor_down(), self.tristate_down(), keeper, tristate, nor_up,
                  well_tie, self.load_pair(), enable, far]
        placed = []
        for index, block in enumerate(blocks):
            if index:
                block.shift(lift(self.table, placed, block.shapes, self.grid) or 0)
            placed += block.shapes
        height = far.marks["top"]

        # the NOR pull-up's IDLE terminal down to the tristate's IDLE bar
        x = nor_up.idle_x
        nor_up.box("Metal1.drawing", x - self.hc, tristate.marks["idle_bar"], x + self.hc, nor_up.marks["idle"])

        for block in blocks[1:-1]:
            block.emit(canvas)
        for block in (near, far):
            for layer, x0, y0, x1, y1 in block.shapes:
                if (layer == "Metal1.wide" and x1 - x0 < self.width) or layer in ("Via1.drawing", "Metal2.drawing"):
                    canvas.box(DRAWN_AS.get(layer, layer), x0, y0, x1, y1)

        # rails, well and implant
        ties = tie_rows(canvas, self.width, height)
        canvas.box("NWell.drawing", 0, keeper.marks["nwell"], self.width, height)
        tie_lo, tie_hi = well_tie.extent(("Activ.drawing",))
        far_lo = far.extent(("Activ.drawing",))[0]
        d1 = self.r("pSD_d1")
        canvas.box("pSD.drawing", 0, keeper.marks["psd"], self.width, tie_lo - d1)
        canvas.box("pSD.drawing", 0, tie_hi + d1, self.width, far_lo - d1)

        # Metal2 tracks through every Via1 of their net
        groups = {}
        for block in blocks:
            for net, x, y in block.vias:
                groups.setdefault((net, x), []).append(y)
        lines = {}
        for (net, x), ys in groups.items():
            lo, hi = min(ys) - self.hv1 - self.m2end, max(ys) + self.hv1 + self.m2end
            if net in ("BL", "BLB"):
                lo = 0
            lines[(net, x)] = (x - self.m2w // 2, lo, x + self.m2w // 2, hi)
        # X1 and X2 over the same length, and BL and BLB, so that each input couples to the
        # opposite side's track alike
        for a, b in ((("X1", self.x["X1"]), ("X2", self.x["X2"])), (("BL", self.x_bl), ("BLB", self.x_blb))):
            lo, hi = min(lines[a][1], lines[b][1]), max(lines[a][3], lines[b][3])
            for key in (a, b):
                lines[key] = (lines[key][0], lo, lines[key][2], hi)
        for box in lines.values():
            canvas.box("Metal2.drawing", *box)

        # ports and inner nets
        for net, x in (("BL", self.x_bl), ("BLB", self.x_blb), ("DOUT", self.x["DOUT"])):
            canvas.pin("Metal2", net, lines[(net, x)])
        y_sae = enable.marks["sae"]
        canvas.pin("Metal3", "SAE", (0, y_sae - self.m2w // 2, self.width, y_sae + self.m2w // 2))
        canvas.pin("Metal1", "VSS", ties["vss_rail"])
        canvas.pin("Metal1", "VDD", ties["vdd_rail"])
        for net, track in (("X1", "X1"), ("X2", "X2"), ("DOUTB", "DOUTB"), ("IDLE", "inner"), ("TOP", "axis")):
            x0, y0, x1, y1 = lines[(net, self.x[track])]
            canvas.text("Metal2.text", net, (x0 + x1) // 2, snap((y0 + y1) // 2, canvas))

        # drawn with the column's edge at y = 0; that edge is the top edge
        flip(canvas, height)
        return {"width": self.width, "height": height}


def flip(canvas: Canvas, height: int) -> None:
    """Mirror the drawing in y, so that the edge drawn at y = 0 becomes the top edge."""
    canvas.boxes = {layer: [(x0, height - y1, x1, height - y0) for x0, y0, x1, y1 in boxes]
                    for layer, boxes in canvas.boxes.items()}
    canvas.texts = [(layer, label, x, height - y) for layer, label, x, y in canvas.texts]
    canvas.probes = [(net, layer, x, height - y) for net, layer, x, y in canvas.probes]


def draw(canvas: Canvas, sizes: dict) -> dict:
    return Amplifier(canvas, sizes).draw()

"""colza and col6t: the periphery of one column (pull-up, column gate, write driver), one bitcell
pitch wide, drawn above row 15 of its column."""

from __future__ import annotations

import itertools
from pathlib import Path

from ...netlist import TOPOLOGY, read_sizes
from ..draw import Canvas
from ..parts import Strip, gl, gr, snap, snap_up
from . import ref6t, za8t
from .senseamp import DRAWN_AS, WELLS, Block, lift, spacing_table, take_rules

ROOT = Path(__file__).resolve().parents[4]
BITCELL = {"colza": ("za8t", za8t), "col6t": ("ref6t", ref6t)}

WIDEST_UM = 5.0
LONGEST_UM = 1.0

TALL = 10 ** 7
INNER = ("SW", "SX", "SM", "SP")


def _um(value: float) -> int:
    return int(round(value * 1000))


class Periphery:
    def __init__(self, canvas: Canvas, sizes: dict, cell: str):
        self.canvas = canvas
        self.cell = cell
        r = self.r = canvas.r
        self.grid = canvas.rules.grid_nm
        self.dev = {name: (_um(v["w"]), _um(v["l"])) for name, v in sizes["devices"].items()}
        for name, (w, l) in self.dev.items():
            if w > _um(WIDEST_UM):
                raise ValueError(f"{cell}: {name} w = {w / 1000:g} um is past the generator's range "
                                 f"(w at most {WIDEST_UM:g} um)")
            if l > _um(LONGEST_UM):
                raise ValueError(f"{cell}: {name} l = {l / 1000:g} um is past the generator's range "
                                 f"(l at most {LONGEST_UM:g} um)")
        self.topology = TOPOLOGY[cell]
        self.gates = {name: terminals[1] for name, terminals in self.topology.items()}

        # the bitcell's pitch and bitlines
        name, module = BITCELL[cell]
        bitcell = Canvas(canvas.rules, canvas.layers)
        module.draw(bitcell, read_sizes(ROOT / "sizes" / f"{name}.json"))
        x0, _, x1, _ = bitcell.bbox()
        lines = {label: x - x0 for layer, label, x, y in bitcell.texts if layer == "Metal2.text"}
        self.width = x1 - x0
        self.x_bl, self.x_blb = lines["BL"], lines["BLB"]
        self.left, self.right = ("BL", "BLB") if self.x_bl < self.x_blb else ("BLB", "BL")
        self.x_line = {"BL": self.x_bl, "BLB": self.x_blb}
        self.axis = snap((self.x_bl + self.x_blb) // 2, canvas)

        take_rules(self, canvas)
        self.vn = r("Vn_a")
        self.hvn = self.vn // 2
        self.act_s = r("Act_b")
        self.wire_h = self.v1 + 2 * self.v1enc
        self.mn_len = snap_up(-(-canvas.rules.area_nm2("Mn_d") // self.m2w), self.grid)
        self.mn_square = snap_up(canvas.rules.area_nm2("Mn_d") ** 0.5, self.grid)
        self.level = self.wire_h + self.m1s
        self.table = spacing_table(canvas)
        self.table[("Metal4.drawing", "Metal4.drawing")] = r("Mn_b")
        # where a shared column changes width at a diffusion edge, pads keep Gat_b off the step
        self.table[("poly.step", "GatPoly.drawing")] = self.table[("GatPoly.drawing", "poly.step")] = self.gat_b
        self.n_margin = self.act_s // 2
        self.p_margin = r("NW_c")

        # Metal2 positions: inner ones between the bitlines, outer ones beside them (free only
        # above the pull-up, where the bitlines end)
        step = self.m2w + self.m2s
        lo, hi = min(self.x_bl, self.x_blb) + step, max(self.x_bl, self.x_blb) - step
        count = (hi - lo) // step + 1
        first = snap(self.axis - (count - 1) * step // 2, canvas)
        self.inner = [first + k * step for k in range(count)]
        edge = self.m2w // 2 + self.m2s // 2
        self.outer = [x for x in (self.inner[0] - step, self.inner[-1] + step) if edge <= x <= self.width - edge]
        if len(self.inner) < 4 or len(self.outer) < 2:
            raise ValueError(f"{cell}: the {self.width / 1000:g} um pitch leaves too few Metal2 tracks")
        # DIN, WE (and DINB) run from the driver to the gate of MB and PCB from the gate of PCB
        # down to the pull-up, so they pass the bitlines and take inner tracks. MB starts above
        # the pull-up and takes an outer one. PCH only rises from its pad to its line, on a
        # track that is free there (DINB's on col6t, which ends below). The VDD strap lands at
        # the middle well tie on the one track that no signal passes there.
        inner, outer = self.inner, self.outer
        if cell == "col6t":
            self.track = {"DINB": inner[0], "WE": inner[1], "DIN": inner[2], "PCB": inner[3],
                          "MB": outer[1], "PCH": inner[0]}
            self.x_vdd = outer[0]
        else:
            self.track = {"DIN": inner[0], "WE": inner[1], "PCB": inner[3], "MB": outer[1], "PCH": inner[4]}
            self.x_vdd = inner[2]

        self.placed = []
        self.tags = {}             # id of a poly shape -> nets it may touch
        self.blocks = []
        self.polys = []            # gate poly boxes, drawn at the end
        self.stubs = []            # Metal1 boxes, drawn at the end
        self.stacks = []           # (net, x, mark of the Via3's y, block)

    # ---- small pieces -----------------------------------------------------------------------
    def wire(self, block, xa, xb, y, height=None):
        """A horizontal Metal1 wire from xa to xb, long enough for M1_d, kept inside the cell."""
        h = height or self.wire_h
        x0, x1 = min(xa, xb), max(xa, xb)
        length = max(x1 - x0, snap_up(-(-self.canvas.rules.area_nm2("M1_d") // h), self.grid))
        if x1 - x0 < length:
            x0 -= snap((length - (x1 - x0)) // 2, self.canvas)
            x1 = x0 + length
            inside = self.m1s // 2
            if x0 < inside:
                x0, x1 = inside, inside + length
            if x1 > self.width - inside:
                x0, x1 = self.width - inside - length, self.width - inside
        return block.box("Metal1.drawing", x0, y - h // 2, x1, y + h // 2)

    def landing(self, x):
        return (x - self.hv1 - self.v1end, x + self.hv1 + self.v1end)

    def put(self, block, floor=None, extra=()):
        """Lift BLOCK (drawn about y = 0) clear of everything placed, at least to FLOOR. Poly
        shapes tagged with a net keep no distance from other poly of that net."""
        fixed = self.placed + list(extra)
        groups = {}
        for shape in block.shapes:
            groups.setdefault(self.tags.get(id(shape), frozenset()), []).append(shape)
        dy = None
        for tags, shapes in groups.items():
            others = [f for f in fixed if not (tags & self.tags.get(id(f), frozenset()))] if tags else fixed
            need = lift(self.table, others, shapes, self.grid)
            if need is not None:
                dy = need if dy is None else max(dy, need)
        if floor is not None:
            dy = floor if dy is None else max(dy, floor)
        block.shift(dy or 0)
        self.placed += block.shapes
        self.blocks.append(block)
        return dy or 0

    def tag(self, shape, *nets):
        self.tags[id(shape)] = frozenset(nets)
        return shape

    def top(self, layers=None):
        return max(s[4] for s in self.placed if (layers is None or s[0] in layers))

    # ---- strips -----------------------------------------------------------------------------
    def chain(self, start, end, names):
        """The series chain of devices NAMES from net START to net END, inner nodes uncontacted."""
        spec, net, left = [("c", start)], start, list(names)
        while net != end:
            name = next((n for n in left if net in (self.topology[n][0], self.topology[n][2])), None)
            if name is None:
                raise ValueError(f"{self.cell}: no series path from {start} to {end} through {', '.join(names)}")
            drain, _, source = self.topology[name][:3]
            net = source if drain == net else drain
            left.remove(name)
            spec += [("g", name), ("c" if net == end else "u", net)]
        # a node between gates of unequal width needs a diffusion step (two Act_c), which is
        # wider than a contact, so it is contacted instead
        for k in range(2, len(spec) - 2, 2):
            if spec[k][0] == "u" and self.dev[spec[k - 1][1]][0] != self.dev[spec[k + 1][1]][0]:
                spec[k] = ("c", spec[k][1])
        return spec

    def parallel(self, n_spec, names):
        """P devices NAMES under the N strip's gate columns (by gate net), each contact the net
        its two neighbours share, alternating where they share both."""
        gates = []
        for item in n_spec:
            if item[0] == "g":
                net = self.gates[item[1]]
                gates.append(next(n for n in names if self.gates[n] == net))
        ends = [set(self.topology[n][0:3:2]) for n in gates]
        contacts = [None]
        for a, b in zip(ends, ends[1:]):
            shared = sorted(a & b, key=lambda net: (net == contacts[-1], net))
            if not shared:
                raise ValueError(f"{self.cell}: {', '.join(gates)} share no terminals in a row")
            contacts.append(shared[0])
        first = sorted(ends[0] - {contacts[1]} if len(contacts) > 1 else ends[0])[0]
        last = sorted(ends[-1] - {contacts[-1]})[0]
        spec = [("c", first)]
        for k, name in enumerate(gates):
            spec += [("g", name), ("c", contacts[k + 1] if k + 1 < len(gates) else last)]
        return spec

    def items(self, spec):
        return [(kind, name, *self.dev[name]) if kind == "g" else (kind, name) for kind, name in spec]

    def aligned(self, specs, ptypes, label):
        """Strips that share their gate columns, placed in x with every column at one x and
        the group centred on the axis."""
        strips = [Strip(self.items(spec)) for spec in specs]
        gate_index = [[i for i, item in enumerate(s.items) if item[0] == "g"] for s in strips]
        for s in strips:
            s.place(self.canvas, 0)
        pitches = [{} for _ in strips]
        if len(strips) > 1:
            n = len(gate_index[0])
            pitch = [max(s.x[g[k + 1]] - s.x[g[k]] for s, g in zip(strips, gate_index)) for k in range(n - 1)]
            for s, g, mp in zip(strips, gate_index, pitches):
                mp.update({(s.items[g[k]][1], s.items[g[k + 1]][1]): pitch[k] for k in range(n - 1)})
                s.place(self.canvas, 0, mp)
        offset = [s.x[g[0]] - s.x[0] for s, g in zip(strips, gate_index)]
        lefts = [s.left(self.canvas) - s.x[g[0]] for s, g in zip(strips, gate_index)]
        rights = [s.right(self.canvas) - s.x[g[0]] for s, g in zip(strips, gate_index)]
        margins = [self.p_margin if p else self.n_margin for p in ptypes]
        gate = snap(self.axis - (min(lefts) + max(rights)) // 2, self.canvas)
        gate = max(gate, max(m - a for m, a in zip(margins, lefts)))
        gate = min(gate, min(self.width - m - b for m, b in zip(margins, rights)))
        for a, b, m in zip(lefts, rights, margins):
            if gate + a < m or gate + b > self.width - m:
                raise ValueError(f"{self.cell}: the {label} is {(max(rights) - min(lefts)) / 1000:g} um wide "
                                 f"and does not fit in the {self.width / 1000:g} um pitch")
        for s, o, mp in zip(strips, offset, pitches):
            s.place(self.canvas, gate - o, mp)
        return strips

    def strip_block(self, s, ptype):
        """Draw a placed Strip bottom-aligned at y = 0: contacts up every terminal under a
        Metal1 strap, gates marked, wells and implants as virtual shapes."""
        b = Block(self.canvas)
        s.draw(b, 0)
        pitch = self.cnt + self.r("Cnt_b")
        columns, gates = {}, {}
        for index, item in enumerate(s.items):
            x = s.x[index]
            if item[0] == "c":
                h = s.contact_h(b, index)
                ys = [self.cenc + self.hc]
                while ys[-1] + pitch + self.hc + self.cenc <= h:
                    ys.append(ys[-1] + pitch)
                for y in ys[1:]:
                    b.contact(x, y, item[1])
                y0, y1 = ys[0] - self.hc - self.m1end, ys[-1] + self.hc + self.m1end
                half_w = self.hc
                if item[1] in INNER:
                    # a contacted inner node has no wire, so its strap alone must meet M1_d
                    half_w = max(half_w, snap_up(-(-self.canvas.rules.area_nm2("M1_d") // (y1 - y0)), 2 * self.grid) // 2)
                b.box("Metal1.drawing", x - half_w, y0, x + half_w, y1)
                if item[1] in INNER:
                    b.text("Metal1.text", item[1], x, ys[0])
                columns[index] = {"net": item[1], "x": x, "lo": ys[0] - self.hc - self.m1end,
                                  "hi": ys[-1] + self.hc + self.m1end, "y": ys[0]}
            elif item[0] == "g":
                w, l = item[2], item[3]
                gates[item[1]] = {"x": x, "x0": gl(x, l), "x1": gr(x, l), "y0": 0, "y1": w}
                b.probe(self.gates[item[1]], "GatPoly.drawing", x, w // 2)
                b.box("GatPoly.drawing", gl(x, l), -self.gat_c, gr(x, l), w + self.gat_c)
                self.tag(b.shapes[-1], self.gates[item[1]])
            else:
                w = min(s.items[index - 1][2], s.items[index + 1][2])
                b.text("Activ.drawing", item[1], x, snap(w // 2, self.canvas))
        hi = s.height(b)
        gate_hi = max(item[2] for item in s.items if item[0] == "g")
        w = self.width
        if ptype:
            b.box("nw.need", 0, -self.r("NW_c"), w, hi + self.r("NW_c"))
            b.box("psd.need", 0, -self.r("pSD_i"), w, max(hi + self.r("pSD_c"), gate_hi + self.r("pSD_i")))
        else:
            b.box("nw.keep", 0, -self.r("NW_d"), w, hi + self.r("NW_d"))
            b.box("psd.keep", 0, -self.r("pSD_j"), w, max(hi + self.r("pSD_d"), gate_hi + self.r("pSD_j")))
        b.box("band", 0, 0, w, hi)
        b.strip, b.columns, b.gates = s, columns, gates
        return b

    def edge_wires(self, b):
        """Bitline terminals straight out on Metal1 to the bitline's Via1."""
        for column in b.columns.values():
            if column["net"] in ("BL", "BLB"):
                xl = self.x_line[column["net"]]
                lo, hi = self.landing(xl)
                x0, x1 = min(lo, column["x"] - self.hc), max(hi, column["x"] + self.hc)
                # a short wire grows in height, since it cannot grow past the edge or inward
                height = max(self.wire_h, snap_up(-(-self.canvas.rules.area_nm2("M1_d") // (x1 - x0)), 2 * self.grid))
                b.box("Metal1.drawing", x0, column["y"] - height // 2, x1, column["y"] + height // 2)
                b.via(column["net"], xl, column["y"])

    def shifted(self, b):
        """The strip's columns and gates in cell coordinates (after put)."""
        dy = b.dy
        columns = {k: dict(v, lo=v["lo"] + dy, hi=v["hi"] + dy, y=v["y"] + dy) for k, v in b.columns.items()}
        gates = {k: dict(v, y0=v["y0"] + dy, y1=v["y1"] + dy) for k, v in b.gates.items()}
        return columns, gates

    def place_strip(self, b, floor=None, extra=()):
        b.dy = self.put(b, floor, extra)
        b.top = b.dy + b.strip.height(b)
        b.cols, b.gts = self.shifted(b)
        return b

    def strap(self, b, net, y):
        """Metal1 from every NET column of strip B to y (a rail's edge)."""
        for c in b.cols.values():
            if c["net"] == net:
                y0, y1 = sorted((y, c["lo"] if y < c["lo"] else c["hi"]))
                self.stubs.append((c["x"] - self.hc, y0, c["x"] + self.hc, y1))

    def vss_stack_x(self, driver):
        """x of the VSS strap on Metal4: a Metal4 pitch off the VDD strap, its square landings
        clear of the bitlines at the bottom tie and of MB and PCB at the middle one, and its
        Via1 tab clear of the driver's VSS straps."""
        step = self.m2w + self.m2s
        square = self.mn_square // 2 + self.m2s + self.m2w // 2
        tab = self.hv1 + self.v1end + self.m1s + self.hc
        keep = [(self.x_vdd, step), (self.x_bl, square), (self.x_blb, square),
                (self.track["MB"], square), (self.track["PCB"], square)]
        keep += [(c["x"], tab) for c in driver.columns.values() if c["net"] == "VSS"]
        edge = self.mn_square // 2 + self.m2s // 2
        wanted = (self.inner[0] + self.inner[1]) // 2
        good = [x for x in range(edge, self.width - edge + 1, self.grid) if all(abs(x - k) >= d for k, d in keep)]
        if not good:
            raise ValueError(f"{self.cell}: no room for the VSS strap's vias")
        return min(good, key=lambda x: abs(x - wanted))

    # ---- rails --------------------------------------------------------------------------------
    def bottom_tie(self):
        """The substrate tie and VSS rail along the bottom edge, drawn like the bitcell's."""
        b = Block(self.canvas)
        w, cnt, enc = self.width, self.cnt, self.cenc
        half_act = self.act_s // 2
        tie_h = cnt + 2 * enc
        b.box("Activ.drawing", half_act, half_act, w - half_act, half_act + tie_h)
        b.box("pSD.drawing", 0, 0, w, half_act + tie_h + self.r("pSD_c1"))
        b.box("psd.need", 0, 0, w, half_act + tie_h + self.r("pSD_c1"))
        b.box("Metal1.wide", 0, 0, w, half_act + enc + cnt)
        self.tie_contacts(b, half_act, w - half_act, half_act + enc + self.hc, "VSS")
        b.probe("VSS", "substrate", w // 2, half_act + tie_h // 2)
        b.box("band", 0, half_act, w, half_act + tie_h)
        # the VSS stack sits on a tab above the rail, so that its Metal2 keeps Mn_b off the
        # edge that the bitcell abuts
        y = self.m2s + self.mn_square // 2
        x = self.x_vss
        b.box("Metal1.drawing", x - self.hv1 - self.v1end, 0, x + self.hv1 + self.v1end, y + self.hv1 + self.v1end)
        self.stack(b, "VSS", x, y, square=True)
        b.marks.update(rail_lo=0, rail_hi=half_act + enc + cnt)
        return b

    def tie_contacts(self, b, lo, hi, y, net):
        pitch = self.cnt + self.r("Cnt_b")
        count = max(1, (hi - lo - 2 * self.cenc - self.cnt) // pitch + 1)
        start = snap((lo + hi) // 2 - (count - 1) * pitch // 2, self.canvas)
        for k in range(count):
            b.contact(start + k * pitch, y, net)

    def middle_tie(self, ntype, stack=None):
        """A tie across the cell with a Metal1 rail: n+ in the NWell (VDD) or p+ (VSS)."""
        b = Block(self.canvas)
        w, cnt, enc = self.width, self.cnt, self.cenc
        tie_h = cnt + 2 * enc
        if ntype:
            inset = self.r("NW_e")
            b.box("nw.need", 0, -inset, w, tie_h + inset)
            b.box("psd.keep", 0, -self.r("pSD_d1"), w, tie_h + self.r("pSD_d1"))
            net = "VDD"
        else:
            inset = self.act_s // 2
            b.box("psd.need", 0, -self.r("pSD_c1"), w, tie_h + self.r("pSD_c1"))
            b.box("pSD.drawing", 0, -self.r("pSD_c1"), w, tie_h + self.r("pSD_c1"))
            b.box("nw.keep", 0, -self.r("NW_f"), w, tie_h + self.r("NW_f"))
            net = "VSS"
        b.box("Activ.drawing", inset, 0, w - inset, tie_h)
        y = enc + self.hc
        self.tie_contacts(b, inset, w - inset, y, net)
        b.box("Metal1.drawing", 0, y - self.wire_h // 2, w, y + self.wire_h // 2)
        b.probe(net, "NWell.drawing" if ntype else "substrate", w // 2, y)
        b.box("band", 0, 0, w, tie_h)
        if stack is not None:
            self.stack(b, net, stack[0], y, square=stack[1])
        b.marks.update(rail_lo=y - self.wire_h // 2, rail_hi=y + self.wire_h // 2)
        return b

    def top_tie(self):
        """The well tie and VDD rail along the top edge, the NWell reaching the edge."""
        b = Block(self.canvas)
        w, cnt, enc = self.width, self.cnt, self.cenc
        tie_h = cnt + 2 * enc
        nw_e = self.r("NW_e")
        b.box("Activ.drawing", nw_e, 0, w - nw_e, tie_h)
        b.box("nw.need", 0, -nw_e, w, tie_h + nw_e)
        b.box("psd.keep", 0, -self.r("pSD_d1"), w, tie_h + nw_e)
        b.box("Metal1.wide", 0, enc, w, tie_h + nw_e)
        self.tie_contacts(b, nw_e, w - nw_e, enc + self.hc, "VDD")
        b.probe("VDD", "NWell.drawing", w // 2, tie_h // 2)
        b.box("band", 0, 0, w, tie_h)
        self.stack(b, "VDD", self.x_vdd, enc + self.hc + self.hv1, square=True)
        b.marks.update(rail_lo=enc, rail_hi=tie_h + nw_e, edge=tie_h + nw_e)
        return b

    def stack(self, b, net, x, y, square):
        """Via1, Via2 and Via3 from a rail at (x, y) up to the Metal4 strap of NET: stacked on
        square landings, or (square=False) stepped up a Metal2 and a Metal3 column one track
        wide, which keeps the Metal2 off the neighbouring tracks."""
        h1, hn = self.hv1, self.hvn
        b.box("Via1.drawing", x - h1, y - h1, x + h1, y + h1)
        if square:
            a = self.mn_square // 2
            for layer in ("Metal2.drawing", "Metal3.drawing"):
                b.box(layer, x - a, y - a, x + a, y + a)
            b.box("Via2.drawing", x - hn, y - hn, x + hn, y + hn)
            b.box("Via3.drawing", x - hn, y - hn, x + hn, y + hn)
            b.box("Metal4.drawing", x - self.m2w // 2, y - hn - self.m2end, x + self.m2w // 2, y + hn + self.m2end)
            b.marks[f"stack{len(self.stacks)}"] = y
            self.stacks.append((net, x, f"stack{len(self.stacks)}", b))
            return
        half_w = self.m2w // 2
        y2 = y - h1 - self.m2end + self.mn_len - self.m2end - hn
        b.box("Metal2.drawing", x - half_w, y - h1 - self.m2end, x + half_w, y - h1 - self.m2end + self.mn_len)
        b.box("Via2.drawing", x - hn, y2 - hn, x + hn, y2 + hn)
        y3 = y2 - hn - self.m2end + self.mn_len - self.m2end - hn
        b.box("Metal3.drawing", x - half_w, y2 - hn - self.m2end, x + half_w, y2 - hn - self.m2end + self.mn_len)
        b.box("Via3.drawing", x - hn, y3 - hn, x + hn, y3 + hn)
        b.box("Metal4.drawing", x - half_w, y3 - hn - self.m2end, x + half_w, y3 + hn + self.m2end)
        b.marks[f"stack{len(self.stacks)}"] = y3
        self.stacks.append((net, x, f"stack{len(self.stacks)}", b))

    # ---- pads and gaps ------------------------------------------------------------------------
    def pad_block(self, net, x, col_x0, col_x1, track=None, poly_x0=None, poly_x1=None, line=False):
        """A poly pad at (x, 0) joined to the gate poly from col_x0 to col_x1, with its wire to
        the Via1 of TRACK (an x); with LINE, a Metal2 riser from that Via1 to a Via2 under a
        Metal3 line of NET across the cell."""
        b = Block(self.canvas)
        x0 = min(x - self.hpoly, col_x0 if poly_x0 is None else poly_x0)
        x1 = max(x + self.hpoly, col_x1 if poly_x1 is None else poly_x1)
        b.box("GatPoly.drawing", x0, -self.hpoly, x1, self.hpoly)
        self.tag(b.shapes[-1], net)
        b.contact(x, 0, net, layer="Cont.poly")
        if track is None:
            self.wire(b, x - self.hc - self.m1end, x + self.hc + self.m1end, 0)
            return b
        lo, hi = self.landing(track)
        self.wire(b, min(x - self.hc - self.m1end, lo), max(x + self.hc + self.m1end, hi), 0)
        b.via(net, track, 0)
        if line:
            y0 = -self.hv1 - self.m2end
            y2 = y0 + self.mn_len - self.m2end - self.hvn
            b.box("Metal2.drawing", track - self.m2w // 2, y0, track + self.m2w // 2, y0 + self.mn_len)
            b.box("Via2.drawing", track - self.hvn, y2 - self.hvn, track + self.hvn, y2 + self.hvn)
            b.box("Metal3.drawing", 0, y2 - self.m2w // 2, self.width, y2 + self.m2w // 2)
            b.marks["line"] = y2
        return b

    def pad_x(self, x, passing):
        """A pad's x: over its column, moved as little as keeps it Gat_b off the polys that
        pass its level (x0, x1 pairs)."""
        lo, hi = -TALL, TALL
        reach = self.gat_b + self.hpoly
        for x0, x1 in passing:
            if x1 <= x:
                lo = max(lo, x1 + reach)
            else:
                hi = min(hi, x0 - reach)
        if lo > hi:
            raise ValueError(f"{self.cell}: no room for a gate pad between the gate polys")
        return min(max(x, lo), hi)

    def gap_wires(self, wires):
        """Order the wires of one side of a gap so that no stub crosses another wire: a stub
        passes the wires nearer its own strip."""
        clear = self.m1s + self.hc
        for order in itertools.permutations(wires):
            ok = True
            for i, a in enumerate(order):
                for b in order[i + 1:]:
                    if any(a["x0"] - clear < x < a["x1"] + clear for x in b["stubs"]):
                        ok = False
            if ok:
                return list(order)
        raise ValueError(f"{self.cell}: the wires of a gap cross")

    def wire_spec(self, net, stubs):
        lo, hi = self.landing(self.track[net])
        return {"net": net, "stubs": stubs, "x0": min(min(stubs) - self.hc, lo), "x1": max(max(stubs) + self.hc, hi)}

    def gap(self, pads, below, above):
        """The gap between two strips: the lower strip's wires, the pads, then the upper
        strip's wires, each on a level of its own. Returns [(wire spec or None, y)]."""
        y = self.top(("Activ.drawing",))
        placed = []
        first = True
        for spec in self.gap_wires(below):
            b = Block(self.canvas)
            self.wire(b, spec["x0"], spec["x1"], 0)
            b.via(spec["net"], self.track[spec["net"]], 0)
            y = self.put(b, floor=y if first else y + self.level)
            placed.append((spec, y, "below"))
            first = False
        for pad, passing in pads:
            b = self.pad_block(*pad)
            y = self.put(b, floor=y if first else y + self.level, extra=passing)
            placed.append((None, y, b))
            first = False
        for spec in reversed(self.gap_wires(above)):
            b = Block(self.canvas)
            self.wire(b, spec["x0"], spec["x1"], 0)
            b.via(spec["net"], self.track[spec["net"]], 0)
            y = self.put(b, floor=y + self.level)
            placed.append((spec, y, "above"))
        return placed

    def stubs_to(self, strip, placed, side):
        """Metal1 from the strip's columns to the wires of its side of the gap."""
        for spec, y, where in placed:
            if where != side:
                continue
            for x in spec["stubs"]:
                column = next(c for c in strip.cols.values() if c["x"] == x and c["net"] == spec["net"])
                if side == "below":
                    self.stubs.append((x - self.hc, column["hi"] - self.hc, x + self.hc, y))
                else:
                    self.stubs.append((x - self.hc, y, x + self.hc, column["lo"] + self.hc))

    def stub_xs(self, strip_block, net):
        return [c["x"] for c in strip_block.columns.values() if c["net"] == net]

    def tall(self, gates, names):
        """Poly shapes of columns that pass through a gap, for the pads' lift."""
        return [self.tag(["GatPoly.drawing", gates[n]["x0"], -TALL, gates[n]["x1"], TALL], self.gates[n]) for n in names]

    def columns(self, lower, upper, pairs):
        """Each shared column's x range (the wider gate's); the upper strip gets a marker where
        its gate is the narrower, and the lower strip's such gates are returned (x0, x1, gate)."""
        ranges, steps = {}, []
        for a, b in pairs:
            ga, gb = lower.gates[a], upper.gates[b]
            x0, x1 = min(ga["x0"], gb["x0"]), max(ga["x1"], gb["x1"])
            ranges[a] = ranges[b] = (x0, x1)
            if (ga["x0"], ga["x1"]) != (x0, x1):
                steps.append((x0, x1, a))
            if (gb["x0"], gb["x1"]) != (x0, x1):
                upper.box("poly.step", x0, -self.r("Gat_d") - 1, x1, -self.r("Gat_d"))
        return ranges, steps

    def shared_polys(self, lower, upper, pairs, ranges, lows=None):
        """Each gate with its endcaps, and the shared column between them at the wider gate's
        length. A narrower gate keeps its own length up to Gat_d past its strip (whose taller
        diffusions it may pass), and the column steps there."""
        d = self.r("Gat_d")
        for a, b in pairs:
            ga, gb = lower.gts[a], upper.gts[b]
            x0, x1 = ranges[a]
            lo = (lows or {}).get(a, ga["y0"] - self.gat_c)
            step_lo = lower.top + d if (ga["x0"], ga["x1"]) != (x0, x1) else ga["y1"]
            step_hi = gb["y0"] - d if (gb["x0"], gb["x1"]) != (x0, x1) else gb["y0"]
            self.polys.append((ga["x0"], lo, ga["x1"], max(ga["y1"] + self.gat_c, step_lo)))
            self.polys.append((x0, step_lo, x1, step_hi))
            self.polys.append((gb["x0"], gb["y0"] - self.gat_c, gb["x1"], gb["y1"] + self.gat_c))

    def rail(self, b, side):
        return b.marks["rail_lo" if side == "lo" else "rail_hi"]

    # ---- the cell -------------------------------------------------------------------------------
    def draw(self) -> dict:
        canvas = self.canvas
        left, right = self.left, self.right
        six = self.cell == "col6t"
        track = self.track
        activ = ("Activ.drawing",)

        # driver on the substrate tie along the bottom edge
        if six:
            chain = self.chain("BL", "VSS", ("NW3", "NW4")) + self.chain("VSS", "BLB", ("NW1", "NW2"))[1:]
        else:
            chain = self.chain("BLB", "VSS", ("NW1", "NW2"))
        if chain[0][1] != left:
            chain = chain[::-1]
        driver = self.strip_block(self.aligned([chain], [False], "write driver")[0], False)
        self.x_vss = self.vss_stack_x(driver)
        r0 = self.bottom_tie()
        self.put(r0)
        self.edge_wires(driver)
        self.place_strip(driver)
        self.strap(driver, "VSS", self.rail(r0, "hi"))

        # driver pads above it; a pad below a neighbour's pad keeps off that neighbour's poly
        g = driver.gts
        names = [item[1] for item in driver.strip.items if item[0] == "g"]
        if six:
            # the two WE gates beside VSS share one poly bridge
            a, b = (g[n] for n in names[1:3])
            centre = snap((a["x"] + b["x"]) // 2, canvas)
            net = self.gates[names[1]]
            bridge = self.pad_block(net, centre, a["x0"], a["x1"], track[net], min(a["x0"], b["x0"]), max(a["x1"], b["x1"]))
            y = self.put(bridge, floor=self.top(activ))
            for name in names[1:3]:
                self.polys.append((g[name]["x0"], g[name]["y0"] - self.gat_c, g[name]["x1"], y))
            order = [(names[0], []), (names[3], [])]
        else:
            order = [(names[0], [names[1]]), (names[1], [])]
        for name, others in order:
            gate = g[name]
            net = self.gates[name]
            x = self.pad_x(gate["x"], [(g[o]["x0"], g[o]["x1"]) for o in others])
            pad = self.pad_block(net, x, gate["x0"], gate["x1"], track[net])
            y = self.put(pad, floor=self.top(activ), extra=self.tall(g, others))
            self.polys.append((gate["x0"], gate["y0"] - self.gat_c, gate["x1"], y))

        # DIN and WE on Metal3 lines across the cell, each with its Via2 on its track
        lines = Block(canvas)
        for k, net in enumerate(("DIN", "WE")):
            yl = k * (self.m2w + self.m2s)
            x = track[net]
            lines.box("Metal3.drawing", 0, yl - self.m2w // 2, self.width, yl + self.m2w // 2)
            lines.box("Via2.drawing", x - self.hvn, yl - self.hvn, x + self.hvn, yl + self.hvn)
            lines.box("Metal2.drawing", x - self.m2w // 2, yl - self.hvn - self.m2end, x + self.m2w // 2, yl + self.hvn + self.m2end)
            lines.marks[net] = yl
        self.put(lines, floor=self.top(activ))
        self.lines = {net: lines.marks[net] for net in ("DIN", "WE")}

        # equaliser, then the pull-up; one poly bridge below the pull-up takes all three gates
        p_left, p_right = ("PBL", "PBLB") if left == "BL" else ("PBLB", "PBL")
        peq = self.strip_block(self.aligned([[("c", left), ("g", "PEQ"), ("c", right)]], [True], "equaliser")[0], True)
        self.edge_wires(peq)
        self.place_strip(peq)
        pull = self.strip_block(self.aligned([[("c", left), ("g", p_left), ("c", "VDD"), ("g", p_right), ("c", right)]],
                                             [True], "pull-up")[0], True)
        self.edge_wires(pull)
        ga, gb, e = pull.gates[p_left], pull.gates[p_right], peq.gts["PEQ"]
        bridge = self.pad_block("PCB", e["x"], e["x0"], e["x1"], track["PCB"],
                                min(ga["x0"], gb["x0"], e["x0"]), max(ga["x1"], gb["x1"], e["x1"]))
        y_bridge = self.put(bridge, floor=self.top(activ))
        self.polys.append((e["x0"], e["y0"] - self.gat_c, e["x1"], y_bridge))
        self.place_strip(pull)
        for name in (p_left, p_right):
            gate = pull.gts[name]
            self.polys.append((gate["x0"], y_bridge, gate["x1"], gate["y1"] + self.gat_c))

        # bitlines from the bottom edge to their last Via1; the well tie above keeps clear of them
        self.bitlines = {}
        for net in ("BL", "BLB"):
            ys = [y for blk in self.blocks for n, x, y in blk.vias if n == net]
            x = self.x_line[net]
            self.bitlines[net] = ["Metal2.drawing", x - self.m2w // 2, 0, x + self.m2w // 2, max(ys) + self.hv1 + self.m2end]
        r1 = self.middle_tie(True, stack=(self.x_vdd, False))
        self.put(r1, extra=list(self.bitlines.values()))
        self.strap(pull, "VDD", self.rail(r1, "lo"))

        # row B: MB = NAND(WE, DIN or VDD), P strip on the well tie, N strip above the gap
        n_spec = self.chain("MB", "VSS", ("NM1", "NM2"))
        if six:
            n_spec = [("c", "DINB"), ("g", "NI")] + self.chain("VSS", "MB", ("NM1", "NM2"))
        p_spec = self.parallel(n_spec, ("PI", "PM1", "PM2") if six else ("PM1", "PM2"))
        signals = ("DINB", "MB") if six else ("MB",)
        sp, sn = self.aligned([p_spec, n_spec], [True, False], "gate of MB")
        pb, nb = self.strip_block(sp, True), self.strip_block(sn, False)
        pairs = [(a[1], b[1]) for a, b in zip((i for i in sp.items if i[0] == "g"), (i for i in sn.items if i[0] == "g"))]
        tied = next((pg for pg, ng in pairs if self.gates[pg] == "VDD"), None)
        if tied:
            # the always-off PMOS and always-on NMOS of MOVING share a poly that runs down to
            # a pad on the well tie's rail
            g2 = pb.gates[tied]
            vdd_pad = self.pad_block("VDD", g2["x"], g2["x0"], g2["x1"])
            y_vdd = self.put(vdd_pad, floor=self.rail(r1, "hi"))
        self.place_strip(pb, floor=self.top(activ))
        self.strap(pb, "VDD", self.rail(r1, "hi"))
        if tied:
            x_strap = min((c["x"] for c in pb.cols.values() if c["net"] == "VDD"), key=lambda x: abs(x - g2["x"]))
            x0, x1 = sorted((x_strap, g2["x"]))
            self.stubs.append((x0 - self.hc - self.m1end, self.rail(r1, "hi"), x1 + self.hc + self.m1end,
                               y_vdd + self.wire_h // 2))
        ranges, steps = self.columns(pb, nb, pairs)
        marks = [["poly.step", x0, pb.top + self.r("Gat_d"), x1, pb.top + self.r("Gat_d") + 1] for x0, x1, g in steps]
        pads = []
        for pg, ng in pairs:
            net = self.gates[pg]
            if net == "VDD":
                continue
            gate = pb.gts[pg]
            others = [self.tag(["GatPoly.drawing", ranges[o][0], -TALL, ranges[o][1], TALL], self.gates[o])
                      for o, _ in pairs if o != pg]
            pads.append(((net, gate["x"], *ranges[pg], track[net]), others + marks))
        placed = self.gap(pads, [self.wire_spec(n, self.stub_xs(pb, n)) for n in signals],
                          [self.wire_spec(n, self.stub_xs(nb, n)) for n in signals])
        self.stubs_to(pb, placed, "below")
        self.place_strip(nb, floor=placed[-1][1])
        self.stubs_to(nb, placed, "above")
        self.shared_polys(pb, nb, pairs, ranges, {tied: y_vdd} if tied else None)
        r2 = self.middle_tie(False, stack=(self.x_vss, True))
        self.put(r2)
        self.strap(nb, "VSS", self.rail(r2, "lo"))

        # row C: PCB = NAND(PCH, MB), N strip on the substrate tie, P strip below the top edge
        n_spec = self.chain("PCB", "VSS", ("NP1", "NP2"))
        p_spec = self.parallel(n_spec, ("PP1", "PP2"))
        sn, sp = self.aligned([n_spec, p_spec], [False, True], "gate of PCB")
        nc, pc = self.strip_block(sn, False), self.strip_block(sp, True)
        self.place_strip(nc)
        self.strap(nc, "VSS", self.rail(r2, "hi"))
        pairs = [(a[1], b[1]) for a, b in zip((i for i in sn.items if i[0] == "g"), (i for i in sp.items if i[0] == "g"))]
        ranges, steps = self.columns(nc, pc, pairs)
        marks = [["poly.step", x0, nc.top + self.r("Gat_d"), x1, nc.top + self.r("Gat_d") + 1] for x0, x1, g in steps]
        pads = []
        for ng, pg in pairs:
            gate = nc.gts[ng]
            net = self.gates[ng]
            others = [self.tag(["GatPoly.drawing", ranges[o][0], -TALL, ranges[o][1], TALL], self.gates[o])
                      for o, _ in pairs if o != ng]
            pads.append(((net, gate["x"], *ranges[ng], track[net], None, None, net == "PCH"), others + marks))
        placed = self.gap(pads, [self.wire_spec("PCB", self.stub_xs(nc, "PCB"))],
                          [self.wire_spec("PCB", self.stub_xs(pc, "PCB"))])
        self.stubs_to(nc, placed, "below")
        self.place_strip(pc, floor=placed[-1][1])
        self.stubs_to(pc, placed, "above")
        self.lines["PCH"] = next(b.marks["line"] for spec, y, b in placed if spec is None and "line" in b.marks)
        self.shared_polys(nc, pc, pairs, ranges)
        r3 = self.top_tie()
        self.put(r3)
        self.strap(pc, "VDD", self.rail(r3, "lo"))
        self.r0, self.r3 = r0, r3
        return self.finish(r3.marks["edge"])

    def finish(self, height):
        canvas = self.canvas
        w = self.width
        for block in self.blocks:
            for layer, x0, y0, x1, y1 in block.shapes:
                if layer not in WELLS and layer != "poly.step":
                    canvas.box(DRAWN_AS.get(layer, layer), x0, y0, x1, y1)
            canvas.probes += block.probes
            canvas.texts += block.texts
        for box in self.polys:
            canvas.box("GatPoly.drawing", *box)
        for box in self.stubs:
            canvas.box("Metal1.drawing", *box)

        # Metal2 tracks through every Via1 and Via2 of their net; the bitlines from the edge
        groups = {}
        for block in self.blocks:
            for net, x, y in block.vias:
                groups.setdefault((net, x), []).append(y)
        for net, y in self.lines.items():
            groups.setdefault((net, self.track[net]), []).append(y)
        boxes = {}
        for (net, x), ys in groups.items():
            lo = 0 if net in ("BL", "BLB") else min(ys) - self.hv1 - self.m2end
            boxes[net] = (x - self.m2w // 2, lo, x + self.m2w // 2, max(ys) + self.hv1 + self.m2end)
            canvas.box("Metal2.drawing", *boxes[net])

        # Metal4 straps between the ties of each supply
        for net in ("VSS", "VDD"):
            ys = [b.marks[key] for n, x, key, b in self.stacks if n == net]
            x = next(x for n, x, key, b in self.stacks if n == net)
            canvas.box("Metal4.drawing", x - self.m2w // 2, min(ys) - self.hvn - self.m2end,
                       x + self.m2w // 2, max(ys) + self.hvn + self.m2end)

        # NWell and pSD: each run of the shapes that need them, filled where nothing in between
        # keeps them out
        for need, keep, layer in (("nw.need", "nw.keep", "NWell.drawing"), ("psd.need", "psd.keep", "pSD.drawing")):
            wanted = sorted((s[2], s[4]) for b in self.blocks for s in b.shapes if s[0] == need)
            kept = [(s[2], s[4]) for b in self.blocks for s in b.shapes if s[0] == keep]
            runs = []
            for y0, y1 in wanted:
                if runs and (y0 <= runs[-1][1] or not any(k0 < y0 and k1 > runs[-1][1] for k0, k1 in kept)):
                    runs[-1][1] = max(runs[-1][1], y1)
                else:
                    runs.append([y0, y1])
            for y0, y1 in runs:
                canvas.box(layer, 0, max(y0, 0), w, min(y1, height))

        # ports and inner nets
        for net in ("BL", "BLB"):
            canvas.pin("Metal2", net, boxes[net])
        for net, y in self.lines.items():
            canvas.pin("Metal3", net, (0, y - self.m2w // 2, w, y + self.m2w // 2))
        canvas.pin("Metal1", "VSS", (0, self.r0.marks["rail_lo"], w, self.r0.marks["rail_hi"]))
        canvas.pin("Metal1", "VDD", (0, self.r3.marks["rail_lo"], w, self.r3.marks["rail_hi"]))
        for net in ("MB", "PCB", "DINB"):
            if net in boxes:
                x0, y0, x1, y1 = boxes[net]
                canvas.text("Metal2.text", net, (x0 + x1) // 2, snap((y0 + y1) // 2, canvas))
        return {"width": w, "height": height}


def draw(canvas: Canvas, sizes: dict, cell: str) -> dict:
    return Periphery(canvas, sizes, cell).draw()


def draw_colza(canvas: Canvas, sizes: dict) -> dict:
    return draw(canvas, sizes, "colza")


def draw_col6t(canvas: Canvas, sizes: dict) -> dict:
    return draw(canvas, sizes, "col6t")

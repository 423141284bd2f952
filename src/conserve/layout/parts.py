"""Parts that both bitcells share: diffusion strips, ties, wells and implants, pads.

The cells use one tie scheme (design review DR4): a substrate tie (p+ in the p
substrate, pSD) along the bottom edge and a well tie (n+ in NWell) along the top
edge, each with its Metal1 rail, so that a cell mirrored in Y shares the rail, the
NWell and the pSD with its neighbour. The kit's deck does not let a tie diffusion
end on the cell's edge (pSD.c1 wants pSD around p+ diffusion, NW.e NWell around the
n+ tie), so each tie diffusion sits inside the cell by those rules: what merges with
the neighbour is the rail, the pSD and the NWell; the two tie diffusions face each
other at the diffusion spacing.
"""

from __future__ import annotations

from dataclasses import dataclass

from .draw import Canvas, snap_up  # noqa: F401  (snap_up re-exported for the cells)


@dataclass
class Strip:
    """A diffusion strip: contacted terminals ('c'), uncontacted ones ('u') and gates ('g').

    items: list of tuples, ('c', net) | ('u', net) | ('g', name, w_nm, l_nm).
    After place(): x of every item's centre, and the strip's extent.
    """
    items: list
    x: dict = None
    y0: int = 0

    def contact_h(self, canvas: Canvas, index: int) -> int:
        """Height of the diffusion under the contacted terminal at index: the contact's
        landing, or the wider of its neighbouring gates."""
        n = len(self.items)
        widths = [self.items[j][2] for j in (index - 1, index + 1) if 0 <= j < n and self.items[j][0] == "g"]
        return max([self.contact_height(canvas)] + widths)

    def place(self, canvas: Canvas, x_first: int, min_pitch: dict | None = None) -> None:
        """Place from the first terminal's centre. min_pitch[(gate_a, gate_b)] can widen the
        centre distance between two consecutive gates (to align wider poly above them).
        Gate centres keep half() of their length on either side, so edges stay on the grid."""
        if half(canvas.rules.grid_nm * 2) != canvas.rules.grid_nm:
            raise ValueError("the kit's grid differs from the generators' 5 nm")
        gat_b, act_c = canvas.r("Gat_b"), canvas.r("Act_c")
        min_pitch = min_pitch or {}
        items = self.items
        self.x = {0: x_first}
        i = 1
        while i < len(items):
            kind = items[i][0]
            if kind == "g":                      # gate after a contacted terminal
                self.x[i] = self.x[i - 1] + gate_offset(canvas, items[i][2], self.contact_h(canvas, i - 1)) + half(items[i][3])
                i += 1
            elif kind == "c":                    # contacted terminal after a gate
                gate = items[i - 1]
                h = self.contact_h(canvas, i)
                self.x[i] = self.x[i - 1] + half(gate[3]) + gate_offset(canvas, gate[2], h)
                nxt = items[i + 1] if i + 1 < len(items) else None
                if nxt is not None and nxt[0] == "g" and (gate[1], nxt[1]) in min_pitch:
                    natural = self.x[i] + gate_offset(canvas, nxt[2], h) + half(nxt[3])
                    wanted = snap_up(self.x[i - 1] + min_pitch[(gate[1], nxt[1])], canvas.rules.grid_nm)
                    if wanted > natural:
                        # the contact stays at its own distance from the gate before it
                        self.x[i + 1] = wanted
                        i += 2
                        continue
                i += 1
            elif kind == "u":                    # uncontacted: gate to gate at the poly spacing
                before, after = items[i - 1], items[i + 1]
                gap = gat_b if before[2] == after[2] else 2 * act_c
                right = self.x[i - 1] + half(before[3])
                natural = right + gap + half(after[3])
                wanted = self.x[i - 1] + min_pitch.get((before[1], after[1]), 0)
                self.x[i + 1] = snap_up(max(natural, wanted), canvas.rules.grid_nm)
                # the diffusion's step (if the widths differ) midway between the two gates
                self.x[i] = snap((right + self.x[i + 1] - half(after[3])) // 2, canvas)
                i += 2
            else:
                raise ValueError(f"unknown strip item {items[i]!r}")

    @staticmethod
    def _key(index: int) -> int:
        return index

    def centre(self, name: str) -> int:
        for index, item in enumerate(self.items):
            if item[1] == name and item[0] == "g":
                return self.x[index]
        raise KeyError(name)

    def terminals(self, net: str) -> list:
        return [self.x[i] for i, item in enumerate(self.items) if item[0] == "c" and item[1] == net]

    def left(self, canvas: Canvas) -> int:
        return self.x[0] - canvas.cnt // 2 - canvas.r("Cnt_c")

    def right(self, canvas: Canvas) -> int:
        return self.x[len(self.items) - 1] + canvas.cnt // 2 + canvas.r("Cnt_c")

    def contact_height(self, canvas: Canvas) -> int:
        return canvas.cnt + 2 * canvas.r("Cnt_c")

    def height(self, canvas: Canvas) -> int:
        widths = [item[2] for item in self.items if item[0] == "g"]
        return max([self.contact_height(canvas)] + widths)

    def draw(self, canvas: Canvas, y0: int) -> dict:
        """Diffusion and contacts, bottom-aligned at y0. Returns {net: [(x, y), ...]} of contacts."""
        self.y0 = y0
        cnt = canvas.cnt
        enc = canvas.r("Cnt_c")
        hc = self.contact_height(canvas)
        contacts = {}
        n = len(self.items)
        for index, item in enumerate(self.items):
            x = self.x[index]
            if item[0] == "c":
                h = self.contact_h(canvas, index)
                canvas.box("Activ.drawing", x - cnt // 2 - enc, y0, x + cnt // 2 + enc, y0 + h)
                yc = y0 + enc + cnt // 2
                canvas.contact(x, yc, item[1])
                contacts.setdefault(item[1], []).append((x, yc))
            elif item[0] == "g":
                a, b = self.x[index - 1], self.x[index + 1]
                canvas.box("Activ.drawing", a, y0, b, y0 + item[2])
            elif item[0] == "u":
                widths = [self.items[j][2] for j in (index - 1, index + 1)]
                canvas.probe(item[1], "Activ.drawing", x, y0 + min(widths) // 2)
        return contacts


GRID_NM = 5  # the kit's grid (rule "grid"); checked against the table in half()


def half(length: int, grid: int = GRID_NM) -> int:
    """Half of a drawn length, rounded up to the grid: a gate of length L centred at c is drawn
    from c - half(L) to c - half(L) + L, so both edges stay on the grid when L/2 does not."""
    return -(-length // (2 * grid)) * grid


def gl(centre: int, length: int) -> int:
    """Left (or bottom) edge of a gate of this length at this centre, on the grid."""
    return centre - half(length)


def gr(centre: int, length: int) -> int:
    """Right (or top) edge of a gate of this length at this centre, on the grid."""
    return centre - half(length) + length


def gate_offset(canvas: Canvas, w_gate: int, h_contact: int) -> int:
    """Centre of a contact to the edge of the gate beside it: the contact-to-gate spacing, or,
    where the contact's diffusion is taller than the gate (a dogbone), the poly-to-diffusion
    spacing from the landing's side."""
    cnt = canvas.cnt
    offset = cnt // 2 + canvas.r("Cnt_f")
    if w_gate < h_contact:
        offset = max(offset, cnt // 2 + canvas.r("Cnt_c") + canvas.r("Gat_d"))
    return offset


def snap(value: int, canvas: Canvas) -> int:
    grid = canvas.rules.grid_nm
    return int(round(value / grid)) * grid


def tie_rows(canvas: Canvas, width: int, height: int, nwell_x0: int = 0) -> dict:
    """The substrate tie with the VSS rail at the bottom and the well tie with the VDD rail
    at the top. Returns the tie and rail edges that the cell's other parts keep clear of."""
    r = canvas.r
    cnt, enc = canvas.cnt, r("Cnt_c")
    half_act = r("Act_b") // 2
    tie_h = cnt + 2 * enc
    # substrate tie: p+ diffusion inside the cell by half the diffusion spacing, pSD to the edge
    p0, p1 = half_act, half_act + tie_h
    canvas.box("Activ.drawing", half_act, p0, width - half_act, p1)
    canvas.box("pSD.drawing", 0, 0, width, p1 + r("pSD_c1"))
    # well tie: n+ diffusion inside the NWell by NW_e, the NWell reaching the edge
    n1 = height - r("NW_e")
    n0 = n1 - tie_h
    canvas.box("Activ.drawing", nwell_x0 + r("NW_e"), n0, width - r("NW_e"), n1)
    # contacts along both ties, at the contact spacing, centred in the cell
    pitch = cnt + r("Cnt_b")
    for lo, hi, y in ((half_act, width - half_act, p0 + enc + cnt // 2),
                      (nwell_x0 + r("NW_e"), width - r("NW_e"), n0 + enc + cnt // 2)):
        count = max(1, (hi - lo - 2 * enc - cnt) // pitch + 1)
        span = (count - 1) * pitch
        start = snap((lo + hi) // 2 - span // 2, canvas)
        net = "VSS" if y < height // 2 else "VDD"
        for k in range(count):
            canvas.contact(start + k * pitch, y, net)
    # rails: Metal1 from the edge over the tie contacts (they merge with the neighbour's)
    # the bodies: the substrate under the substrate tie is VSS, the NWell at the well tie VDD
    canvas.probe("VSS", "substrate", width // 2, (p0 + p1) // 2)
    canvas.probe("VDD", "NWell.drawing", (nwell_x0 + width) // 2, (n0 + n1) // 2)
    vss = canvas.box("Metal1.drawing", 0, 0, width, p0 + enc + cnt)
    vdd = canvas.box("Metal1.drawing", 0, n0 + enc, width, height)
    return {"ptap_top": p1, "psd_top": p1 + r("pSD_c1"), "vss_rail": vss, "ntap_bottom": n0, "vdd_rail": vdd}


def height_above_ntap(canvas: Canvas) -> int:
    """From the well tie's diffusion bottom to the cell's top edge."""
    return canvas.cnt + 2 * canvas.r("Cnt_c") + canvas.r("NW_e")


def vdd_rail_depth(canvas: Canvas) -> int:
    """From the VDD rail's bottom (as tie_rows draws it) to the cell's top edge."""
    return height_above_ntap(canvas) - canvas.r("Cnt_c")


def box_distance(a: tuple, b: tuple) -> float:
    """Euclidean distance between two boxes (x0, y0, x1, y1); 0 where they touch or overlap."""
    dx = max(0, b[0] - a[2], a[0] - b[2])
    dy = max(0, b[1] - a[3], a[1] - b[3])
    return (dx * dx + dy * dy) ** 0.5


def ptap_block(canvas: Canvas) -> dict:
    """Heights of the bottom tie: diffusion top, pSD top and VSS rail top (from y = 0)."""
    cnt, enc = canvas.cnt, canvas.r("Cnt_c")
    half_act = canvas.r("Act_b") // 2
    top = half_act + cnt + 2 * enc
    return {"ptap_top": top, "psd_top": top + canvas.r("pSD_c1"), "rail_top": half_act + enc + cnt}

"""za8t: the zero-aware asymmetric 8T bitcell, drawn from sizes/za8t.json under the kit's
ordinary rules, with the same tie scheme and metal plan as ref6t.

Floorplan (bottom to top):

    VSS rail on the substrate tie (Metal1)                    bottom edge
    lower band: RWL contacts of RB, RA and the WS contact of N3, each Via1 -> Metal2 -> Via2
                to its Metal3 line (RWL, WS); VSS jumps the band on Metal2
    NMOS strip  BLB |RB| QB |N2| T |N3| VSS |N1| Q |RA| BL   (T is not contacted)
    gap: Metal1 track QB -> gate of N1/P1 (contact in the gap); the gate of N2/P2 bridges
         over to P2 in poly
    left of the NWell, above the strip: N4 as a vertical device (QB below, BLB above, gate
         WWL horizontal, reaching the left edge to merge with the mirrored neighbour's)
    PMOS strip  QB |P2| VDD |P1| Q  (P1 the long one), in the NWell
    upper band: Metal1 route Q -> gate of N2/P2 (contact above the PMOS); VDD jumps it on Metal2
    VDD rail on the well tie (Metal1)                          top edge

Bitlines BLB (left) and BL (right): Metal2, vertical. RWL, WS, WWL: Metal3, horizontal.
"""

from __future__ import annotations

import math

from ..draw import Canvas
from ..parts import (Strip, box_distance, gate_offset, gl, gr, half, ptap_block, snap, snap_up, tie_rows,
                     vdd_rail_depth)


def _um(value: float) -> int:
    return int(round(value * 1000))


def draw(canvas: Canvas, sizes: dict) -> dict:
    r = canvas.r
    grid = canvas.rules.grid_nm
    dev = {name: (_um(v["w"]), _um(v["l"])) for name, v in sizes["devices"].items()}
    cnt = canvas.cnt
    hc = cnt // 2
    cenc, penc = r("Cnt_c"), r("Cnt_d")
    hcp = cnt + 2 * cenc                           # a contact's diffusion landing
    m1s, m1end, m1wide = r("M1_b"), r("M1_c1"), r("M1_e")
    v1, v1enc, v1end = r("V1_a"), r("V1_c"), r("V1_c1")
    # The table has no entry for Metal2's endcap over Via1 (deck rule M2.c1); the endcap of a
    # metal over a via of the Vn family (Vn_c1, the same 0.05 um in the deck) stands in.
    m2w, m2s, m2end = r("Mn_a"), r("Mn_b"), r("Vn_c1")
    m3w, m3s = r("Mn_a"), r("Mn_b")
    gat_c, gat_d, gat_b = r("Gat_c"), r("Gat_d"), r("Gat_b")
    pcnt_act = r("Cnt_e")
    act_s = r("Act_b")
    m1_area = canvas.rules.area_nm2("M1_d")
    m2_area = canvas.rules.area_nm2("Mn_d")
    hv1pad = v1 // 2 + v1enc
    hpoly = hc + penc
    nw_sep = r("NW_d") + r("NW_c")                 # N+ diffusion to P+ diffusion across the NWell edge

    w = {k: dev[k][0] for k in dev}
    ln = {k: dev[k][1] for k in dev}

    # ---- N4: a vertical device at the left edge, its gate poly running to the edge --------
    col_w = max(hcp, w["N4"])
    col_x0 = max(act_s // 2, gat_c)                # its WWL poly reaches the edge: endcap Gat_c
    col_xc = col_x0 + half(col_w)
    col_x1 = col_x0 + col_w

    # ---- the NMOS strip: BLB first, under the BLB line that also serves N4 ----------------
    nstrip = Strip([("c", "BLB"), ("g", "RB", w["RB"], ln["RB"]), ("c", "QB"), ("g", "N2", w["N2"], ln["N2"]),
                    ("u", "T"), ("g", "N3", w["N3"], ln["N3"]), ("c", "VSS"), ("g", "N1", w["N1"], ln["N1"]),
                    ("c", "Q"), ("g", "RA", w["RA"], ln["RA"]), ("c", "BL")])
    # WWL contact right of the column (clear of N4's BLB landing); N2/P2's poly keeps clear of it
    xc4 = snap_up(max(col_x1 + pcnt_act + hc, col_x1 + gat_d + hpoly,
                      col_xc + hv1pad + m1s + m1end + hc), grid)
    n2_min_left = xc4 + hpoly + gat_b
    nstrip.place(canvas, col_xc)
    n2_left = gl(nstrip.centre("N2"), ln["N2"])
    if n2_left < n2_min_left:
        pitch = nstrip.centre("N2") - nstrip.centre("RB") + (n2_min_left - n2_left)
        nstrip.place(canvas, col_xc, {("RB", "N2"): snap_up(pitch, grid)})
    if nstrip.left(canvas) < act_s // 2:
        raise ValueError("za8t: the NMOS strip does not fit beside the left edge")
    x = {name: nstrip.centre(name) for name in ("RB", "N2", "N3", "N1", "RA")}
    xblb, xqb, xvss, xq, xbl = (nstrip.terminals(n)[0] for n in ("BLB", "QB", "VSS", "Q", "BL"))

    # ---- the PMOS strip, right of N4 by the NWell spacings -----------------------------------
    pstrip = Strip([("c", "QB"), ("g", "P2", w["P2"], ln["P2"]), ("c", "VDD"), ("g", "P1", w["P1"], ln["P1"]),
                    ("c", "Q")])
    p_left = col_x1 + nw_sep
    pstrip.place(canvas, p_left + cenc + hc)
    p2_left = gl(pstrip.x[1], ln["P2"])
    if p2_left < n2_min_left:
        p_left = snap_up(p_left + n2_min_left - p2_left, grid)
        pstrip.place(canvas, p_left + cenc + hc)
    xqbp, xp2, xvdd, xp1, xqp = (pstrip.x[i] for i in range(5))
    p_right = pstrip.right(canvas)
    width = max(nstrip.right(canvas) + act_s // 2, p_right + r("NW_c"))
    width = snap_up(width, grid)

    # ---- y: bottom to top ---------------------------------------------------------------------
    tie = ptap_block(canvas)
    y_wl = snap(max(tie["rail_top"] + m1s + hv1pad, tie["ptap_top"] + gat_d + hpoly), canvas)
    low_m1 = cenc - m1end
    nb = snap(max(y_wl + hc + pcnt_act, y_wl + hv1pad + m1s - low_m1, tie["psd_top"] + r("pSD_j")), canvas)
    hn = nstrip.height(canvas)
    nt = nb + hn
    y_cnt_n = nb + cenc + hc
    # gap: the gate contact of N1/P1 (tall Metal1 landing) left of the Q strap
    sq_side = snap_up(max(hcp, 2 * hv1pad, math.ceil(m1_area ** 0.5)), grid)
    vss_pad_top = y_cnt_n - hc - m1end + sq_side
    a = snap(max(nt + pcnt_act, vss_pad_top + m1s + m1end), canvas)
    tall_top = a + cnt + m1end
    q_strap_l = xq - hc
    xcqb = q_strap_l - m1s - hc
    n3_right = gr(x["N3"], ln["N3"])
    if xcqb - hpoly < n3_right + gat_b:
        raise ValueError("za8t: no room for the gate contact of N1/P1 in the gap")
    if xcqb + hpoly < gl(x["N1"], ln["N1"]):
        raise ValueError("za8t: the gate contact of N1/P1 does not reach its poly")
    gqb_pad = [xcqb - hpoly, a - penc, max(xcqb + hpoly, gr(x["N1"], ln["N1"])), a + cnt + penc]
    # P1's poly leaves the pad upward; where it is wider than the pad it starts clear of the
    # strip's gate endcaps (poly spacing above them), and the pad reaches up to meet it
    p1_lo, p1_hi = gl(xp1, ln["P1"]), gr(xp1, ln["P1"])
    p1_y0 = gqb_pad[1]
    tops = {"RB": nb + w["RB"] + gat_c, "RA": nb + w["RA"] + gat_c, "N3": nt + gat_c}   # as drawn below
    for name, top in tops.items():
        if gl(x[name], ln[name]) - gat_b < p1_hi and gr(x[name], ln[name]) + gat_b > p1_lo:
            p1_y0 = max(p1_y0, top + gat_b)
    gqb_pad[3] = max(gqb_pad[3], p1_y0 + r("Gat_a"))
    gqb_left = min(gqb_pad[0], p1_lo)
    # the bridge of N2/P2: above N3's endcap and clear of the N1/P1 pad
    br_x0 = min(gl(x["N2"], ln["N2"]), gl(xp2, ln["P2"]))
    br_x1 = max(gr(x["N2"], ln["N2"]), gr(xp2, ln["P2"]))
    gat_a = r("Gat_a")
    dx = gqb_left - br_x1
    if gl(xp1, ln["P1"]) - br_x1 < gat_b:
        raise ValueError("za8t: the poly of P1 comes too close to the bridge of N2/P2 for these sizes")
    if dx >= gat_b:
        br_y0 = nt + gat_c + gat_b
    else:

        dy = 0 if dx <= 0 else math.sqrt(gat_b ** 2 - dx ** 2)
        if dx <= 0:
            br_y0 = gqb_pad[3] + gat_b
        else:
            br_y0 = gqb_pad[3] + int(math.ceil(dy))
    br_y0 = snap_up(max(br_y0, nt + gat_c + gat_b), grid)
    br_y1 = br_y0 + gat_a
    vdd_pad = max(hcp, 2 * hv1pad)
    pb = max(nt + nw_sep, tall_top + m1s, a + cnt + pcnt_act, nt + r("pSD_j") + r("pSD_i"), br_y1 + gat_d,
             gqb_pad[3] + gat_d)
    pb = snap_up(pb, grid)
    hp = pstrip.height(canvas)
    pt = pb + hp
    y_cnt_p = pb + cenc + hc
    route = snap_up(max(pt + pcnt_act, pb + vdd_pad + m1s, y_cnt_p + hc + m1end + m1s), grid)
    pgate_top = pb + max(w["P1"], w["P2"])
    na = snap_up(max(route + cnt + penc + gat_d, route + cnt + m1wide - cenc, pt + r("pSD_c") + r("pSD_d1"),
                     pgate_top + r("pSD_i") + r("pSD_d1")), grid)

    # ---- N4's column: QB' at the bottom, BLB' at the top -------------------------------------------
    strip_blb_top = nb
    for index, item in enumerate(nstrip.items):
        if item[0] == "c":
            x_lo, top = nstrip.x[index] - hc - cenc, nb + nstrip.contact_h(canvas, index)
        elif item[0] == "g":
            x_lo, top = nstrip.x[index - 1], nb + item[2]
        else:
            continue
        if x_lo < col_x1 + act_s:
            strip_blb_top = max(strip_blb_top, top)
    rb_top_endcap = nb + w["RB"] + gat_c
    col_y0 = snap_up(max(strip_blb_top + act_s,
                         rb_top_endcap + gat_d if gl(x["RB"], ln["RB"]) - col_x1 < gat_d else 0), grid)
    col = Strip([("c", "QBn4"), ("g", "N4", w["N4"], ln["N4"]), ("c", "BLBn4")])
    col.place(canvas, col_y0 + cenc + hc)            # positions along y
    y_qb4, y_n4, y_blb4 = col.x[0], col.x[1], col.x[2]
    col_y1 = y_blb4 + hc + cenc
    # the WWL contact: right of the column, above N4's QB' track; its Metal1 landing reaches
    # its Via1 (first Via1 column right of the BLB line, or the contact's own column)
    qb4_y0, qb4_y1 = y_qb4 - hc, y_qb4 + hc
    m2_left = xblb + m2w // 2 + m2s + m2end + v1 // 2      # first Via1 column right of the BLB line
    y_c4 = snap_up(max(y_n4, qb4_y1 + m1s + m1end + hc), grid)
    xv4 = max(xc4, m2_left)
    w4_x0 = min(xc4 - hc - m1end, xv4 - v1 // 2 - v1end)
    w4_x1 = max(xc4 + hc + m1end, xv4 + v1 // 2 + v1end)
    w4_x1 = max(w4_x1, w4_x0 + snap_up(-(-m1_area // (cnt + 2 * m1end)), grid))
    w4 = (w4_x0, y_c4 - hc - m1end, w4_x1, y_c4 + hc + m1end)
    # N4's BLB' landing: Metal1 on the column's top contact with Via1 to the BLB line above it.
    # It reaches left to half the Metal1 spacing off the edge (where the mirrored neighbour's
    # landing faces it) and takes its Metal1 area downward from the contact, never upward: the
    # cell is made tall enough for its top to clear the VDD rail. (It used to grow upward from
    # the contact for its area; with a long N4 it reached into the rail: BLB shorted to VDD.)
    # Its right side is the contact's endcap where the WWL landing leaves room, so that its top
    # can be flush with the contact; else it stops where the WWL contact was placed from (its
    # old right edge) and the contact and via take their endcaps at the top instead.
    b4_x0 = snap_up(-(-m1s // 2), grid)
    if col_xc - hc - b4_x0 < m1end or col_xc - v1 // 2 - b4_x0 < v1end:
        raise ValueError("za8t: no room for N4's BLB landing left of its contact")
    b4 = None
    for b4_x1 in (col_xc + max(hc + m1end, v1 // 2 + v1end), col_xc + hv1pad):
        side_end_c = b4_x1 - (col_xc + hc) >= m1end       # the contact's endcaps on both sides
        side_end_v = b4_x1 - (col_xc + v1 // 2) >= v1end  # the via's
        b4_top = y_blb4 + hc + (r("M1_c") if side_end_c else m1end)
        y_v4 = min(b4_top - (v1enc if side_end_v else v1end) - v1 // 2, y_blb4)
        b4_y0 = min(y_v4 - v1 // 2 - (v1enc if side_end_v else v1end),
                    b4_top - -(-m1_area // (b4_x1 - b4_x0)), y_blb4 - hc - (r("M1_c") if side_end_c else m1end))
        b4_y0 = b4_y0 // grid * grid
        candidate = (b4_x0, b4_y0, b4_x1, b4_top)
        if box_distance(candidate, w4) >= m1s:
            b4 = candidate
            break
    if b4 is None:
        raise ValueError("za8t: N4's BLB landing does not fit beside the WWL landing")
    if b4[1] - qb4_y1 < m1s:
        raise ValueError("za8t: N4's BLB landing comes too close to its QB track")
    rail_gap = m1wide if b4[2] - b4[0] > r("M1_e_cr") else m1s
    height = max(na + hcp + r("NW_e"), snap_up(b4[3] + rail_gap + vdd_rail_depth(canvas), grid))
    if col_y1 + act_s // 2 > height:
        raise ValueError("za8t: N4 does not fit below the top edge")

    # ---- ties, wells, implants ------------------------------------------------------------------
    nwell_x0 = p_left - r("NW_c")
    ties = tie_rows(canvas, width, height, nwell_x0)
    canvas.box("NWell.drawing", nwell_x0, pb - r("NW_c"), width, height)
    # the PMOS pSD; where it comes nearer the edge than half the pSD spacing it runs to the
    # edge, so that it merges with the mirrored neighbour's instead of facing it
    psd_x0, psd_x1 = pstrip.left(canvas) - r("pSD_c"), p_right + r("pSD_c")
    if psd_x0 < -(-r("pSD_b") // 2):
        psd_x0 = 0
    if width - psd_x1 < -(-r("pSD_b") // 2):
        psd_x1 = width
    canvas.box("pSD.drawing", psd_x0, pb - r("pSD_i"), psd_x1, max(pt + r("pSD_c"), pgate_top + r("pSD_i")))

    # ---- diffusion ------------------------------------------------------------------------------------
    nstrip.draw(canvas, nb)
    pstrip.draw(canvas, pb)
    # N4 column (vertical): diffusion boxes along y
    for yc, net in ((y_qb4, "QB"), (y_blb4, "BLB")):
        canvas.box("Activ.drawing", col_x0, yc - hc - cenc, col_x1, yc + hc + cenc)
        canvas.contact(col_xc, yc, net)
    canvas.box("Activ.drawing", gl(col_xc, w["N4"]), y_qb4, gr(col_xc, w["N4"]), y_blb4)

    # ---- poly -------------------------------------------------------------------------------------------
    def vpoly(xc, length, y0, y1):
        canvas.box("GatPoly.drawing", gl(xc, length), y0, gr(xc, length), y1)

    # RB, RA: RWL contacts in the lower band
    for name in ("RB", "RA"):
        vpoly(x[name], ln[name], y_wl, nb + w[name] + gat_c)
        canvas.box("GatPoly.drawing", x[name] - hpoly, y_wl - hpoly, x[name] + hpoly, y_wl + hpoly)
        canvas.contact(x[name], y_wl, "RWL")
    # N3: WS contact in the lower band, between the endcaps of N2 and N1
    lo = gr(x["N2"], ln["N2"]) + gat_b + hpoly
    hi = gl(x["N1"], ln["N1"]) - gat_b - hpoly
    if lo > hi:
        raise ValueError("za8t: no room for the WS contact of N3")
    xc3 = snap(min(max(x["N3"], lo), hi), canvas)
    vpoly(x["N3"], ln["N3"], y_wl, nt + gat_c)
    canvas.box("GatPoly.drawing", min(xc3 - hpoly, gl(x["N3"], ln["N3"])), y_wl - hpoly,
               max(xc3 + hpoly, gr(x["N3"], ln["N3"])), y_wl + hpoly)
    canvas.contact(xc3, y_wl, "WS")
    # N1/P1 (gate QB): N1 up to its pad in the gap, P1 from the pad over the PMOS
    # (its full length keeps the endcap Gat_c above its diffusion: a long N1 is wider than the
    # pad, which covers only its right part)
    vpoly(x["N1"], ln["N1"], nb - gat_c, max(a, nb + w["N1"] + gat_c))
    canvas.box("GatPoly.drawing", *gqb_pad)
    vpoly(xp1, ln["P1"], p1_y0, pt + gat_c)
    canvas.contact(xcqb, a + hc, "QB")
    # N2/P2 (gate Q): N2 up to the bridge, P2 from the bridge over the PMOS to its contact above
    vpoly(x["N2"], ln["N2"], nb - gat_c, br_y1)
    canvas.box("GatPoly.drawing", br_x0, br_y0, br_x1, br_y1)
    vpoly(xp2, ln["P2"], br_y0, route - penc)
    canvas.box("GatPoly.drawing", xp2 - hpoly, route - penc, xp2 + hpoly, route + cnt + penc)
    canvas.contact(xp2, route + hc, "Q")
    # every gate on its net, at the middle of its channel
    for name, net in (("RB", "RWL"), ("N2", "Q"), ("N3", "WS"), ("N1", "QB"), ("RA", "RWL")):
        canvas.probe(net, "GatPoly.drawing", x[name], nb + w[name] // 2)
    canvas.probe("Q", "GatPoly.drawing", xp2, pb + w["P2"] // 2)
    canvas.probe("QB", "GatPoly.drawing", xp1, pb + w["P1"] // 2)
    canvas.probe("WWL", "GatPoly.drawing", col_xc, y_n4)

    # ---- Metal1 / Metal2 / Metal3 -----------------------------------------------------------------
    m1, m2, m3 = "Metal1.drawing", "Metal2.drawing", "Metal3.drawing"
    # BLB line (left) over the strip's BLB and N4's BLB'; BL line (right)
    # square landings of a contact with Via1 above it: side from the Metal1 area rule
    sq = snap_up(max(hcp, 2 * hv1pad, math.ceil(m1_area ** 0.5)), grid)
    sq_y0 = y_cnt_n - hc - m1end
    y_bv = sq_y0 + v1end + v1 // 2
    for xb in (xblb, xbl):
        canvas.box(m1, xb - sq // 2, sq_y0, xb + sq // 2, sq_y0 + sq)
        canvas.via1(xb, y_bv)
        canvas.box(m2, xb - m2w // 2, 0, xb + m2w // 2, height)
    blb_pad_top = sq_y0 + sq
    # N4's BLB' (top of the column): the landing placed above, with Via1 under the BLB line
    canvas.box(m1, *b4)
    canvas.via1(col_xc, y_v4)
    # N4's QB' (bottom of the column): Metal1 to the QB strap
    if qb4_y0 - blb_pad_top < m1s:
        raise ValueError("za8t: N4's QB contact is too close to the BLB landing below it")
    # QB strap: from the strip's QB along the strip to below the PMOS QB, then up to the route level
    strip_m1_top = y_cnt_n + hc + m1end
    canvas.box(m1, xqb - hc, y_cnt_n - hc - m1end, xqb + hc, strip_m1_top)
    canvas.box(m1, min(xqb, xqbp) - hc, y_cnt_n - hc - m1end, max(xqb, xqbp) + hc, strip_m1_top)
    canvas.box(m1, xqbp - hc, y_cnt_n - hc - m1end, xqbp + hc, y_cnt_p + hc + m1end)
    canvas.box(m1, col_xc - hc - m1end, qb4_y0, xqbp + hc, qb4_y1)
    # QB track in the gap to the gate contact of N1/P1 (tall landing on the contact)
    canvas.box(m1, xqbp - hc, a, xcqb + hc, a + cnt)
    canvas.box(m1, xcqb - hc, a - m1end, xcqb + hc, tall_top)
    # Q strap: up from the strip's Q, across to the PMOS Q at the contact row, up to the route
    canvas.box(m1, xq - hc, y_cnt_n - hc - m1end, xq + hc, y_cnt_p + hc)
    canvas.box(m1, min(xq, xqp) - hc, y_cnt_p - hc - m1end, max(xq, xqp) + hc, y_cnt_p + hc)
    canvas.box(m1, xqp - hc, y_cnt_p - hc - m1end, xqp + hc, route + cnt)
    canvas.box(m1, xp2 - hc - m1end, route, xqp + hc, route + cnt)
    # VSS: landing with Via1 on the strip's VSS; Metal2 down to the rail
    canvas.box(m1, xvss - sq // 2, sq_y0, xvss + sq // 2, sq_y0 + sq)
    canvas.via1(xvss, y_bv)
    y_rail_v = ties["vss_rail"][3] - v1enc - v1 // 2
    canvas.via1(xvss, y_rail_v)
    canvas.box(m2, xvss - m2w // 2, y_rail_v - v1 // 2 - m2end, xvss + m2w // 2, y_bv + v1 // 2 + m2end)
    # VDD: landing with Via1 on the PMOS VDD; Metal2 up to the rail
    side = snap_up(max(vdd_pad, -(-m1_area // vdd_pad)), grid)
    canvas.box(m1, xvdd - side // 2, y_cnt_p - vdd_pad // 2, xvdd + side // 2, y_cnt_p + vdd_pad // 2)
    canvas.via1(xvdd, y_cnt_p)
    y_rv = ties["vdd_rail"][1] + hv1pad
    canvas.via1(xvdd, y_rv)
    canvas.box(m2, xvdd - m2w // 2, y_cnt_p - v1 // 2 - m2end, xvdd + m2w // 2, y_rv + v1 // 2 + m2end)

    # gate stacks: poly contact -> Metal1 -> Via1 -> Metal2 (tall enough for its area) -> Via2 -> Metal3
    m2_len = snap_up(-(-m2_area // m2w), grid)
    lines = {}

    def stack(xc, yc, xv, y_line, name):
        """Metal1 from the contact at (xc, yc) to Via1 at (xv, yc), Metal2 up to y_line, Via2 there."""
        lo_x = min(xc - hc - m1end, xv - v1 // 2 - v1end)
        hi_x = max(xc + hc + m1end, xv + v1 // 2 + v1end)
        need = snap_up(-(-m1_area // (2 * hv1pad)), grid)
        if hi_x - lo_x < need:                      # grow away from the via, toward the contact
            if xc >= xv:
                hi_x = lo_x + need
            else:
                lo_x = hi_x - need
        canvas.box(m1, lo_x, yc - hv1pad, hi_x, yc + hv1pad)
        canvas.via1(xv, yc)
        y0 = min(yc, y_line) - v1 // 2 - m2end
        y1 = max(max(yc, y_line) + v1 // 2 + m2end, y0 + m2_len)
        canvas.box(m2, xv - m2w // 2, y0, xv + m2w // 2, y1)
        canvas.via2(xv, y_line)
        lines[name] = y_line

    m2_right = xbl - m2w // 2 - m2s - m2end - v1 // 2      # last Via1 column left of the BL line
    y_rwl = y_wl
    y_ws = y_rwl + m3w + m3s
    stack(x["RB"], y_wl, m2_left, y_rwl, "RWL")
    stack(x["RA"], y_wl, m2_right, y_rwl, "RWL")
    xv3 = xvss - m2w // 2 - m2s - m2w // 2                  # WS's Metal2 clear of the VSS jumper
    if xv3 - m2w // 2 - m2s < m2_left + m2w // 2:
        raise ValueError("za8t: no room for the WS stack")
    stack(xc3, y_wl, xv3, y_ws, "WS")
    # WWL: contact right of N4's column, above N4's QB' track, landing and Via1 clear of the BLB line
    canvas.box("GatPoly.drawing", 0, gl(y_n4, ln["N4"]), xc4 + hpoly, gr(y_n4, ln["N4"]))
    canvas.box("GatPoly.drawing", xc4 - hpoly, min(gl(y_n4, ln["N4"]), y_c4 - hpoly), xc4 + hpoly, y_c4 + hpoly)
    canvas.contact(xc4, y_c4, "WWL")
    if xqbp - hc - w4[2] < m1s:
        raise ValueError("za8t: the WWL landing is too close to the QB strap")
    canvas.box(m1, *w4)
    canvas.via1(xv4, y_c4)
    canvas.box(m2, xv4 - m2w // 2, y_c4 - v1 // 2 - m2end, xv4 + m2w // 2, y_c4 - v1 // 2 - m2end + max(m2_len, v1 + 2 * m2end))
    canvas.via2(xv4, y_c4 + v1 // 2 + m2end)
    y_wwl = y_c4 + v1 // 2 + m2end
    lines["WWL"] = y_wwl
    for name, y_line in lines.items():
        canvas.box(m3, 0, y_line - m3w // 2, width, y_line + m3w // 2)
    if abs(lines["WWL"] - lines["WS"]) < m3w + m3s:
        raise ValueError("za8t: the WWL and WS lines collide")

    # ---- ports and inner net labels ----------------------------------------------------------------
    canvas.pin("Metal2", "BL", (xbl - m2w // 2, 0, xbl + m2w // 2, height))
    canvas.pin("Metal2", "BLB", (xblb - m2w // 2, 0, xblb + m2w // 2, height))
    for name, y_line in lines.items():
        canvas.pin("Metal3", name, (0, y_line - m3w // 2, width, y_line + m3w // 2))
    canvas.pin("Metal1", "VSS", ties["vss_rail"])
    canvas.pin("Metal1", "VDD", ties["vdd_rail"])
    canvas.text("Metal1.text", "Q", xq, snap((y_cnt_n + y_cnt_p) // 2, canvas))
    canvas.text("Metal1.text", "QB", xqbp, (qb4_y0 + qb4_y1) // 2)
    # T has no metal (uncontacted diffusion between N3 and N2): its label sits on the
    # diffusion drawing layer, which Magic reads as a label of that diffusion
    canvas.text("Activ.drawing", "T", nstrip.x[4], snap(nb + min(w["N2"], w["N3"]) // 2, canvas))
    return {"width": width, "height": height}

"""ref6t: the 6T reference bitcell, drawn from sizes/ref6t.json under the kit's ordinary rules.

Floorplan (bottom to top), the same tie scheme and metal plan as za8t:

    VSS rail on the substrate tie (Metal1)            y = 0 edge, shared when mirrored in Y
    lower band: WL poly contacts of A1, A2 -> Via1 -> Metal2 bar -> Via2 -> Metal3 WL
    NMOS strip  BL |A1| Q |N1| VSS |N2| QB |A2| BLB  (one diffusion, gates vertical)
    gap: Metal1 track Q -> gate of N2/P2 (contact in the gap)
    PMOS strip  Q |P1| VDD |P2| QB  (P1 above N1, P2 above N2 on one poly each)
    upper band: Metal1 route QB -> gate of N1/P1 (contact above the PMOS); VDD jumps it on Metal2
    VDD rail on the well tie (Metal1)                 top edge, shared when mirrored in Y

Bitlines BL, BLB: Metal2, vertical, through the cell. WL: Metal3, horizontal. The cross
coupling crosses itself once; the crossing is resolved by placing the two gate contacts
on opposite sides of the PMOS strip, so that only VDD has to jump (on Metal2).
"""

from __future__ import annotations

from ..draw import Canvas
from ..parts import Strip, gate_offset, gl, gr, half, ptap_block, snap, snap_up, tie_rows


def _um(value: float) -> int:
    return int(round(value * 1000))


def draw(canvas: Canvas, sizes: dict) -> dict:
    r = canvas.r
    dev = {name: (_um(v["w"]), _um(v["l"])) for name, v in sizes["devices"].items()}
    cnt = canvas.cnt
    hc = cnt // 2                                  # half contact
    cenc = r("Cnt_c")                              # diffusion around a contact
    penc = r("Cnt_d")                              # poly around a contact
    m1s, m1end = r("M1_b"), r("M1_c1")
    v1, v1enc, v1end = r("V1_a"), r("V1_c"), r("V1_c1")
    # The table has no entry for Metal2's endcap over Via1 (deck rule M2.c1); the endcap of a
    # metal over a via of the Vn family (Vn_c1, the same 0.05 um in the deck) stands in.
    m2w, m2s, m2end = r("Mn_a"), r("Mn_b"), r("Vn_c1")
    gat_c, gat_d, gat_b = r("Gat_c"), r("Gat_d"), r("Gat_b")
    pcnt_act = r("Cnt_e")
    to_gate = r("Cnt_f")
    m1_area = canvas.rules.area_nm2("M1_d")
    hv1pad = v1 // 2 + v1enc                       # half height of a Metal1 landing of Via1
    hpoly = hc + penc                              # half side of a poly contact pad

    # ---- x: the NMOS strip, with N1-N2 wide enough for the PMOS above them ----------
    wa1, la1 = dev["A1"]; wn1, ln1 = dev["N1"]; wn2, ln2 = dev["N2"]; wa2, la2 = dev["A2"]
    wp1, lp1 = dev["P1"]; wp2, lp2 = dev["P2"]
    hcp = cnt + 2 * cenc                           # PMOS contact landing (the PMOS are dogbones if narrower)
    pitch_12 = max(gate_offset(canvas, wn1, max(hcp, wn1, wn2)) + gate_offset(canvas, wn2, max(hcp, wn1, wn2)),
                   gate_offset(canvas, wp1, max(hcp, wp1, wp2)) + gate_offset(canvas, wp2, max(hcp, wp1, wp2))) \
        + half(max(ln1, lp1)) + half(max(ln2, lp2))
    nstrip = Strip([("c", "BL"), ("g", "A1", wa1, la1), ("c", "Q"), ("g", "N1", wn1, ln1), ("c", "VSS"),
                    ("g", "N2", wn2, ln2), ("c", "QB"), ("g", "A2", wa2, la2), ("c", "BLB")])
    x0 = r("Act_b") // 2 + cenc + hc
    nstrip.place(canvas, x0, {("N1", "N2"): pitch_12})
    xn1, xn2 = nstrip.centre("N1"), nstrip.centre("N2")
    # PMOS strip: P1, P2 centred on N1, N2
    xqp = gl(xn1, lp1) - gate_offset(canvas, wp1, max(hcp, wp1))
    xvdd = gr(xn1, lp1) + gate_offset(canvas, wp1, max(hcp, wp1, wp2))
    xqbp = gr(xn2, lp2) + gate_offset(canvas, wp2, max(hcp, wp2))
    shift = max(0, r("NW_c") - (xqp - hc - cenc))
    if shift:
        nstrip.place(canvas, x0 + shift, {("N1", "N2"): pitch_12})
        xn1, xn2 = nstrip.centre("N1"), nstrip.centre("N2")
        xqp += shift; xvdd += shift; xqbp += shift
    xbl, xq, xvss, xqb, xblb = (nstrip.terminals(n)[0] for n in ("BL", "Q", "VSS", "QB", "BLB"))
    xa1, xa2 = nstrip.centre("A1"), nstrip.centre("A2")
    width = max(nstrip.right(canvas) + r("Act_b") // 2, xqbp + hc + cenc + r("NW_c"))
    pstrip = Strip([("c", "Q"), ("g", "P1", wp1, lp1), ("c", "VDD"), ("g", "P2", wp2, lp2), ("c", "QB")])
    pstrip.x = {0: xqp, 1: xn1, 2: xvdd, 3: xn2, 4: xqbp}

    # ---- y: bottom to top ----------------------------------------------------------------
    tie = ptap_block(canvas)
    y_wl = snap(max(tie["rail_top"] + m1s + hv1pad, tie["ptap_top"] + gat_d + hpoly), canvas)
    low_m1 = cenc - m1end                          # lowest Metal1 of the strip, above its bottom
    nb = max(y_wl + hc + pcnt_act, y_wl + hv1pad + m1s - low_m1, tie["psd_top"] + r("pSD_j"))
    nb = snap(nb, canvas)
    hn = nstrip.height(canvas)
    nt = nb + hn
    y_cnt_n = nb + cenc + hc                       # contact row of the NMOS strip
    vss_top = y_cnt_n + hc + m1end
    a = max(nt + pcnt_act, vss_top + m1s + m1end)  # bottom of the gap contact (gate of N2/P2)
    a = snap(a, canvas)
    tall_top = a + cnt + m1end
    pb = max(nt + r("NW_d") + r("NW_c"), tall_top + m1s, a + cnt + pcnt_act, nt + r("pSD_j") + r("pSD_i"))
    pb = snap(pb, canvas)
    hp = pstrip.height(canvas)
    pt = pb + hp
    y_cnt_p = pb + cenc + hc
    q_strap_top = y_cnt_p + hc + m1end
    route = max(pt + pcnt_act, pb + hp + m1s, q_strap_top + m1s)   # bottom of the QB route
    route = snap(route, canvas)
    pgate_top = pb + max(wp1, wp2)
    # the route runs beside the wide VDD rail for more than M1_e_cr: the wide-metal spacing M1_e
    na = max(route + cnt + penc + gat_d, route + cnt + r("M1_e") - cenc, pt + r("pSD_c") + r("pSD_d1"),
             pgate_top + r("pSD_i") + r("pSD_d1"))
    na = snap(na, canvas)
    height = na + cnt + 2 * cenc + r("NW_e")

    # ---- ties, wells, implants --------------------------------------------------------
    ties = tie_rows(canvas, width, height)
    nwell_bottom = pb - r("NW_c")
    canvas.box("NWell.drawing", 0, nwell_bottom, width, height)
    pleft, pright = xqp - hc - cenc, xqbp + hc + cenc
    # the PMOS pSD; where it comes nearer the edge than half the pSD spacing it runs to the
    # edge, so that it merges with the mirrored neighbour's instead of facing it
    psd_x0, psd_x1 = pleft - r("pSD_c"), pright + r("pSD_c")
    if psd_x0 < -(-r("pSD_b") // 2):
        psd_x0 = 0
    if width - psd_x1 < -(-r("pSD_b") // 2):
        psd_x1 = width
    canvas.box("pSD.drawing", psd_x0, pb - r("pSD_i"), psd_x1, max(pt + r("pSD_c"), pgate_top + r("pSD_i")))

    # ---- diffusion strips and contacts -------------------------------------------------
    ncon = nstrip.draw(canvas, nb)
    pcon = pstrip.draw(canvas, pb)

    # ---- poly ------------------------------------------------------------------------------
    def vpoly(x, length, y0, y1):
        canvas.box("GatPoly.drawing", gl(x, length), y0, gr(x, length), y1)

    # A1, A2: from their pads in the lower band to the endcap above the strip
    for xg, (w, l) in ((xa1, dev["A1"]), (xa2, dev["A2"])):
        vpoly(xg, l, y_wl, nb + w + gat_c)
        canvas.box("GatPoly.drawing", xg - hpoly, y_wl - hpoly, xg + hpoly, y_wl + hpoly)
        canvas.contact(xg, y_wl, "WL")
    # N1/P1 (gate net QB): up to its contact above the PMOS
    vpoly(xn1, ln1, nb - gat_c, pb - gat_c)
    vpoly(xn1, lp1, pb - gat_c, route - penc)
    y_cqb = route + hc
    canvas.box("GatPoly.drawing", xn1 - hpoly, route - penc, xn1 + hpoly, route + cnt + penc)
    canvas.contact(xn1, y_cqb, "QB")
    # N2/P2 (gate net Q): contact in the gap, left of the QB strap
    # N2 at its own length up to the gap contact's pad, P2's length from there up (no notch
    # between the pad and a widening below the PMOS)
    vpoly(xn2, ln2, nb - gat_c, a)
    vpoly(xn2, lp2, a, pt + gat_c)
    qb_strap_l = min(xqb, xqbp) - hc
    xcq = min(xn2, qb_strap_l - m1s - hc)
    y_cq = a + hc
    wide_at_pad = (pb - gat_c) - (a + cnt + penc) < gat_b
    gqb_half = half(max(ln1, lp1) if wide_at_pad else ln1)
    if xcq - hpoly < xn1 + gqb_half + gat_b:
        raise ValueError("ref6t: no room for the gate contact of N2/P2 in the gap")
    canvas.box("GatPoly.drawing", min(xcq - hpoly, gl(xn2, ln2)), a - penc,
               max(xcq + hpoly, gr(xn2, ln2)), a + cnt + penc)
    canvas.contact(xcq, y_cq, "Q")
    # every gate on its net, at the middle of its channel
    for xg, width_nm, net in ((xa1, wa1, "WL"), (xn1, wn1, "QB"), (xn2, wn2, "Q"), (xa2, wa2, "WL")):
        canvas.probe(net, "GatPoly.drawing", xg, nb + width_nm // 2)
    for xg, width_nm, net in ((xn1, wp1, "QB"), (xn2, wp2, "Q")):
        canvas.probe(net, "GatPoly.drawing", xg, pb + width_nm // 2)

    # ---- Metal1 ------------------------------------------------------------------------------
    m1 = "Metal1.drawing"
    # VSS: strap from the strip's VSS contact down into the rail
    canvas.box(m1, xvss - hc, 0, xvss + hc, vss_top)
    # Q strap (NMOS Q, PMOS Q) and the gap track to the gate contact of N2/P2
    q_l, q_r = min(xq, xqp) - hc, max(xq, xqp) + hc
    canvas.box(m1, xq - hc, y_cnt_n - hc - m1end, xq + hc, a + cnt)
    canvas.box(m1, q_l, a, q_r, a + cnt)
    canvas.box(m1, xqp - hc, a, xqp + hc, q_strap_top)
    canvas.box(m1, q_l, a, xcq + hc, a + cnt)
    canvas.box(m1, xcq - hc, a - m1end, xcq + hc, tall_top)
    # QB strap (NMOS QB, PMOS QB) up to the route and the route to the gate contact of N1/P1
    canvas.box(m1, xqb - hc, y_cnt_n - hc - m1end, xqb + hc, a + cnt)
    canvas.box(m1, min(xqb, xqbp) - hc, a, max(xqb, xqbp) + hc, a + cnt)
    canvas.box(m1, xqbp - hc, a, xqbp + hc, route + cnt)
    canvas.box(m1, xn1 - hc - m1end, route, xqbp + hc, route + cnt)
    # VDD: pad on the PMOS VDD contact with Via1; Metal2 up to the rail
    pad = max(cnt + 2 * cenc, 2 * hv1pad)
    pad_side = snap_up(max(pad, -(-m1_area // pad)), canvas.rules.grid_nm)
    canvas.box(m1, xvdd - pad_side // 2, y_cnt_p - pad // 2, xvdd + pad_side // 2, y_cnt_p + pad // 2)
    canvas.via1(xvdd, y_cnt_p)
    rail_bottom = ties["vdd_rail"][1]
    y_rv = rail_bottom + hv1pad
    canvas.via1(xvdd, y_rv)
    canvas.box("Metal2.drawing", xvdd - m2w // 2, y_cnt_p - v1 // 2 - m2end, xvdd + m2w // 2, y_rv + v1 // 2 + m2end)
    # BL, BLB: pad on the contact, Via1 just above it, Metal2 line through the cell
    pad_h = snap_up(max(-(-m1_area // (2 * hv1pad)), 2 * (hc + m1end)), canvas.rules.grid_nm)
    y_bv = y_cnt_n - hc - m1end + v1end + v1 // 2
    for xb in (xbl, xblb):
        canvas.box(m1, xb - hv1pad, y_cnt_n - hc - m1end, xb + hv1pad, y_cnt_n - hc - m1end + pad_h)
        canvas.via1(xb, y_bv)
        canvas.box("Metal2.drawing", xb - m2w // 2, 0, xb + m2w // 2, height)
    # WL: poly contacts of A1, A2 -> Metal1 pads -> Via1 -> Metal2 bar -> Via2 -> Metal3 line
    xv_l = xbl + m2w // 2 + m2s + m2end + v1 // 2
    xv_r = xblb - m2w // 2 - m2s - m2end - v1 // 2
    need = snap_up(-(-m1_area // (2 * hv1pad)), canvas.rules.grid_nm)   # Metal1 area of a landing
    left_pad = [min(xa1 - hc - m1end, xv_l + v1 // 2 + v1end), xv_l + v1 // 2 + v1end]
    left_pad[0] = min(left_pad[0], left_pad[1] - need)
    right_pad = [xv_r - v1 // 2 - v1end, max(xa2 + hc + m1end, xv_r - v1 // 2 - v1end)]
    right_pad[1] = max(right_pad[1], right_pad[0] + need)
    canvas.box(m1, left_pad[0], y_wl - hv1pad, left_pad[1], y_wl + hv1pad)
    canvas.box(m1, right_pad[0], y_wl - hv1pad, right_pad[1], y_wl + hv1pad)
    canvas.via1(xv_l, y_wl)
    canvas.via1(xv_r, y_wl)
    bar = canvas.box("Metal2.drawing", xv_l - v1 // 2 - m2end, y_wl - m2w // 2, xv_r + v1 // 2 + m2end, y_wl + m2w // 2)
    xmid = snap((xv_l + xv_r) // 2, canvas)
    canvas.via2(xmid, y_wl)
    wl = canvas.box("Metal3.drawing", 0, y_wl - r("Mn_a") // 2, width, y_wl + r("Mn_a") // 2)

    # ---- ports and inner net labels ---------------------------------------------------------------
    canvas.pin("Metal2", "BL", (xbl - m2w // 2, 0, xbl + m2w // 2, height))
    canvas.pin("Metal2", "BLB", (xblb - m2w // 2, 0, xblb + m2w // 2, height))
    canvas.pin("Metal3", "WL", wl)
    canvas.pin("Metal1", "VSS", ties["vss_rail"])
    canvas.pin("Metal1", "VDD", ties["vdd_rail"])
    canvas.text("Metal1.text", "Q", xq, snap((y_cnt_n + a) // 2, canvas))
    canvas.text("Metal1.text", "QB", xqb, snap((y_cnt_n + a) // 2, canvas))
    return {"width": width, "height": height}

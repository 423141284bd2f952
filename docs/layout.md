# Layout of the bitcells za8t and ref6t

Both cells are drawn by klayout.db generators (`src/conserve/layout/`) from the committed
sizes (`sizes/za8t.json`, `sizes/ref6t.json`) and the kit's rule table. Nothing is copied
from a kit macro; only the kit's rules, layer numbers and devices are used.

    make netlists layouts          # build/netlist/*.spice, build/gds/*.gds
    PYTHONPATH=src .venv/bin/python -m conserve layout cell za8t   # one cell
    signoff run signoff/za16x16.toml --only drc,lvs,pex -j 2

The sizing tool asks `conserve.layout.cells.footprint(cell, sizes)` for the drawn width and
height of a candidate (in memory, about 1 ms); `conserve.layout.cells.build(cell, sizes_path,
out_path)` writes the GDS through a temporary file, so bad sizes overwrite nothing.

## Pitch and area

Measured on the committed sizes with `footprint()` and confirmed by signoff's lvs figure
`CELL.area_um2` (bounding box of the cell; every layer lies inside the pitch, so the
bounding box is the pitch).

| cell | pitch, width x height | area | note |
|---|---|---|---|
| ref6t | 2.73 um x 3.14 um | 8.572 um2 | kit's ordinary rules, the tie scheme below |
| za8t | 3.22 um x 3.405 um | 10.964 um2 | same rules, same tie scheme |
| ratio za8t / ref6t | | **1.279** | goal cell_area_ratio <= 1.3 |
| kit 6T bitcell (anchor) | 2.81 um x 1.07 um | 3.01 um2 | drawn under the SRAM rules (SRAM marker layer), ties outside the cell |

The kit's bitcell figure was measured here from its own array, not taken from a document:
in `libs.ref/sg13g2_sram/gds/RM_IHPSG13_1P_64x64_c2_bm_bist.gds`, cell
`RM_IHPSG13_1P_BITKIT_16x2_SRAM` places its two bit columns 2.81 um apart and its rows
1.07 um apart (instances of `RM_IHPSG13_1P_BITKIT_CELL_2x1`). The brief quotes "about
4.8 um2 a bit"; that figure was not found in the kit and was not reproduced here. Our
ref6t is 2.85 times the kit's bit under the SRAM rules: the kit relaxes contact enclosure
inside its SRAM marker (Cnt_c_sram = 0.006 um against Cnt_c = 0.07 um) and keeps ties out
of the bit, where ours carries both ties (design review DR4) and the ordinary rules.

How the footprint follows sizes (committed sizes with one change, `footprint()`):

| za8t change | width x height | area | ratio to ref6t as committed |
|---|---|---|---|
| as committed (P1 0.15/0.5) | 3.22 x 3.405 | 10.96 | 1.279 |
| P1 l = 1.0 um | 3.72 x 3.405 | 12.67 | 1.478 |
| P1 l = 0.3 um, N4 w = 0.15 um | 3.055 x 3.405 | 10.40 | 1.213 |
| every device 0.15/0.13 | 3.175 x 3.16 | 10.03 | 1.170 |

P1's length adds to the width one for one: with the other sizes as committed, the goal
holds up to P1 l of about 0.55 um. A longer P1 would have to be drawn folded (its channel
vertical, in the upper band); that variant is not drawn yet.

## Pictures

`docs/img/za8t.png` and `docs/img/ref6t.png`, committed sizes, made by

    klayout -zz -rd gds=build/gds/za8t.gds -rd png=docs/img/za8t.png \
        -rd lyp=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp -r src/conserve/layout/picture.py

(and the same for ref6t). Shown: Activ, GatPoly, Cont, Metal1-3, Via1-2, NWell, pSD.

![za8t](img/za8t.png)

![ref6t](img/ref6t.png)

## Floorplan and metal plan

Both cells, bottom to top: substrate tie with the VSS rail; a lower band with the gate
contacts of the row lines; one NMOS diffusion strip (gates vertical); a gap for the cross
coupling; the PMOS strip in the NWell; an upper band; the well tie with the VDD rail.

| layer | use |
|---|---|
| Metal1 | contacts, the Q and QB straps, the cross coupling, VSS rail (bottom edge), VDD rail (top edge) |
| Metal2 | bitlines BL, BLB, vertical through the cell; short jumpers (VDD over the QB route, VSS in za8t over the lower band); risers of the gate stacks |
| Metal3 | row lines, horizontal through the cell: WL (ref6t); RWL, WS, WWL (za8t) |

- ref6t strip: `BL |A1| Q |N1| VSS |N2| QB |A2| BLB`; PMOS `Q |P1| VDD |P2| QB` with P1
  above N1 and P2 above N2 on one poly each. The gate of N2/P2 has its contact in the gap,
  reached by a Metal1 track from the Q strap; the gate of N1/P1 has its contact above the
  PMOS, reached by a Metal1 route from the QB strap. The two connections of a cross-coupled
  pair cross once; putting the two gate contacts on opposite sides of the PMOS strip leaves
  only VDD to cross, which it does on Metal2. A1 and A2 reach the Metal3 WL through a Metal2
  bar in the lower band.
- za8t strip: `BLB |RB| QB |N2| T |N3| VSS |N1| Q |RA| BL` (T uncontacted between N3 and
  N2); PMOS `QB |P2| VDD |P1| Q`, P1 the long one. N4 is a vertical device at the left edge,
  beside the NWell: QB below, BLB above (under the BLB line), its WWL gate horizontal and
  running to the cell's edge, where it merges with the gate of the cell mirrored beside it
  (the same row line). N1/P1's gate contact is in the gap (track from the QB strap), N2/P2's
  above the PMOS (route from the Q strap); the N2/P2 poly bridges over to P2 in the gap. RB,
  RA (RWL) and N3 (WS) have their contacts in the lower band, each with its own Via1, Metal2
  riser and Via2 to its Metal3 line; VSS crosses that band on Metal2.
- Ports are labelled in the top cell on the kit's pin and text layers that Magic reads as
  ports (`Metal1.pin`/`Metal1.text` 8/2, 8/25; Metal2 10/2, 10/25; Metal3 30/2, 30/25), the
  way the kit's standard cells mark theirs. Q and QB carry text labels on Metal1. T has no
  metal (its diffusion is not contacted); its text label sits on the diffusion drawing layer
  (Activ 1/0), which Magic's cifin reads as a diffusion label. drc and lvs pass with it.

## Tie scheme (design review DR4)

Each cell has its own substrate tie (p+ in pSD) along the bottom edge and well tie (n+ in
NWell) along the top edge, each under its Metal1 rail. Mirrored in Y, two cells share the
rail, the pSD and the NWell; mirrored in X they continue them. The brief asked for half
strips whose diffusion merges with the neighbour's. The kit's deck refuses a tie diffusion
that ends on the cell's edge in a lone cell: a throwaway GDS with the p+ tie and its pSD
both ending on the edge, and the n+ tie ending on the NWell's edge, gave pSD.c1 and NW.e
(run with the kit's `run_drc.py`). So each tie diffusion sits inside the cell by those
rules (p+ at half the diffusion spacing Act_b/2 from the edge, pSD reaching the edge; n+ at
NW_e from the edge, NWell reaching the edge); what merges is rail, pSD and NWell, and the
two tie diffusions face each other across the edge at the diffusion spacing. In za8t the
NWell covers only the PMOS part, so its well tie runs from the NWell's edge to the cell's
right edge.

Rows mirrored in Y share the VDD rail and NWell of their common edge, so a supply switched
per row (a write assist the study may adopt) is shared by two rows unless the tile gives
each row its own rail at the shared edge; that is for the tile (step 4) to decide.

## Design rules

Every width, space and enclosure comes from `sg13g2_tech_default.json` by name, through
`conserve.layout.rules.Rules` (an unknown name is an error); layer numbers come from
`sg13g2.lyp` by name through `rules.Layers`. The table has no entry for the Metal2 and
Metal3 endcap enclosure of Via1 and Via2 (deck rules M2.c1, M3.c1, both 0.05 um); the
generators use `Vn_c1` (the same 0.05 um, the endcap of a metal over a via of the Vn
family) for them. Rules the generators rely on beyond the obvious widths and spaces:
Act_c (drain/source extension), Gat_d (poly to diffusion, which makes a dogbone contact
beside a narrow gate 0.03 um farther from the gate than Cnt_f alone), Cnt_e (poly contact
to diffusion), M1_c1/V1_c1/Vn_c1 (endcaps), M1_e (the routes beside the wide rails),
M1_d/Mn_d (minimum areas), NW_c/NW_d/NW_e, pSD_c/c1/d1/i/j, Gat_b with the diagonal
distance where two polys only meet at corners.

## What was run, and what was not

- `signoff run signoff/za16x16.toml --only drc,lvs,pex -j 2` on the committed sizes: drc,
  lvs and pex pass for both cells (lines in the closing report).
- `signoff extract signoff/za16x16.toml za8t ref6t`: wrote build/extracted/*.spice; the
  port order is the schematic's; inner nets are `q`, `qb`, `t`.
- The kit's deck (`$PDK_ROOT/.../drc/run_drc.py --no_density`, which includes the extra
  rule set `sg13g2_maximal`) on a 2x2 array of each cell (instances r0, mirrored in X,
  mirrored in Y, rotated 180, at the cell's pitch), drawn by a throwaway script under
  build/: no violation for either.
- The same deck on six size variants (za8t: P1 l 1.0; every device 0.15/0.13; wide
  N1 1.0, N2 0.8, N3 0.6/0.15, N4 0.5, RA and RB 0.3, P2 0.3/0.2; N4 0.15 with P1 l 0.3;
  ref6t: every device 0.15/0.13; N 0.6, A 0.3/0.15, P 0.3/0.2) and on six random ones
  (Python `random.seed(11)`, every w in 0.15..1.0 um, l in 0.13..0.3 um and P1's l up to
  1.0 um, on the 5 nm grid; four za8t, two ref6t): no violation after the fixes they
  prompted (gate edges on the grid for odd lengths, dogbone spacing on both sides of a
  contact, P1's wide poly clear of the strip's endcaps). LVS was run only on the committed
  sizes. `footprint()` ran without error on 300 random sizes of each cell (same ranges,
  seed 3); it raises SpecError (one line) where it cannot draw, for example when a long P1
  would come within the poly spacing of the N2/P2 bridge.
- Not run: density (signoff runs it only on finished tiles), antenna rules, LVS of the
  size variants.
- Tests: `tests/test_layout.py` (rule reader, layer names, footprints that follow sizes,
  port labels, garbled and out-of-range sizes).

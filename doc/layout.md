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

Measured on the committed sizes (sizes/za8t.json: P1 0.15/0.2, N1 0.3/0.2, P2 0.15/0.13,
N2 = N3 0.305/0.13, N4 0.385/0.4, RA = RB 0.15/0.13; sizes/ref6t.json: P 0.15/0.18,
N 0.3/0.13, A 0.15/0.13) with `footprint()`, the bounding box of the cell (every layer lies
inside the pitch, so the bounding box is the pitch):

| cell | pitch, width x height | area | note |
|---|---|---|---|
| ref6t | 2.78 um x 3.14 um | 8.729 um2 | kit's ordinary rules, the tie scheme below |
| za8t | 3.2 um x 3.16 um | 10.112 um2 | same rules, same tie scheme |
| ratio za8t / ref6t | | **1.158** | goal cell_area_ratio <= 1.3 |
| kit 6T bitcell (anchor) | 2.81 um x 1.07 um | 3.01 um2 | drawn under the SRAM rules (SRAM marker layer), ties outside the cell |

These are also signoff's figures (`signoff run signoff/za16x16.toml -j 7 --out
build/signoff-lead`: za8t.area_um2=10.112, ref6t.area_um2=8.7292, cell_area_ratio=1.1584).
The sizes were made by `conserve size cell` with this generator's footprint; the sizes
accepted before (N4 0.27/0.5) drew a BLB to VDD short in the generator of that time (see
"N4's BLB landing" below) and, drawn after the fix, were 3.155 x 3.22 um, 10.159 um2.

The kit's bitcell figure was measured here from its own array, not taken from a document:
in `libs.ref/sg13g2_sram/gds/RM_IHPSG13_1P_64x64_c2_bm_bist.gds`, cell
`RM_IHPSG13_1P_BITKIT_16x2_SRAM` places its two bit columns 2.81 um apart and its rows
1.07 um apart (instances of `RM_IHPSG13_1P_BITKIT_CELL_2x1`). The brief quotes "about
4.8 um2 a bit"; that figure was not found in the kit and was not reproduced here. Our
ref6t is 2.90 times the kit's bit under the SRAM rules: the kit relaxes contact enclosure
inside its SRAM marker (Cnt_c_sram = 0.006 um against Cnt_c = 0.07 um) and keeps ties out
of the bit, where ours carries both ties (design review DR4) and the ordinary rules.

How the footprint follows sizes (committed sizes with one change, `footprint()`; ratio to
ref6t as committed):

| za8t change | width x height | area | ratio |
|---|---|---|---|
| as committed | 3.2 x 3.16 | 10.11 | 1.158 |
| P1 l = 0.5 um | 3.305 x 3.16 | 10.44 | 1.196 |
| P1 l = 0.8 um | 3.605 x 3.16 | 11.39 | 1.305 |
| P1 l = 1.0 um | 3.805 x 3.16 | 12.02 | 1.377 |
| N4 0.27/0.5 (the sizes before the fix) | 3.155 x 3.22 | 10.16 | 1.164 |
| N4 0.6/0.5 | 3.395 x 3.165 | 10.75 | 1.231 |
| every device 0.15/0.13 | 3.175 x 3.16 | 10.03 | 1.149 |

P1's length adds to the width one for one (the PMOS strip sets the width): with the other
sizes as committed, the goal holds up to P1 l of about 0.78 um. A longer P1 would have to be
drawn folded (its channel vertical, in the upper band); that variant is not drawn yet. A
long, narrow N4 sets the height: its column's top contact comes near the VDD rail, and the
cell grows until that contact's Metal1 landing clears the rail (N4 0.27/0.5: 0.06 um).

## Pictures

`doc/img/za8t.png` and `doc/img/ref6t.png`, committed sizes, made by

    klayout -zz -rd gds=build/gds/za8t.gds -rd png=doc/img/za8t.png \
        -rd lyp=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp -r src/conserve/layout/picture.py

(and the same for ref6t). Shown: Activ, GatPoly, Cont, Metal1-3, Via1-2, NWell, pSD.
The committed pictures were rendered with that command from the committed sizes by the
generator after the BLB pad fix (commit 8a239d3).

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
- N4's BLB landing (issue 2). The column's top contact (BLB) carries a Metal1 landing with
  the Via1 up to the BLB line. The landing reaches left to half the Metal1 spacing off the
  cell's edge (the mirrored neighbour's landing faces it there) and takes its Metal1 area
  (M1_d) downward from the contact; its top is flush with the contact where its right side
  can be the contact's endcap (M1_c1, V1_c1 allow the plain enclosure on the other sides),
  else 0.05 um above it. The cell is made tall enough that this top clears the VDD rail by
  the Metal1 spacing. Before the fix the landing was 0.21 um wide and grew upward from the
  contact for its area, and nothing held it clear of the rail: with the committed sizes
  (N4 0.27/0.5) it overlapped the rail by 0.10 um, a plain Metal1 short of BLB to VDD. The
  kit's DRC deck cannot see it (the two shapes merge into one); Magic's extraction and
  netgen reported "the ports BLB and VDD are shorted", and the generator's connectivity
  check below reports it as "nets BLB and VDD are joined".
- N1's gate poly runs at its full length to Gat_c above its diffusion. Before, it ended at the
  gap pad's bottom edge, which covers only the right part of a long N1 (the pad sits at the
  contact left of the Q strap): the kit's deck gave Gat.c for N1 0.52/0.37 and 0.44/0.355
  (two of the sweep's random sizes; it did so with the generator before these fixes too).
- Ports are labelled in the top cell on the kit's pin and text layers that Magic reads as
  ports (`Metal1.pin`/`Metal1.text` 8/2, 8/25; Metal2 10/2, 10/25; Metal3 30/2, 30/25), the
  way the kit's standard cells mark theirs. Q and QB carry text labels on Metal1. T has no
  metal (its diffusion is not contacted); its text label sits on the diffusion drawing layer
  (Activ 1/0), which Magic's cifin reads as a diffusion label. drc and lvs pass with it.

## The generators' connectivity check

`conserve.layout.connect.check(canvas)` compares the drawn nets with the nets the generator
meant. While it draws, a generator marks where each net must be: every contact it places
(on diffusion: the strip's and N4's terminals, the ties; on poly: the gate contacts), the
middle of every gate, the uncontacted diffusion T, the substrate (VSS) and the NWell (VDD),
and the port and inner-net labels. The check traces the drawing with klayout.db
(LayoutToNetlist): diffusion outside the gates is source and drain; n+ diffusion in the
NWell is a well tie joined to the NWell, p+ diffusion outside it a substrate tie joined to the
substrate; Cont, Metal1, Via1, Metal2, Via2, Metal3 in that order. A name found on two
traced nets is an open, two names on one traced net a short, a mark on no shape an error.
`conserve.layout.cells.build()` runs it and writes no GDS when it finds anything (one line,
for example `za8t: the drawing does not connect as meant: nets BLB and VDD are joined (...)`);
`make layouts` therefore fails on such sizes. `footprint()`, which the sizing tool calls,
does not run it. It is not an LVS: it knows no devices and does not compare with the
schematic; sign-off's lvs (Magic and netgen) stays the judge. Tests:
`tests/test_layout_connect.py` (committed sizes, 60 seeded random za8t sizes, all of which
the generator draws, planted shorts and opens, a bar touching the rail against one 5 nm
short of it, a short through a well tie, marks in either order, bad marks, build refusing to
write).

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

- `signoff run signoff/za16x16.toml --only drc,lvs,pex -j 3 --out build/signoff-fix` on the
  committed sizes, after the fix of issue 2: drc, lvs and pex pass for both cells (`PASS lvs
  4 of 4 items`, `PASS pex 2 of 2`, `PASS drc 2 of 2`; figures `ref6t.area_um2=8.7292
  za8t.area_um2=10.159`). Before the fix the same command's lvs failed on za8t: "the ports
  BLB and VDD are shorted".
- Sweep after the fix (a throwaway script under build/, not committed): 28 za8t size sets
  (the committed sizes; the older sizes of commit 39395b4; 24 random ones, Python
  `random.Random(20261224)`, N1, N4, P1 with W 0.15-0.6 um and L 0.13-0.5 um, N2 = N3 and RB
  with W 0.15-1.0 um at L 0.13, P2 and RA 0.15/0.13, all on the 5 nm grid; the sizing tool's
  candidate extremes, N1 0.6/0.3, P1 0.15/0.3, N4 1.0/0.5, N2 = N3 = RB 1.0 and N1 0.3/0.2,
  P1 0.15/0.2, N4 0.15/0.4, N2 = N3 = RB 0.15) and 10 ref6t size sets (committed, older, the
  eight corners of the sizing tool's REF6T_GRID). Each was built by `cells.build()` (with the
  connectivity check), then checked with the kit's deck (`run_drc.py --no_density
  --density_thr=1`, which includes `sg13g2_maximal`) on the lone cell and on a 2x2 array
  (r0, mirrored in X, mirrored in Y, rotated 180, at the cell's pitch), and with `signoff
  extract signoff/za16x16.toml CELL` (Magic extraction and netgen against the schematic of
  the same sizes). All 38 built; DRC of the cell and of the array and the extraction passed
  for all 38. za8t heights 3.16-4.025 um, widths 3.14-3.895 um.
- The same sizes through the generator before the fix: its labels traced by the connectivity
  check put BLB and VDD on one net for 6 of the 28 za8t sets (the committed sizes, the tool's
  two extremes, and three random ones, each with N4 L 0.4-0.5 um); the kit's deck gave Gat.c
  (N1's endcap) for two random sets (N1 0.52/0.37 and 0.44/0.355), one of them with an M1.b
  too. Controls of the sweep's own readers: a planted 0.1 um Metal1 sliver gave 5 DRC items
  (M1.a, M1.b, M1.d); `signoff extract` on the generator's drawing before the fix exited 1
  with the BLB/VDD short.
- Earlier, with the generator of commit 70b1a1e: the kit's deck on a 2x2 array of each cell
  and on twelve size variants (P1 l up to 1.0, wide devices, every device at its minimum),
  and `footprint()` on 300 random sizes of each cell; that LVS was run only on the committed
  sizes of the time.
- Not run: density (signoff runs it only on finished tiles), antenna rules.
- Tests: `tests/test_layout.py` (rule reader, layer names, footprints that follow sizes,
  port labels, garbled and out-of-range sizes) and `tests/test_layout_connect.py` (the
  connectivity check).

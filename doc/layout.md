# Layout of the bitcells za8t and ref6t, the sense amplifier and the column periphery

za8t and ref6t are drawn in the same style, under the kit's ordinary rules and
with the same tie scheme, so that their pitch ratio is a fair cell_area_ratio.
Each cell has one NMOS diffusion strip with vertical gates and one PMOS strip
in the NWell above it, with its own substrate tie under the VSS rail on the
bottom edge and its own well tie under the VDD rail on the top edge. Bitlines
run vertically on Metal2 and row lines horizontally on Metal3. At the committed
sizes za8t is 10.112 um2 and ref6t 8.729 um2, a ratio of 1.158 against the goal
of 1.3.

Both cells are drawn by klayout.db generators in src/conserve/layout/ from the
committed sizes (sizes/za8t.json, sizes/ref6t.json) and the kit's rule table.
Nothing is copied from a kit macro. Only the kit's rules, layer numbers and
devices are used.

## Floorplan and metal plan

From bottom to top, both cells contain the substrate tie with the VSS rail, a
lower band with the gate contacts of the row lines, the NMOS strip, a gap for
the cross coupling, the PMOS strip in the NWell, an upper band, and the well tie
with the VDD rail.

| layer | use |
|---|---|
| Metal1 | contacts, the Q and QB straps, the cross coupling, the VSS rail (bottom edge) and the VDD rail (top edge) |
| Metal2 | bitlines BL and BLB, vertical through the cell, short jumpers (VDD over the QB route, and VSS over the lower band in za8t) and the risers of the gate stacks |
| Metal3 | row lines, horizontal through the cell (WL in ref6t, and RWL, WS and WWL in za8t) |

The ref6t strip is `BL |A1| Q |N1| VSS |N2| QB |A2| BLB`, and its PMOS strip is
`Q |P1| VDD |P2| QB`, with P1 above N1 and P2 above N2 on one poly each. The
gate of N2 and P2 has its contact in the gap, reached by a Metal1 track from
the Q strap. The gate of N1 and P1 has its contact above the PMOS strip,
reached by a Metal1 route from the QB strap. The two connections of a
cross-coupled pair must cross once, and with the two gate contacts on opposite
sides of the PMOS strip only VDD is left to cross, which it does on Metal2. A1
and A2 reach the Metal3 WL through a Metal2 bar in the lower band.

The za8t strip is `BLB |RB| QB |N2| T |N3| VSS |N1| Q |RA| BL`, with T left
uncontacted between N3 and N2. Its PMOS strip is `QB |P2| VDD |P1| Q`, where P1
is the long device. N4 is a vertical device at the left edge beside the NWell,
with QB below and BLB above (under the BLB line). Its WWL gate is horizontal
and runs to the cell's edge, where it merges with the gate of the mirrored
neighbour on the same row line. The gate contact of N1 and P1 is in the gap,
on a track from the QB strap, and that of N2 and P2 is above the PMOS strip, on
a route from the Q strap. The N2/P2 poly bridges over to P2 in the gap. RB, RA
(on RWL) and N3 (on WS) have their contacts in the lower band, each with its
own Via1, Metal2 riser and Via2 up to its Metal3 line. VSS crosses that band on
Metal2.

Ports are labelled in the top cell on the kit's pin and text layers that Magic
reads as ports (`Metal1.pin` and `Metal1.text` 8/2 and 8/25, Metal2 10/2 and
10/25, Metal3 30/2 and 30/25), the way the kit's standard cells mark theirs. Q
and QB carry text labels on Metal1. T has no metal, because its diffusion is
not contacted, so its text label sits on the diffusion drawing layer (Activ
1/0), which Magic's cifin reads as a diffusion label. drc and lvs pass with
this label (see the last section).

## Pitch and area

The table gives the bounding box of each cell from `footprint()` at the
committed sizes (za8t P1 0.15/0.2, N1 0.3/0.2, P2 0.15/0.13, N2 = N3
0.305/0.13, N4 0.385/0.4, RA = RB 0.15/0.13; ref6t P 0.15/0.18, N 0.3/0.13,
A 0.15/0.13). Every layer lies inside the pitch, so the bounding box is the
pitch.

| cell | pitch, width x height | area | note |
|---|---|---|---|
| ref6t | 2.78 um x 3.14 um | 8.729 um2 | kit's ordinary rules, the tie scheme below |
| za8t | 3.2 um x 3.16 um | 10.112 um2 | same rules, same tie scheme |
| ratio za8t / ref6t | | **1.158** | goal cell_area_ratio <= 1.3 |
| kit 6T bitcell (anchor) | 2.81 um x 1.07 um | 3.01 um2 | drawn under the SRAM rules (SRAM marker layer), ties outside the cell |

Sign-off reports the same figures (`signoff run signoff/za16x16.toml -j 7 --out
build/signoff-lead`, recorded in commit 57b429b: za8t.area_um2=10.112,
ref6t.area_um2=8.7292, cell_area_ratio=1.1584). The sizes were made by
`conserve size cell` with this generator's footprint. The sizes accepted before
(N4 0.27/0.5) drew a BLB to VDD short in the generator of that time (see "N4's
BLB landing" below), and after the fix they draw at 3.155 x 3.22 um, 10.159 um2.

We measured the kit's bitcell from its own array rather than taking it from a
document. In `libs.ref/sg13g2_sram/gds/RM_IHPSG13_1P_64x64_c2_bm_bist.gds`,
the cell `RM_IHPSG13_1P_BITKIT_16x2_SRAM` places its two bit columns 2.81 um
apart and its rows 1.07 um apart (instances of
`RM_IHPSG13_1P_BITKIT_CELL_2x1`). A figure of about 4.8 um2 a bit, quoted
earlier for this bitcell, was not found in the kit and was not reproduced
here. Our ref6t is 2.90 times the kit's bit. The kit relaxes the contact
enclosure inside its SRAM marker (Cnt_c_sram = 0.006 um against Cnt_c =
0.07 um) and keeps the ties out of the bit, while ours carries both ties
(design review DR4) under the ordinary rules.

The footprint follows the sizes as below, each row being the committed sizes
with one change, measured with `footprint()`. The ratio is to ref6t as
committed.

| za8t change | width x height | area | ratio |
|---|---|---|---|
| as committed | 3.2 x 3.16 | 10.11 | 1.158 |
| P1 l = 0.5 um | 3.305 x 3.16 | 10.44 | 1.196 |
| P1 l = 0.8 um | 3.605 x 3.16 | 11.39 | 1.305 |
| P1 l = 1.0 um | 3.805 x 3.16 | 12.02 | 1.377 |
| N4 0.27/0.5 (the sizes before the fix) | 3.155 x 3.22 | 10.16 | 1.164 |
| N4 0.6/0.5 | 3.395 x 3.165 | 10.75 | 1.231 |
| every device 0.15/0.13 | 3.175 x 3.16 | 10.03 | 1.149 |

The PMOS strip sets the width, so a long P1 adds its length to the width one
for one. With the other sizes as committed, the goal holds up to a P1 length of
about 0.78 um. A longer P1 would have to be drawn folded, with its channel
vertical in the upper band, and that variant is not drawn yet. A long, narrow
N4 sets the height instead. Its column's top contact comes near the VDD rail,
and the cell grows until that contact's Metal1 landing clears the rail (by
0.06 um for N4 0.27/0.5).

## Tie scheme (design review DR4)

Each cell has its own substrate tie (p+ in pSD) along the bottom edge and its
own well tie (n+ in NWell) along the top edge, each under its Metal1 rail.
Mirrored in Y, two cells share the rail, the pSD and the NWell, and mirrored in
X they continue them.

The architecture (section 6) and design review DR4 ask for half strips on the
mirrored edges that merge with the neighbour's. The kit's deck refuses a tie
diffusion that ends on the cell's edge in a lone cell. A throwaway GDS with the p+ tie
and its pSD both ending on the edge, and the n+ tie ending on the NWell's edge,
gave pSD.c1 and NW.e (run with the kit's `run_drc.py`). Each tie diffusion
therefore sits inside the cell by those rules. The p+ tie is half the diffusion
spacing (Act_b/2) from the edge with its pSD reaching the edge, and the n+ tie
is NW_e from the edge with the NWell reaching the edge. The rail, pSD and NWell
merge across the edge, and the two tie diffusions face each other across it at
the diffusion spacing. In za8t the NWell covers only the PMOS part, so its well
tie runs from the NWell's edge to the cell's right edge.

Rows mirrored in Y share the VDD rail and NWell of their common edge. The write
assist that the sizing study adopted (sizing study, section 6) switches the cell
supply per row, so it lowers two rows at once unless the tile gives each row its
own rail at the shared edge. The tile (step 4) decides this. Design review WA5
gives the cost of splitting the NWell per row (1.8 um of NW.b1 spacing, 13.0 um2,
ratio 1.49).

## N4's BLB landing

The top contact of N4's column (BLB) carries a Metal1 landing with the Via1 up
to the BLB line. The landing reaches left to half the Metal1 spacing off the
cell's edge, where the mirrored neighbour's landing faces it, and it takes its
Metal1 area (M1_d) downward from the contact. Its top is flush with the contact
where its right side can be the contact's endcap (M1_c1 and V1_c1 allow the
plain enclosure on the other sides), and 0.05 um above it otherwise. The cell is
made tall enough that this top clears the VDD rail by the Metal1 spacing.

Before the fix of issue 2 (commit 8a239d3), the landing was 0.21 um wide and
grew upward from the contact for its area, and nothing held it clear of the
rail. With the sizes committed then (N4 0.27/0.5) it overlapped the rail by
0.10 um, a plain Metal1 short of BLB to VDD. The kit's DRC deck cannot see it,
because the two shapes merge into one. Magic's extraction and netgen reported
"the ports BLB and VDD are shorted", and the generator's connectivity check
below reports it as "nets BLB and VDD are joined".

The same fix made N1's gate poly run at its full length to Gat_c above its
diffusion. Before, it ended at the bottom edge of the gap pad, which covers only
the right part of a long N1 because the pad sits at the contact left of the Q
strap. With the generator before the fix, the kit's deck gave Gat.c for
N1 0.52/0.37 and 0.44/0.355, two of the sweep's random sizes.

## The sense amplifier

The sense amplifier `senseamp` sits below the column and is exactly one column
pitch wide. Its generator (`src/conserve/layout/cells/senseamp.py`) draws za8t
from `sizes/za8t.json` each time it runs and takes the width and the x of BL
and BLB from that drawing, so the amplifier follows the bitcell when the
bitcell is re-sized. At the committed za8t sizes the pitch is 3.395 um, BLB is
at x = 0.38 um and BL at x = 3.14 um. BL and BLB run on Metal2 from the top
edge, where the column's bitlines abut them, down to the input pair.

### Floorplan

The top edge is drawn like the bitcell's bottom edge, with a VSS rail on a
substrate tie and the pSD reaching the edge. Under an unmirrored row 0 the
two rails and implants merge and the two ties face each other at the diffusion
spacing, as between two bitcells. The bottom edge carries a VDD rail on a well
tie, with the NWell reaching the edge. From top to bottom the cell contains:

| band | contents |
|---|---|
| VSS rail | substrate tie along the top edge |
| input pair | M2 and M1 (gates BLB and BL), horizontal gates |
| NOR pull-down | `IDLE \|NA\| VSS \|NB\| IDLE` |
| tristate pull-down | `DOUT \|NDA\| VSS \|NDB\| DOUTB` |
| keeper | `DOUT \|NKB\| VSS \|NKA\| DOUTB`, the NWell edge, `DOUT \|PKB\| VDD \|PKA\| DOUTB` on the same two polys |
| tristate pull-up | `DOUT \|PDA\| EA \|PEA\| VDD \|PEB\| EB \|PDB\| DOUTB`, with one poly bridge for the two IDLE gates |
| NOR pull-up | `VDD \|PA\| O \|PB\| IDLE` |
| VDD rail | well tie across the cell |
| load pair | M4 and M3 (gates X1 and X2), horizontal gates |
| enable | M5 (gate SAE), horizontal gates |
| VDD rail | well tie along the bottom edge |

The logic is drawn in strips of vertical gates, like the bitcells. The two
pairs and M5 have horizontal gates instead, so a wide device folds into
fingers across the pitch and a long one only adds height. The keeper is a
small latch drawn the bitcell way: its two inverters share their polys across
the NWell edge, and the cross coupling is two Metal1 wires in the gap between
the wells. EA, EB and O are not contacted.

Each band is drawn on its own and then placed against the bands before it,
from the top edge down, as tightly as the kit's spacings allow. The generator
moves a band until every pair of shapes on the same layer (and poly to
diffusion, poly contact to diffusion, contact to poly) keeps its rule,
Euclidean at the corners, and until the NWell and pSD that the PMOS need keep
off the NMOS and the ties. Gate pads and wires inside a band are placed the
same way. A strip is centred on the axis (below) and moved sideways only if it
would not fit otherwise. The tristate pull-up falls back to two rows, A above
B, where one row does not fit the pitch (unequal widths of PEA and PDA, or
lengths past about 0.33 um).

Everything is laid out about a vertical axis midway between BL and BLB
(x = 1.76 um), with the A side (X1, DOUT) to the left and the B side (X2,
DOUTB) to the right.

### Metal plan

| layer | use |
|---|---|
| Metal1 | contacts, straps, gate pad bars and short wires, the VSS rail (top edge), the VDD rails (the middle well tie and the bottom edge) |
| Metal2 | BL and BLB, and seven vertical tracks 0.41 um apart, symmetric about the axis |
| Metal3 | SAE, one line across the cell, so that the sense amplifiers of a word share it |

| track x (um) | input pair and logic | load pair and enable |
|---|---|---|
| 0.53 | DOUT (logic only) | |
| 0.94 | X1 | X1 |
| 1.35 | IDLE | VDD |
| 1.76 | VSS (NMOS), VDD (PMOS) | TOP |
| 2.17 | IDLE | VDD |
| 2.58 | X2 | X2 |
| 2.99 | DOUTB (logic only) | |

Every Metal2 shape other than BL and BLB keeps at least Mn_b from the top
edge, whatever the column's bottom cell draws there. The VSS track therefore
drops onto a tab below the rail rather than onto the rail itself.

| port | layer | where |
|---|---|---|
| BL, BLB | Metal2 | x = 3.14 and 0.38 um, from the top edge to the input pair |
| SAE | Metal3 | a line across the cell in the enable band |
| DOUT | Metal2 | the track at x = 0.53 um through the logic |
| VDD | Metal1 | the rail along the bottom edge |
| VSS | Metal1 | the rail along the top edge |

X1, X2, TOP, IDLE and DOUTB carry text labels on their Metal2 tracks, and EA,
EB and O on their diffusion (as T in za8t), so the extracted netlist keeps the
schematic's names.

### The matched pairs

M1/M2 and M3/M4 are drawn the same way. Both devices of a pair sit in one
diffusion centred on the axis, with horizontal gates of the same width and
length. Each device is made of groups of two fingers around a drain row of its
own, and the groups share source rows (VSS for the input pair, TOP for the
load pair). In each group one finger has its source above and the other below,
so both devices carry current in both directions alike, and every finger has
a source row on one side and a drain row on the other. With one group per
device the order is A B. From two groups on it is A B B A A B ..., which puts
the two centroids together. The fewest groups whose pads still fit the pitch
are used. A pair narrower than 0.3 um (fingers under 0.15 um) is drawn as one
finger each, in two diffusions drawn alike.

The gate pads of one device are on the left and those of the other on the
right, and each drain row leaves on the side opposite its own device's pads.
In the input pair, M2's pads go left to BLB and its drain (X2) right to the X2
track, and M1's mirror them. In the load pair the left side holds only X1 (M4's
gates and M3's drains, on one Metal1 bar) and the right side only X2. The X1
and X2 tracks run over the same length, and so do BL and BLB, so that each
input passes the opposite side's track alike. The logic that loads X1 mirrors
the logic on X2 (NA/NB, NDA/NDB, PDA/PDB, PA/PB), except the NOR pull-up,
whose series order (PA at VDD, PB at IDLE) is the schematic's. The pairs have
no dummy fingers. Their outer rows are source rows, and what lies beyond them
differs (the substrate tie above the input pair, the NOR below it).

At the provisional sizes M1 and M2 have two fingers of 0.2/0.4 um each (M2
nearer the column), M3 and M4 two fingers of 2.0/0.3 um each (M4 nearer the
logic), and M5 four fingers of 2.0/0.3 um. After extraction (the pex netlist
of the run below, its capacitors summed per net by a throwaway script) X1
carries 6.11 fF of wiring and X2 6.33 fF. About half of the difference is to
VDD (1.45 against 1.55 fF), because with the order A B the X2 drain row of the
load pair lies nearer the middle well tie. BL couples 0.40 fF to X2 and BLB
0.34 fF to X1.

### Footprint

The table below starts from the test input `tests/cases/column_sizes.json`,
whose amplifier has the sizes that `conserve size column` later wrote into
`sizes/column.json`. At those sizes the cell is 3.395 um x 19.27 um,
65.42 um2. The footprint follows M1 and M3 as below (from `footprint()`, each
row the provisional sizes with one change).

| change | width x height (um) |
|---|---|
| none (provisional) | 3.395 x 19.27 |
| M3 = M4 2.0/0.3, M5 4.0/0.3 | 3.395 x 17.91 |
| M3 = M4 6.0/0.3, M5 12.0/0.3 | 3.395 x 22.67 |
| M3 = M4 10.0/0.3, M5 20.0/0.3 | 3.395 x 27.46 |
| M1 = M2 0.3/0.3 | 3.395 x 18.87 |
| M1 = M2 0.8/0.8 | 3.395 x 20.63 |
| every device 0.15/0.195 | 3.395 x 14.185 |

The generator draws widths from 0.15 to 10 um (M5 to 20 um) and lengths up to
1 um. Past that it stops with one line, for example `senseamp: M5 w = 25 um
is past the generator's range (w at most 20 um)`. Within the range a logic
strip can still be too wide for the pitch (the keeper at lengths past about
0.79 um, the NOR pull-up past about 0.95 um), and then it stops with one line
naming the strip.

### Building and sign-off

`make all` builds both views from `sizes/column.json`. Other sizes, such as the
test input, are drawn and checked with:

    PYTHONPATH=src .venv/bin/python -m conserve netlist senseamp --sizes tests/cases/column_sizes.json
    PYTHONPATH=src .venv/bin/python -m conserve layout cell senseamp --sizes tests/cases/column_sizes.json
    signoff run signoff/za16x16.toml --only drc,lvs,pex -j 2 --out build/signoff-sa

With this generator and the provisional sizes, the run gave
`PASS drc 3 of 3`, `PASS lvs 6 of 6` and `PASS pex 3 of 3`. For senseamp the
items were "no violation", "19 devices and 6 ports match" and "23.34 fF and
121 resistors of wiring", with the figure `senseamp.area_um2=65.422`. za8t and
ref6t passed in the same run, and their GDS, written before and after this
work, are the same (KLayout XOR empty on every layer; only the GDS date
records differ). `signoff extract signoff/za16x16.toml senseamp` writes
build/extracted/senseamp.spice.

Besides this run, the provisional sizes and 38 other size sets were each
built with the connectivity check, checked with the kit's deck (`run_drc.py
--no_density`, which includes `sg13g2_maximal`) and matched with `signoff
extract signoff/za16x16.toml senseamp`. The other sets were the M1 and M3
variants of the table, all devices at 0.15/0.13 and at 0.15/0.195, the pairs
and M5 at 1 um length, wide logic, short and mixed keepers, and 24 random sets
from Python `random.Random(20261225)` (M1 = M2 at W 0.15 to 2 um and L 0.195
to 1 um, M3 = M4 at W 0.3 to 8 um, M5 twice as wide with its own L, the logic
at W up to 1 to 3 um and L 0.195 to 0.3 um, the keeper at L up to 0.7 um, all
on the 5 nm grid). All 39 drew, connected as meant, passed the deck and
matched. As a control, a layout with M1 = M2 0.8/0.8 against the provisional
schematic made `signoff extract` exit 1 with the size mismatch. Three
senseamps side by side (unmirrored, mirrored, unmirrored) with a za8t on each,
its VSS rail on the amplifier's, passed the kit's deck.

Not run: the specification's benches on the extracted amplifier, density and
antenna rules, and the abutment of the bottom edge, which waits for the cell
below it. The sweep and the abutment check were throwaway scripts under
build/, not committed.

## The column periphery

Each tile has one more cell per column, drawn above row 15: `colza` for
za16x16 and `col6t` for ref6t16x16. Both hold the bitline pull-up PBL and PBLB
with the equaliser PEQ, the column gate that makes PCB (two NAND2, MB =
NAND(WE, MOVING) and PCB = NAND(PCH, MB)) and the write driver. In colza
MOVING is DIN and the driver is the zero-aware pair NW1 NW2 on BLB. In col6t
MOVING is tied to VDD, an inverter PI NI makes DINB, and the driver pulls BLB
(NW1 NW2) or BL (NW3 NW4). The schematics are `TOPOLOGY["colza"]` and
`TOPOLOGY["col6t"]`, and the generator (`src/conserve/layout/cells/colperiph.py`)
reads its strips from them, so a change of series order there (for example WE
moved to the foot of every stack) is drawn without editing the generator.

Like the sense amplifier, each cell draws its bitcell from the committed sizes
(`sizes/za8t.json`, `sizes/ref6t.json`) every time and takes the width and the
x of BL and BLB from that drawing. Rows alternate in mirror from an
unmirrored row 0, so row 15 shows its bottom edge at the top of the array. The
bottom edge of the periphery is therefore drawn like the sense amplifier's
top edge, with the VSS rail on a substrate tie and the pSD reaching the edge,
and BL and BLB enter on Metal2 there at the bitcell's x.

### Floorplan

All devices have vertical gates, so a wide device only makes its strip
taller and the pitch is spent on gate lengths alone. From the bottom edge up:

| band | contents |
|---|---|
| VSS rail | substrate tie along the bottom edge, with the VSS stack up to Metal4 |
| write driver | colza `BLB \|NW1\| SW \|NW2\| VSS`, col6t `BL \|NW3\| SX \|NW4\| VSS \|NW2\| SW \|NW1\| BLB`, VSS strapped down to the rail |
| driver pads | one pad per gate (col6t: one poly bridge for NW4 and NW2), wired to the DIN, WE and DINB tracks, and the DIN and WE lines |
| equaliser | `BL \|PEQ\| BLB` in col6t, `BLB \|PEQ\| BL` in colza, whose BLB is on the left (NWell from here) |
| PCB bridge | one poly bar under PBL and PBLB that PEQ's gate runs up to, with its pad on the PCB track |
| pull-up | `BL \|PBL\| VDD \|PBLB\| BLB` (mirrored in colza), VDD strapped up |
| VDD rail | well tie across the cell, with the VDD stack |
| gate of MB, P | colza `VDD \|PM2\| MB \|PM1\| VDD`, col6t `DINB \|PI\| VDD \|PM1\| MB \|PM2\| VDD`, VDD strapped down |
| gap | MB (and DINB) wires, the pads of the shared gates (NWell ends here) |
| gate of MB, N | colza `MB \|NM1\| SM \|NM2\| VSS`, col6t `DINB \|NI\| VSS \|NM2\| SM \|NM1\| MB`, VSS strapped up |
| VSS rail | substrate tie across the cell, with the VSS stack |
| gate of PCB, N | `PCB \|NP1\| SP \|NP2\| VSS`, VSS strapped down |
| gap | PCB wires, the PCH pad with its riser to the PCH line, the MB pad (NWell from here) |
| gate of PCB, P | `VDD \|PP1\| PCB \|PP2\| VDD`, VDD strapped up |
| VDD rail | well tie along the top edge, the NWell reaching the edge |

The two gates of MB and PCB are drawn like standard cells: the N and the P
strip of a gate face each other across a gap and share one poly per input, so
each input needs one pad and the strips of a row meet the rails directly. In
col6t the always-off PM2 and the always-on NM1 share a poly that runs down
through the P strip to a pad on the middle VDD rail. An inner node (SW, SX, SM,
SP) is left uncontacted between gates of equal width and contacted between
gates of unequal width, where a diffusion step would need more room than a
contact. Where the N and the P gate of one poly differ in length, the poly in
the gap has the longer length and steps down Gat_d past the shorter gate's
strip, and the pads keep Gat_b off that step.

Each band is placed against the ones below with the sense amplifier's rule
engine, and in each gap the wires from the strip below come first, then the
pads, then the wires to the strip above. The wires on each side are ordered
so that no stub from a strip crosses another wire, and the generator stops
with one line if no order exists.

### Metal plan

| layer | use |
|---|---|
| Metal1 | contacts, straps, pad wires, gap wires, the four rails |
| Metal2 | BL and BLB from the bottom edge to the pull-up, and vertical tracks 0.41 um apart |
| Metal3 | PCH, WE and DIN, one line across the cell each, so that a row of these cells shares them |
| Metal4 | two straps, VSS from the bottom rail to the middle VSS rail and VDD from the middle VDD rail to the top one |

The pitch leaves room for five Metal2 tracks between the bitlines of za8t and
four between those of ref6t. Up to the pull-up these carry DIN, WE, PCB and,
in col6t, DINB, which fills all four. Above the pull-up, where the bitlines
end, the positions beside the bitlines are free as well. Because every
inner track is taken where the driver and the pull-up sit, the VSS rails are
joined on Metal4, and the VDD rails too. Their stacks (Via1 to Via3, on
square landings) sit where no track passes.

| track | colza x (um) | col6t x (um) |
|---|---|---|
| DIN | 0.94 | 1.595 |
| WE | 1.35 | 1.185 |
| DINB | | 0.775 |
| PCB | 2.17 | 2.005 |
| MB | 2.99 | 2.415 |
| PCH riser | 2.58 | 0.775 (above DINB's end) |
| VDD stack | 1.76 | 0.365 |
| VSS stack | 1.145 | 0.98 |

| port | layer | where |
|---|---|---|
| BL, BLB | Metal2 | the bitcell's x (colza 3.14 and 0.38 um, col6t 0.255 and 2.525 um), from the bottom edge |
| PCH, WE, DIN | Metal3 | lines across the cell |
| VSS | Metal1 | the rail along the bottom edge |
| VDD | Metal1 | the rail along the top edge |

MB, PCB and DINB carry text labels on their tracks, and the inner nodes on
their diffusion or contact, so the extracted netlist keeps the schematic's
names.

### Pitch and area

At the provisional sizes (`tests/cases/column_sizes.json`: PBL and PBLB
0.5/0.13, PEQ and the gates 0.3/0.13, the drivers 0.8/0.13, col6t's PI
0.6/0.13 and NI 0.3/0.13) the cells are:

| cell | width x height (um) | area (um2) |
|---|---|---|
| colza | 3.395 x 11.44 | 38.84 |
| col6t | 2.78 x 12.185 | 33.87 |

| change | colza (um) | col6t (um) |
|---|---|---|
| every device 0.15/0.13 | 3.395 x 10.425 | 2.78 x 11.135 |
| drivers 3.0/0.13 | 3.395 x 13.64 | 2.78 x 14.385 |
| PBL and PBLB 2.0/0.13 | 3.395 x 12.94 | 2.78 x 13.685 |

The generator draws widths up to 5 um and lengths up to 1 um and stops with
one line past that, for example `colza: NW1 w = 5.05 um is past the
generator's range (w at most 5 um)`. Within that range a strip can still be
too wide for the pitch, and then it stops with one line naming the strip
(`col6t: the write driver is 2.58 um wide and does not fit in the 2.78 um
pitch`). With every device at one length, colza fits up to 0.85 um (the
pull-up stops it at 0.9 um). col6t is much tighter, because its driver has
four gates in a row and its gate of MB three columns. It fits every device up
to 0.23 um, and all four drivers at 0.8 um width up to 0.28 um. A driver whose
two series devices differ in width needs a contact between them and fits
somewhat shorter lengths.

### Building and sign-off

`make all` builds both views from `sizes/column.json`. The first runs drew them
from the test input instead:

    PYTHONPATH=src .venv/bin/python -m conserve netlist colza --sizes tests/cases/column_sizes.json --out build/netlist/colza.spice
    PYTHONPATH=src .venv/bin/python -m conserve layout cell colza --sizes tests/cases/column_sizes.json --out build/gds/colza.gds
    signoff run signoff/za16x16.toml --only drawn -v --out build/signoff-colperiph

and the same for col6t. With this generator the run gave `PASS drc 5 of 5`,
`PASS lvs 10 of 10` and `PASS pex 5 of 5`. For colza the items were "no
violation", "13 devices and 7 ports match" and "11.04 fF and 57 resistors of
wiring", for col6t "no violation", "17 devices and 7 ports match" and "13.57
fF and 84 resistors of wiring", with the figures `colza.area_um2=38.839` and
`col6t.area_um2=33.874`.

Besides this run, 43 size sets that draw were each built with the connectivity check,
checked with the kit's deck (`run_drc.py --no_density`, which includes
`sg13g2_maximal`) and matched with `signoff extract signoff/za16x16.toml CELL`.
Per cell they were the provisional sizes, every device at 0.15/0.13, every
length at 0.15 to 0.5 um (colza) or 0.15 to 0.2 um (col6t), wide drivers,
wide pull-ups, every device 5 um wide, mixed sizes and 12 random sets from
Python `random.Random` (W 0.15 to 3 um, L 0.13 to 0.25 um for colza and to
0.18 um for col6t, on the 5 nm grid). All 43 passed the deck and matched.
col6t refused 7 more sets with the one line above (every length at 0.25 um or
more, a 0.4 um driver, and three random sets whose drivers were too wide),
and colza one (every length at 1 um). As a control, a planted Metal1 and poly sliver gave
three DRC items, and a mixed-size col6t layout against the provisional
schematic made `signoff extract` exit 1 with the size mismatch.

The sizes that `conserve size column` has since written into
`sizes/column.json` (drivers 2.0/0.13 in colza and 1.2/0.13 in col6t, pull-ups
0.4/0.13 and 0.3/0.13, the gates 0.3/0.13) were built by `make` and passed
the same run, with colza 3.395 um x 12.585 um (42.73 um2, 11.19 fF of wiring)
and col6t 2.78 um x 12.385 um (34.43 um2, 13.65 fF).

The abutment was checked with a stack of three columns (unmirrored, mirrored
in x, unmirrored), each with row 14 and a mirrored row 15 of its bitcell under
the periphery cell, for both tiles, at the provisional sizes and at those of
`sizes/column.json`. Every stack passed the kit's deck with no item, and the
ties of row 15 and of the periphery face each other at the diffusion spacing,
as between two bitcells.

The periphery bench of `conserve size column` runs the extracted cells (The
column periphery, section The periphery bench). Not run: density and antenna
rules, and an LVS of a whole column. The sweep and the stacks were throwaway
scripts under build/, not committed. The provisional sizes are test input, not a
sizing result.

## Design rules

Every width, space and enclosure comes from `sg13g2_tech_default.json` by name,
through `conserve.layout.rules.Rules`, and an unknown name is an error. Layer
numbers come from `sg13g2.lyp` by name through `rules.Layers`. The table has no
entry for the Metal2 and Metal3 endcap enclosure of Via1 and Via2 (deck rules
M2.c1 and M3.c1, both 0.05 um), so the generators use `Vn_c1` for them (the
same 0.05 um, the endcap of a metal over a via of the Vn family).

Beyond the obvious widths and spaces, the generators rely on these rules:

| rule | use |
|---|---|
| Act_c | drain and source extension |
| Gat_d | poly to diffusion, which puts a dogbone contact beside a narrow gate 0.03 um farther from the gate than Cnt_f alone |
| Cnt_e | poly contact to diffusion |
| M1_c1, V1_c1, Vn_c1 | endcaps |
| M1_e | the routes beside the wide rails |
| M1_d, Mn_d | minimum areas |
| NW_c, NW_d, NW_e | NWell |
| pSD_c, pSD_c1, pSD_d1, pSD_i, pSD_j | pSD |
| Gat_b | poly spacing, with the diagonal distance where two polys meet only at corners |

## The generators' connectivity check

`conserve.layout.connect.check(canvas)` compares the drawn nets with the nets
the generator meant. While it draws, a generator marks where each net must be.
The marks are every contact it places (on diffusion, the strip's and N4's
terminals and the ties, and on poly, the gate contacts), the middle of every
gate, the uncontacted diffusion T, the substrate (VSS), the NWell (VDD), and the
port and inner-net labels. The check traces the drawing with klayout.db
(LayoutToNetlist). Diffusion outside the gates is source and drain, n+
diffusion in the NWell is a well tie joined to the NWell, and p+ diffusion
outside it is a substrate tie joined to the substrate. Cont, Metal1, Via1,
Metal2, Via2, Metal3, Via3 and Metal4 are connected in that order. A name found on two traced
nets is an open, two names on one traced net are a short, and a mark on no
shape is an error.

`conserve.layout.cells.build()` runs the check and writes no GDS when it finds
anything. It prints one line, for example
`za8t: the drawing does not connect as meant: nets BLB and VDD are joined (...)`,
so `make layouts` fails on such sizes. `footprint()`, which the sizing tool
calls, does not run it. The check is not an LVS, because it knows no devices
and does not compare with the schematic. Sign-off's lvs (Magic and netgen)
remains the judge.

## Building and pictures

    make netlists layouts          # build/netlist/*.spice, build/gds/*.gds
    PYTHONPATH=src .venv/bin/python -m conserve layout cell za8t   # one cell
    signoff run signoff/za16x16.toml --only drc,lvs,pex -j 2

The sizing tool asks `conserve.layout.cells.footprint(cell, sizes)` for the
drawn width and height of a candidate, in memory in about 1 ms.
`conserve.layout.cells.build(cell, sizes_path, out_path)` writes the GDS through
a temporary file, so bad sizes overwrite nothing.

The pictures `doc/img/za8t.png` and `doc/img/ref6t.png` show Activ, GatPoly,
Cont, Metal1 to Metal3, Via1, Via2, NWell and pSD. They were rendered from the
committed sizes by the generator after the BLB pad fix (commit 8a239d3), with

    klayout -zz -rd gds=build/gds/za8t.gds -rd png=doc/img/za8t.png \
        -rd lyp=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp -r src/conserve/layout/picture.py

and the same for ref6t.

![za8t](img/za8t.png)

![ref6t](img/ref6t.png)

## What was run, and what was not

| run | generator, sizes | result |
|---|---|---|
| `signoff run signoff/za16x16.toml --only drc,lvs,pex -j 3 --out build/signoff-fix` | after the fix of issue 2, the sizes committed then (N4 0.27/0.5) | drc, lvs and pex pass for both cells (`PASS lvs 4 of 4 items`, `PASS pex 2 of 2`, `PASS drc 2 of 2`, figures `ref6t.area_um2=8.7292 za8t.area_um2=10.159`) |
| the same command | before the fix, same sizes | lvs failed on za8t with "the ports BLB and VDD are shorted" |
| size sweep, kit's deck and `signoff extract` | after the fix, 28 za8t and 10 ref6t size sets | all 38 built, and DRC of the lone cell and of the 2x2 array and the extraction passed for all 38 |
| the same size sets through the connectivity check and the kit's deck | before the fix | BLB and VDD on one net for 6 of the 28 za8t sets, Gat.c for two random sets |
| the kit's deck on 2x2 arrays of each cell | commit c3bbe97 | no violation |
| the kit's deck on twelve size variants, `footprint()` on 300 random sizes | commit 70b1a1e | no violation after the fixes they prompted, `footprint()` without error |

The sweep after the fix was a throwaway script under build/ (not committed). Its
28 za8t size sets were the sizes committed then, the older sizes of commit
39395b4, 24 random ones and the sizing tool's two candidate extremes. The random
ones came from Python `random.Random(20261224)`, with N1, N4 and P1 at W 0.15 to
0.6 um and L 0.13 to 0.5 um, N2 = N3 and RB at W 0.15 to 1.0 um and L 0.13, and
P2 and RA at 0.15/0.13, all on the 5 nm grid. The extremes were N1 0.6/0.3,
P1 0.15/0.3, N4 1.0/0.5, N2 = N3 = RB 1.0, and N1 0.3/0.2, P1 0.15/0.2,
N4 0.15/0.4, N2 = N3 = RB 0.15. The 10 ref6t sets were the committed sizes, the
older ones and the eight corners of the sizing tool's REF6T_GRID. Each set was
built by `cells.build()` (with the connectivity check) and then checked with the
kit's deck (`run_drc.py --no_density --density_thr=1`, which includes
`sg13g2_maximal`), both on the lone cell and on a 2x2 array (r0, mirrored in X,
mirrored in Y, rotated 180, at the cell's pitch). Each was also run through
`signoff extract signoff/za16x16.toml CELL`, which is Magic extraction and
netgen against the schematic of the same sizes. The za8t cells spanned heights
of 3.16 to 4.025 um and widths of 3.14 to 3.895 um.

Before the fix, the six za8t sets with BLB and VDD on one net were the sizes
committed then, the tool's two extremes and three random ones, each with an N4
length of 0.4 to 0.5 um. The two sets with Gat.c (N1's endcap) were N1 0.52/0.37
and 0.44/0.355, and one of them also gave an M1.b. As controls of the sweep's
own readers, a planted 0.1 um Metal1 sliver gave 5 DRC items (M1.a, M1.b, M1.d),
and `signoff extract` on the generator's drawing before the fix exited 1 with
the BLB/VDD short.

The earlier generators were checked with the kit's deck (`run_drc.py
--no_density`, with `sg13g2_maximal`) as well. With the generator of commit
c3bbe97, a 2x2 array of each cell (r0, mirrored in X, mirrored in Y, rotated
180) gave no violation. With the generator of commit 70b1a1e, the deck ran on
twelve size variants. Six of them were chosen (za8t with P1 l 1.0, every
device at 0.15/0.13, wide devices, N4 0.15 with P1 l 0.3, and ref6t at minimum
and with wide devices) and six were random (Python `random.seed(11)`, four za8t and two ref6t). No violation
remained after the fixes they prompted (gate edges on the grid for odd lengths,
dogbone spacing on both sides of a contact, P1's wide poly clear of the strip's
endcaps). `footprint()` ran without error on 300 random sizes of each cell (seed
3). LVS at that time was run only on the committed sizes of the time.

Not run: density (signoff runs it only on finished tiles) and antenna rules.
At the present committed sizes (N4 0.385/0.4), drc, lvs and pex ran only inside
the full sign-off run named under "Pitch and area", and their items are not
recorded here.

Tests:

- `tests/test_layout.py` tests the rule reader, layer names, footprints that
  follow sizes, port labels, and garbled and out-of-range sizes.
- `tests/test_layout_connect.py` tests the connectivity check on the committed
  sizes, on 60 seeded random za8t sizes (all of which the generator draws), with
  planted shorts and opens, a bar touching the rail against one 5 nm short of
  it, a short through a well tie, marks in either order, bad marks, and build
  refusing to write.

# The column periphery

Every column of a tile has a sense amplifier below row 0 and, above row 15, one cell
with its pull-up, column gate and write driver (colza on za16x16, col6t on
ref6t16x16, section Pull-up, column gate and write drivers).

Each column reads through one buffered latch sense amplifier, the circuit of the
reference thesis (section 3.4, figure 5). The input pair M1 M2 sits on BL and BLB,
the cross-coupled pMOS load M3 M4 on the node TOP, and the enable M5 between TOP
and VDD. M5 is a pMOS, so SAE is active low, as in the thesis. While SAE is high,
M1 and M2 conduct (their gates sit at the precharged bitlines) and hold X1 and X2
low. When SAE falls, M5 feeds the load, both nodes rise, and the side whose
bitline is lower sinks less current and wins. The load's positive feedback then
takes the winner to TOP and the other node back to ground. IDLE = NOR(X1, X2)
falls once a node is high and turns on two equal tristate inverters, A from X1
onto DOUT and B from X2 onto DOUTB. A weak latch of two inverters holds DOUT
between reads. DOUT is high when BLB is the lower bitline, which is a stored 1.

| port | direction | use |
|---|---|---|
| BL, BLB | in | the column's bitlines |
| SAE | in | sense enable, active low |
| DOUT | out | the data read, held between reads |
| VDD, VSS | supply | |

Tristate B drives no port. It is there because the latch decides on the loads of
X1 and X2 as much as on the bitlines. In probe runs at tt_27 without mismatch
(not committed), a dummy pair of gates on X2 in place of B left a systematic offset
of 126.7 mV, and the two equal tristates brought it to about 1 mV. The keeper
latch is our addition as well. The thesis leaves DOUT floating between reads.

## Sizing the sense amplifier

The thesis gives three rules of thumb, which conserve.sizing.column checks on
every sizes file it reads or writes:

| rule | checked as |
|---|---|
| symmetry | W(M1) = W(M2) and W(M3) = W(M4), with equal lengths |
| length | every L at least 1.5 Lmin = 0.195 um |
| enable | W(M5) = 2 W(M3), the device that M5 feeds |

The bitlines are precharged to the supply, so M1 and M2 always run with an overdrive
of about 0.9 V (0.902 V at tt_27, section Offset). They must be weaker than the
load, or the latch never leaves its reset state. Our first try (M1 0.6/0.195, M3
1.0/0.195) settled with both nodes at 0.08 V for any input. A strong load in turn
makes the input pair's share of the decision small, so the offset of this latch is
large. At M1 0.4/0.4 and M3 4.0/0.3, 40 samples at tt_27 gave a sigma of 26.8 mV,
against 13.8 mV from the input pair's threshold mismatch alone (section Offset).
Split into groups with the kit's mm_ok switch (10 samples each, probe runs), the
input pair gives 26.6 mV, because its current mismatch counts with the whole
overdrive, the load 19.8 mV and the logic on X1 and X2 9.7 mV.

`conserve size column --rows 16 --bits 16` (`make column`) picks M1 and M3 from a
grid of nine such pairs by the read that they allow. A candidate must decide within
the offset bench's range at every corner. Its offset over 20 samples at tt_27 gives
its split target, 100 mV plus 3 (|mean| + 3 sigma), and the column bench (section
The column bench) gives the time from RSEL to that split. A candidate whose split
stays below its target within 2.5 ns is out. The first candidate that reads runs at
every corner and names the screen corner, where the others are read. Of the reads
within 5 % of the fastest, the amplifier with the least gate area (the sum of W L)
wins, because a few picoseconds do not pay for a larger latch in every column. Its
offset is then taken over the spec's 40 samples. The NOR, the tristates and the
keeper keep fixed sizes at the least length. The tool writes build/sizes/column.json,
and `make accept` copies it to sizes/column.json.

In the run of `make column` that wrote sizes/column.json (388 ngspice runs, 868 s
on 2 processes), the first candidate named ss_125 as the screen corner, and the
nine candidates read there as follows:

| M1 = M2 | M3 = M4 | offset mean, sigma (20 samples, tt_27) | split target | RSEL to split at ss_125 |
|---|---|---|---|---|
| 0.4/0.4 | 4.0/0.3 | 3.26, 28.72 mV | 368.2 mV | 633.0 ps |
| 0.4/0.4 | 6.0/0.45 | 3.45, 28.11 mV | 363.3 mV | 627.9 ps |
| 0.4/0.4 | 8.0/0.6 | 12.12, 71.48 mV | 779.7 mV | 1092.0 ps |
| 0.6/0.6 | 4.0/0.3 | -0.19, 30.33 mV | 373.5 mV | 680.3 ps |
| 0.6/0.6 | 6.0/0.45 | 20.74, 34.60 mV | 473.6 mV | 798.0 ps |
| 0.6/0.6 | 8.0/0.6 | 62.41, 83.31 mV | 1037.0 mV | 1573.5 ps |
| 0.8/0.8 | 4.0/0.3 | 0.97, 27.35 mV | 349.1 mV | 704.1 ps |
| 0.8/0.8 | 6.0/0.45 | -6.15, 44.02 mV | 514.7 mV | 923.2 ps |
| 0.8/0.8 | 8.0/0.6 | not reached within 2.5 ns | 1195.0 mV | |

The two fastest lie within 5 % of each other, and the smaller load won: M1 = M2
0.4/0.4, M3 = M4 4.0/0.3 and M5 8.0/0.3. The long loads lose, because their
larger gate and drain capacitance on X1 and X2 slows the regeneration while the
input pair's mismatch stays the same. Their offsets rise, too.

## Offset

benches/offset.sp drives BL and BLB from ideal sources, one of them at the
supply and the other lowered by the input difference, and drops SAE at 200 ps.
It finds the difference at which the decision turns from 0 to 1 by bisection
between -250 and +250 mV, after a check that both ends decide their own way, and
prints it as offset_mv. A sample whose offset lies outside the range prints
nothing, and the row fails.

Over the spec's 40 samples at tt_27 (seeds 10001 to 10040, the sizing's own), the
offset of the chosen amplifier has a mean of -2.21 mV and a sigma of 26.80 mV.
The split target of every read is therefore 100 + 3 (2.21 + 3 x 26.80) = 347.8 mV.
Sign-off measures the rows sense_offset_mean and sense_offset_sigma on the
extracted amplifier with its own 40 samples at tt_27. In the run of section
Decision time and output buffer they gave -4.05 mV and 28.19 mV. Both rows are
stretch rows of the specification, without a limit, and feed the goal
split_over_offset once the swing bench exists.

We compare the sigma with a Pelgrom estimate for the input pair alone. A decision
starts with M1 and M2 in the linear region, their gates at the precharged bitlines
and their drains near ground, where I = beta (Vgt - Vds / 2) Vds. A current
mismatch dbeta / beta is then undone by an input difference of Vgt dbeta / beta,
so that for the pair

    sigma = sqrt(2) sqrt(A_VT^2 / (W L) + Vgt^2 (A_U^2 / (W L) + (dW / W)^2 + (dL / L)^2))

with the kit's sg13g2_lv_nmos mismatch parameters A_VT = 3.9 mV um (delvto_mm),
A_U = 0.005 um (factuo_mm), dW = 4 nm and dL = 2 nm. The kit's device at 0.4/0.4
with its gate at the supply has Vgt = 0.902 V at tt_27 (ngspice operating point),
which gives 25.4 mV. The measured 26.80 mV lies 5 % above it, as it should,
because the load and the logic on X1 and X2 add their own share (section Sizing).
tests/test_column.py holds the ratio between 0.75 and 1.5, which catches a factor
of 2 either way. The threshold term alone would give 13.8 mV. For this latch the
current factor, taken with the whole overdrive, is the larger part.

## The column bench

The column bench of `conserve size column` reads the far cell of one column, the
one whose bitline wire to the amplifier is longest. It holds 16 extracted za8t on
one bitline pair, the Metal2 bitline between cell taps (0.088 ohm/sq, 0.2 um wide,
one cell high, with its capacitance in the extracted cells), the pull-up and
equaliser of sizes/periphery.json as schematic devices, and the amplifier's
schematic. RWL comes from RSEL through the row driver's RWL stage of the row pair
and passes 15 other columns' cells on its Metal3 line before it reaches this
column. Every other cell of the column stores the other value, so that their read
ports leak against the read. The bench reads a stored 1 (BLB falls) and a stored
0 (BL falls) and prints the time from RSEL to RWL and from RWL to the split target,
each at half supply.

| corner | RSEL to RWL | RWL to split, stored 1 | RWL to split, stored 0 | RSEL to split |
|---|---|---|---|---|
| tt_m40 | 151.7 ps | 296.0 ps | 178.5 ps | 447.8 ps |
| tt_27 | 157.4 ps | 303.2 ps | 190.6 ps | 460.6 ps |
| tt_125 | 162.8 ps | 323.1 ps | 208.4 ps | 485.9 ps |
| ff_m40 | 123.2 ps | 231.6 ps | 136.7 ps | 354.9 ps |
| ff_27 | 127.3 ps | 239.7 ps | 146.9 ps | 367.0 ps |
| ff_125 | 131.8 ps | 260.7 ps | 164.4 ps | 392.5 ps |
| ss_m40 | 183.9 ps | 379.7 ps | 233.6 ps | 563.6 ps |
| ss_27 | 192.5 ps | 389.8 ps | 249.6 ps | 582.2 ps |
| ss_125 | 199.6 ps | 411.8 ps | 270.2 ps | 611.4 ps |
| fs_m40 | 158.9 ps | 274.3 ps | 167.8 ps | 433.2 ps |
| fs_27 | 165.9 ps | 282.3 ps | 179.1 ps | 448.1 ps |
| fs_125 | 172.0 ps | 301.7 ps | 196.0 ps | 473.8 ps |
| sf_m40 | 144.7 ps | 320.5 ps | 190.5 ps | 465.2 ps |
| sf_27 | 149.5 ps | 328.4 ps | 203.9 ps | 477.9 ps |
| sf_125 | 154.5 ps | 350.3 ps | 223.6 ps | 504.8 ps |

The read of a stored 1 (BLB falling) is the slower one at every corner, by 95 to
142 ps. We have not taken this apart. BLB also carries the N4 drains of all 16
cells, which BL does not.

A second simulation of the same column checks the bench against charge over
current, in tests/test_column.py. With every cell off, BLB driven down by the split target
in 1 ns draws a charge that gives its capacitance, 23.2 fF at tt_27. With the far
cell's RWL high and BLB held half-way down, the cell sinks 31.7 uA. C times the
target over I is 254.5 ps, against the bench's 303.2 ps for a stored 1 at tt_27
(ratio 1.19). The bench lies above the hand figure, as it should, because the read
current falls as BLB falls and RWL takes a few picoseconds to rise. The test holds
the ratio between 0.8 and 1.6.

## The RSEL-to-SAE delay

The committed delay is the worst RSEL-to-split time, 611.4 ps at ss_125, plus a
margin of 20 %, rounded up to 10 ps: 740 ps. The margin stands for what the column
bench does not hold yet, namely the drawn pull-up and column gates, RSEL and PCB
edges from the control buffers instead of ideal sources, and the spread of SAE
through the tile's buffers. It is written once, as rsel_to_sae_ps in
sizes/column.json, and `conserve bench-params --column sizes/column.json` writes it
with the split target into build/benches/read.spice, which every bench that reads
includes (case C3 of the review table).

At 740 ps the bench's split is 468.3 mV at its least, at ss_125 for a stored 1,
against the target of 347.8 mV. This split is a prediction. The rows bitline_split
and bitline_split_mc belong to the swing bench on the tile, which is not built yet,
and signoff/pending holds the prediction open until then. Against the limits
the prediction reads as follows. bitline_split asks for 100 mV, and the goal
split_over_offset asks for three times |mean| + 3 sigma of the offset, which is
265.9 mV with sign-off's offset figures (section Offset). The predicted 468.3 mV
would give split_over_offset 5.3 against its minimum of 3.

## Decision time and output buffer

benches/sensetime.sp gives the amplifier the split target on its inputs, with
DOUT starting at the other value, and drops SAE. Its stretch rows are the decision
time sense_decision_time (SAE at half supply to IDLE at half supply) and the
buffer delay sense_buffer_delay (IDLE to DOUT at half supply into 10 fF, the DOUT
wire to the tile's edge and a flop's input), each the worse of the two stored
values. They feed read_access_time later. On the extracted amplifier of a
sign-off run (`signoff run signoff/za16x16.toml --only spec` on the working tree of
this change) they were:

| corner | decision, stored 1 | decision, stored 0 | buffer, DOUT rising | buffer, DOUT falling |
|---|---|---|---|---|
| tt_m40 | 283.0 ps | 287.8 ps | 253.0 ps | 77.5 ps |
| tt_27 | 319.8 ps | 324.7 ps | 284.4 ps | 83.8 ps |
| tt_125 | 365.1 ps | 368.9 ps | 320.2 ps | 97.2 ps |
| ff_m40 | 258.2 ps | 261.9 ps | 217.6 ps | 65.7 ps |
| ff_27 | 290.2 ps | 293.4 ps | 241.7 ps | 72.0 ps |
| ff_125 | 324.4 ps | 325.5 ps | 273.9 ps | 87.0 ps |
| ss_m40 | 313.6 ps | 319.7 ps | 292.1 ps | 93.9 ps |
| ss_27 | 354.9 ps | 361.4 ps | 330.9 ps | 100.4 ps |
| ss_125 | 408.9 ps | 415.6 ps | 371.9 ps | 114.4 ps |
| fs_m40 | 290.0 ps | 294.0 ps | 268.7 ps | 71.1 ps |
| fs_27 | 329.9 ps | 333.8 ps | 304.0 ps | 77.9 ps |
| fs_125 | 375.9 ps | 378.2 ps | 343.4 ps | 92.0 ps |
| sf_m40 | 279.4 ps | 285.2 ps | 236.9 ps | 86.6 ps |
| sf_27 | 313.4 ps | 319.4 ps | 264.1 ps | 92.6 ps |
| sf_125 | 357.6 ps | 362.9 ps | 296.7 ps | 105.6 ps |

DOUT rises three to four times slower than it falls. The tristate pulls it up
through two pMOS in series (PEA and PDA, 0.6/0.195 each) and down through one nMOS
(NDA, 0.3/0.195), and the rise also overcomes the keeper. Wider tristate pMOS would
bring the rise near the fall. We leave the logic as it is until read_access_time
has a bench, which will show whether the 372 ps at ss_125 matter.

## Layout of the sense amplifier

src/conserve/layout/cells/senseamp.py draws the amplifier at the za8t column pitch
(3.395 um), one amplifier a column, 19.27 um high, 65.42 um2, clean in the kit's
DRC, LVS and extraction of `signoff run --only drawn`. Layout of the bitcells za8t and
ref6t and of the sense amplifier, section The sense amplifier, gives its floorplan.

## Pull-up, column gate and write drivers

Above row 15 each column has its pull-up, its column gate and its write driver,
one cell a column: colza on za16x16 and col6t on ref6t16x16. The pull-up is the
switchable one of the reference thesis (section 3.6, figure 7B), PBL and PBLB from
VDD to the bitlines and the equaliser PEQ across them, all on PCB (active low). The
column gate makes PCB = NAND(PCH, MB) with MB = NAND(WE, MOVING). PCH stays
asserted through a write, so a column lets its pull-up go exactly when WE and
MOVING are high, and only then does its driver pull a bitline.

| cell | MOVING | write driver | what a write of 0 does |
|---|---|---|---|
| colza | DIN | NW1 (gate DIN) over NW2 (gate WE) from BLB = WZ to VSS, the zero-aware driver of the thesis (section 5.3.2) | nothing moves: PCB stays low, the driver stays off |
| col6t | tied high | NW1 over NW2 pulls BLB for a 1, NW3 (gate DINB, from the inverter PI NI) over NW4 pulls BL for a 0 | BL is pulled low, as a 6T write must |

| port | direction | use |
|---|---|---|
| BL, BLB | inout | the column's bitlines (BLB is WZ on za16x16) |
| PCH | in | precharge, active high, asserted except during a read |
| WE | in | write enable |
| DIN | in | the column's data |
| VDD, VSS | supply | |

WE sits at the foot of every stack, so that in a column that writes 0 it only
pulls the inner nodes SM and SW to ground and never connects them to a bitline.
tests/test_colperiph.py runs the truth table of both cells at tt_27 (all eight
PCH, WE and DIN) with the bitlines tied to the supply through 20 kohm, and checks
PCB and which bitline is pulled.

## Sizing the periphery

The periphery's targets are written in spec/za8t.toml [column]:

| target | value | corner |
|---|---|---|
| restore: both bitlines within restore_mv of the supply, after WE falls | 20 mV within 1000 ps | ss_125 |
| write line: the moved bitline at the far cell below wz_mv, after WE rises | 60 mV within 200 ps | every corner |

The restore window stands for the time that a cycle leaves between a write and
the next access. The 200 ps is the lead of WE before WSEL in the row-pair benches,
so that the far cell sees a low WZ before its word line rises, as in the write-trip
rows. `conserve size column` sizes the driver first (both stack devices equal,
from 0.3 um up) with the pull-up at 0.5 um, then the pull-up (from 0.3 um up) with
that driver. The equaliser is 0.6 times the pull-up, the devices of the gate that
drives PCB grow with the pull-up (half its width, at least 0.3 um), and the other
logic stays at 0.3 um. Each candidate runs on one column of 16 extracted cells with
the Metal2 bitline, the candidate at the top and the sense amplifier at the bottom,
the far cell next to the amplifier.

These first picks run on the candidate's schematic. The pick is then drawn by its
layout generator, extracted with `signoff extract` and run again at the same
corners, and a width whose drawn cell misses its target steps up to the next one
until both targets hold. The drawn cells are slower, because their wiring (11.2 fF
in colza, 13.8 fF in col6t) and the drains of the long driver strips load the
bitlines.

| stack width | colza: WZ below 60 mV at ss_125, schematic | col6t: the later of BL and BLB, schematic |
|---|---|---|
| 0.3 um | 901.1 ps | 536.4 ps |
| 0.6 um | 473.0 ps | 303.3 ps |
| 1.0 um | 294.6 ps | 205.8 ps |
| 1.2 um | 251.3 ps | 182.3 ps (first pick), drawn 216.2 ps |
| 1.5 um | 208.8 ps | drawn 192.1 ps (chosen) |
| 2.0 um | 167.3 ps (first pick), drawn 187.0 ps (chosen) | |

ss_125 was the worst corner for every width. The zero-aware driver must be wider
because WZ also carries the drains of the 16 N4 devices. The pull-up met the
restore at 0.4 um on colza (867.8 ps on the schematic, 970.7 ps drawn; 0.3 um gave
1061.4 ps) and at the least width tried, 0.3 um, on col6t (662.8 ps, 860.8 ps drawn
with the 1.5 um driver).

| device | colza | col6t |
|---|---|---|
| PBL, PBLB | 0.4/0.13 | 0.3/0.13 |
| PEQ | 0.24/0.13 | 0.18/0.13 |
| PM1, PM2, NM1, NM2, PP1, PP2, NP1, NP2 | 0.3/0.13 | 0.3/0.13 |
| NW1, NW2 (and NW3, NW4 on col6t) | 2.0/0.13 | 1.5/0.13 |
| PI, NI | | 0.6/0.13, 0.3/0.13 |

The amplifier's part was kept from the committed sizes for this run
(`conserve size column --rows 16 --bits 16 --from sizes`, 524 ngspice runs, 611 s
on 3 processes), and the file was accepted. After the generator's choice of a
shared net between two gates was made independent of Python's string hashing, the
same command was run again and wrote a byte-equal file (524 runs, 548 s on 3
processes). The whole command, `conserve size column --rows 16 --bits 16`, which
repeats the amplifier's part as well, then wrote the same file but for its
generated_by line (912 ngspice runs, 1706 s on 2 processes), and that file is the
committed one. The drawn cells are signed
off at these sizes: colza 3.395 x 12.585 um (42.73 um2) and col6t 2.78 x 12.685 um
(35.26 um2) (`signoff run signoff/za16x16.toml --only drawn`).

## The periphery bench

The same column then runs a whole write at every corner, on the drawn and
extracted periphery: WE rises, WS of the far cell's row falls 200 ps later and WWL
rises after the spec's ws_lead (WL on ref6t), the far cell's supply sits at
assist_vdd during the 5 ns pulse on za8t, WE falls hold_ps after the word line, and
the pull-up restores the bitlines. Each write flips the far cell, and every other
cell of the column stores the written value. Word lines, the written row's supply
and the control inputs are ideal sources. Every write of a 1 and of a 0 left the
far cell in its new state at all 15 corners on both tiles.

| corner | colza write 1: WZ fall | colza write 1: restore | col6t: fall, 1 / 0 | col6t: restore, 1 / 0 |
|---|---|---|---|---|
| tt_27 | 146.3 ps | 750.2 ps | 151.3 / 150.7 ps | 670.7 / 661.4 ps |
| ff_m40 | 125.1 ps | 563.9 ps | 129.1 / 128.5 ps | 506.4 / 499.2 ps |
| ss_m40 | 162.4 ps | 860.8 ps | 168.2 / 168.4 ps | 774.9 / 763.5 ps |
| ss_125 | 186.9 ps | 970.9 ps | 192.1 / 190.9 ps | 873.0 / 861.1 ps |
| sf_125 | 173.8 ps | 728.9 ps | 177.0 / 176.0 ps | 660.9 / 652.1 ps |

sizes/column.json holds every corner. The worst are at ss_125: the precharge time
970.9 ps on colza and 873.0 ps on col6t, against 1000 ps, and the write line's fall
186.9 ps and 192.1 ps, against 200 ps. A write of 0 on colza needs no restore,
because no line moved.

### The zero-aware write of 0

A word of four colza columns writes 0 into cells that hold 0, and the charge from
the column supply over the write is compared with that of the same word with
nothing switching (WE low, no row written), which is leakage alone.

| corner | the 0->0 write | leakage alone | over leakage |
|---|---|---|---|
| tt_27 | 0.337 fC | 0.008 fC | 0.329 fC |
| ss_m40 | 0.047 fC | 0.001 fC | 0.046 fC |
| ff_125 | 4.808 fC | 1.617 fC | 3.191 fC |
| fs_125 | 2.332 fC | 0.586 fC | 1.746 fC |
| tt_125 | 1.613 fC | 0.333 fC | 1.280 fC |

No column line moves, but the write is not free of charge beyond static leakage.
At ff_125 the 3.19 fC over leakage is 1.4 % of the column charge of a word of 1s
(231 fC at tt_27). Four more runs at ff_125 on the schematic periphery split it
(edited copies of the bench's deck, not committed): with the row written and WE
held low the column supply took 3.33 fC, with WE pulsed and no assist on the row
4.78 fC, and with neither WE nor assist 3.07 fC, against 5.04 fC for the bench's
write and 1.62 fC of leakage. So about 1.7 fC comes with WE and about 1.5 to 1.7 fC
with the row's own write, with or without the assist. We have not taken either part
further. The WE part is consistent with the inner nodes SW and SM, which WE pulls to
ground at each write and which leakage from the bitline refills, and a 2 um stack
makes SW large. A driver of one device on AND(WE, DIN) would have no such node, but
the architecture keeps the thesis's stack, so this stays a finding.

### Energy by supply

At tt_27, per word of four columns, in fJ. The column supply feeds the periphery
and the amplifiers, the cells' supply every cell but the written row, whose own
supply and word lines are the bench's sources. WE and DIN are the control inputs,
which the tile's control buffers will drive from VDDP.

| write | column supply | cells | WE | DIN |
|---|---|---|---|---|
| colza, word of 0->1 | 277.2 | 0 | 7.07 | 1.45 |
| colza, word of 1->0 | 10.8 | 0.04 | 1.82 | 0 |
| colza, word of 0->0 | 0.40 | 0.04 | 1.82 | 0 |
| col6t, word of 1 | 237.9 | 12.3 | 6.51 | 0.93 |
| col6t, word of 0 | 231.8 | 10.3 | 6.55 | 0 |

The window runs from 50 ps before WE rises to the end of the restore, the same for
both tiles. The energy stand-in put 20.1 fJ of a 16-column 0->0 word into the
columns at tt_27 (Write study, section Energy), when PCH_B was toggled in every
write. With PCH held, four columns take 0.40 fJ, about 1.6 fJ for 16. A word of 1s
costs the ZA column more than a 6T word, because WZ carries the N4 drains and the
driver is wider. The 1->0 word's 10.8 fJ is the QB charge of the flipping cells,
which comes from WZ through N4. These figures are predictions of the column bench.
The tile's energy bench holds the rows that count.

# Write study: the row-pair write assist and the cell sizes

za8t writes a 0 into a stored 1 by lifting QB through N4 while WS is low, and the
slow cold corners make that write the binding row of the cell (write_trip_1to0 at
most 0.9 V). The sizing study found no size inside the area goal that meets it with
the cell at the full supply, so the write lowers the cell supply of the written row
pair for the pulse. This study replaces the earlier ideal 0.9 V source by a switch
of kit devices at transistor level (a schematic, not drawn yet), chooses its form by
level, recovery and energy, and picks new cell sizes for the level that the switch
really reaches.

We chose a charge-shared row supply. At the start of the write the pair's header
lets go of VR, and VR shares its charge with a capacitor and with the rising word
line. VR settles at about 1.0 V for the whole pulse, and the header restores it
when the word line falls. The study chose cell candidate c10_c2 of a schematic size
search over P1's length, N1, N2 = N3 and N4 at cell supplies of 0.9 to 1.2 V: a short
P1 and a long N1 raise both the read margin and the write. `conserve size cell` with
its optuna refinement later found a smaller cell of the same kind, which is now the
accepted one (section The accepted cell).

## The write

The pulse is the one of spec/za8t.toml: WWL high for 5 ns with 50 ps edges, WS low
from 100 ps before WWL rises until 100 ps after it falls. The row-pair driver
`rowpair_za` (src/conserve/netlist/periphery.py, sizes in sizes/periphery.json)
makes WS, WWL and RWL for rows 2k and 2k+1 and switches their common supply VR.

| step | what happens |
|---|---|
| WSEL rises | WS = NOR(WSEL, WWL) falls, then EN = NOR(not WSEL, WS) rises. WWL can rise only once WS has fallen, at every corner. |
| EN rises | The header PH turns off and PSW joins VR to the share capacitor PCS, which NCS held at ground. WWL rises from VR through PFD. |
| after the delay ED | PFD lets go of WWL and PTU lifts it to VDD. VR stays floating at the shared level. |
| the pulse | A 1->0 cell flips with its supply near 1.0 V. A 0->1 cell draws VR down through P2 until it flips, and the clamp NCL (an 8 um source follower from VDD) holds VR up when a whole word writes 0->1. |
| WSEL falls | PTU lets go, WWL falls through NPD, then WS rises. The header restores VR and NCS empties PCS. |

The word line is taken to VDD in a second step because a word of 0->1 writes pulls
VR down by several hundred millivolts. A word line fed from VR for the whole pulse
sank with it and left 16 cells wrong at tt_27 and ss_m40 (attempts, below).

| device | W/L (um) | role |
|---|---|---|
| PH | 4.0/0.13 | header, VDD to VR, off during the write |
| PSW, NCS | 1.0/0.13, 0.3/0.13 | share switch and reset of the share node CS |
| PCS | 4.0/1.0 | share capacitor, a pMOS gate to VDD |
| NCL | 8.0/0.13 | clamp, source follower from VDD to VR |
| PFD, PTU, NPD | 1.0/0.13, 1.0/0.13, 1.5/0.13 | word line from VR, from VDD, and to ground (NPD 0.4/0.13 before the write's hold was shortened) |
| ND1, ND2 | 0.15/0.5 | the delay ED of the hand-over from PFD to PTU |

The level is set by a ratio of capacitances, so it moves little with the corner.
Each cell of the pair adds to VR the junctions of P1 and P2, the node of whichever
inverter output is high, and its share of the rail. The NWell of the pair
(8 islands of 4.65 by 3.28 um) adds its junction, which extraction leaves out, so
every bench of the pair includes it as the kit diode `ddnwpsub` scaled to that area,
an approximation of its capacitance and leakage (design review WA5).

## How wtrip uses the level

benches/wtrip.sp first writes the row pair with the switch at transistor level and
measures the highest VR between WWL reaching 90 % of VDD and the end of the pulse.
The pair writes one cell 1->0 while the other 31 cells keep a 0, the pattern that
leaves VR highest. The bisection of the WWL level then holds the cell under test at
that level for the pulse. The pair is dropped from the netlist for the bisection
runs (an `.if` on a parameter), because its hundred-odd devices would make each of
the 22 runs ten times dearer, and it is placed after the cell so that the cell's mismatch
draws are the same in both. The deck prints the level as `assist_level_v`, and
project rows assist_level and assist_level_mc_worst hold it to at most 1.05 V, the
level that the sizing equations assume (spec/za8t.toml).

The window starts while VR may still be settling, so the figure is the top of the
collapse's tail where the word line rises fast. On the schematic cell the word line
is lighter and reaches 90 % about 0.3 ns before VR has settled: `conserve bench wtrip
--corner ss_m40` at commit 29820c4 prints 1.089 V on build/netlist against 1.020 V on
build/extracted, and VR settles at 1.000 V and 0.998 V in the two runs. The schematic
level lies above 1.05 V at all six ss and sf corners (1.080 V at sf_m40 to 1.095 V at
ss_125). Sign-off runs the extracted cell, where the row is met, but the sizing runs
the schematic and so holds its candidates about 0.07 V higher than sign-off does.

## The chosen design after extraction

`signoff run signoff/za16x16.toml -j 2` at commit 4de9a40 ran every row on the extracted
cells (R and C) and ended SIGNOFF OPEN, with only the tile rows that are not built yet
failing. DRC, LVS and PEX pass for both cells, and the planted fault n4_narrow is caught.
za8t measures 11.275 um2 against ref6t's 8.7292 um2, a ratio of 1.292 (goal at most 1.3).

| device | P1 | N1 | P2 | N2 | N3 | N4 | RA | RB |
|---|---|---|---|---|---|---|---|---|
| w/l (um) | 0.15/0.13 | 0.4/0.5 | 0.15/0.13 | 0.305/0.13 | 0.305/0.13 | 0.35/0.4 | 0.15/0.13 | 0.15/0.13 |

Each row holds 40 samples (signoff's seeds 1 to 40) at its two worst corners of the
15-corner run. The margin is the distance of the worst corner's nominal figure to the
limit over the sigma of the samples there (Margins in mismatch sigma gives the whole table).

| row | worst corner, nominal | sigma there | margin | worst sample | limit |
|---|---|---|---|---|---|
| hold_snm | ff_125, 383.7 mV | 10.6 mV | +19.2 | 359.1 mV (ff_125, 38) | at least 180 mV |
| read_snm | fs_125, 69.8 mV | 17.0 mV | +4.11 | 35.3 mV (fs_125, 6) | above 0 |
| write_trip_0to1 | sf_m40, 0.807 V | 17.3 mV | +5.36 | 0.852 V (sf_125, 36) | at most 0.9 V |
| write_trip_1to0 | ss_m40, 0.843 V | 16.0 mV | +3.59 | 0.882 V (ss_m40, 9) | at most 0.9 V |
| retention | fs_125, 0.28 V | 16.8 mV | +16.1 | 0.32 V (fs_125, 38) | at most 0.55 V |
| assist_level | ss_m40, 1.020 V | 6.5 mV | +4.65 | 1.036 V (ss_m40, 18) | at most 1.05 V |

The same run measured the row pair on benches rowpair and rdaw, with 32 extracted cells
and the NWell diode, at the 15 corners.

| figure | range over the 15 corners | worst corner |
|---|---|---|
| VR during the pulse, worst pattern (wtrip) | 1.000 to 1.020 V | ss_m40 |
| lowest VR, a word of 0->1 writes | 0.540 to 0.678 V | ss_m40 |
| recovery to within 20 mV of VDD after WWL falls | 0.32 to 0.64 ns | ss_125 |
| cells of the pair in a wrong state after four write patterns | 0 | |
| cells changed by reads of rows 0 and 1 from 0.7 ns after the write | 0, and 0 in 40 samples at tt_27 | |
| standby current of one row pair | 0.49 nA to 669 nA | ff_125 |

A read may start 0.7 ns after WWL falls. At ss_125 the pair needs 0.64 ns to come back
within 20 mV, so an earlier read would see a lowered supply (design review WA2).

The design holds on these benches with the schematic row pair. Its layout belongs to the
tile's row periphery and is not drawn yet, so the row pair's own parasitics are not in
these figures.

## The accepted cell

`conserve size cell --vdd 1.2 --spec spec/za8t.toml` at commit 47550ed, run twice
into two clones (byte-equal output, 1043 ngspice runs and 2022 s each on 2
processes), wrote a za8t of 10.728 um2, a ratio of 1.229 against c10_c2's 1.292. It
was accepted with `make accept`.

| device | P1 | N1 | P2 | N2 | N3 | N4 | RA | RB |
|---|---|---|---|---|---|---|---|---|
| w/l (um) | 0.15/0.13 | 0.31/0.355 | 0.15/0.13 | 0.215/0.13 | 0.215/0.13 | 0.395/0.42 | 0.15/0.13 | 0.195/0.13 |

`signoff run signoff/za16x16.toml -j 6` in a clone of commit 47550ed with these sizes
accepted ran every row on the extracted cells and ended SIGNOFF OPEN with the same
failing rows as before, the tile rows that are not built. DRC, LVS and PEX pass, and
n4_narrow (its patch now narrows N4 from 0.395 to 0.15 um) is caught.

| row | worst corner, nominal | sigma there | margin | worst sample |
|---|---|---|---|---|
| hold_snm | ff_125, 375.9 mV | 8.96 mV | +21.9 | 353.4 mV (ff_125, 11) |
| read_snm | fs_125, 55.2 mV | 14.4 mV | +3.84 | 30.9 mV (fs_125, 5) |
| write_trip_0to1 | sf_m40, 0.768 V | 16.3 mV | +8.14 | 0.802 V (sf_125, 3) |
| write_trip_1to0 | ss_m40, 0.840 V | 18.7 mV | +3.20 | 0.875 V (ss_m40, 18) |
| retention | fs_125, 0.27 V | 19.9 mV | +14.0 | 0.32 V (fs_125, 38) |
| assist_level | ss_m40, 0.999 V | 7.1 mV | +7.23 | 1.016 V (ss_m40, 18) |

On the row-pair benches the 15 corners give no cell lost, a floor of 0.550 V
(ss_m40), a recovery of 0.28 to 0.67 ns (worst ss_125, 0.668 ns against 0.7 ns),
a standby of 0.33 to 567 nA (ff_125), and no cell changed by the reads after a
write, nor in the 40 samples at tt_27. The read and write_trip_1to0 margins are
smaller than c10_c2's (+4.11 and +3.59 sigma) but above 3 sigma, and the recovery
has 32 ps left at ss_125. The NWell of sizes/periphery.json is still the one drawn
for c10_c2 (2.64 um wide a cell against 2.51 um now). The larger junction raises
the level, slows the recovery and adds leakage, so every figure above errs on the
safe side. It was kept because the sizes' predicted write trips were made with it.

The energy stand-in on the accepted cell's extracted netlist (`conserve bench
energy_standin --corner tt_27,ff_125 --assist recycle --values` in the same clone)
gives zero_ratio 0.449 at tt_27 and 0.534 at ff_125, against 0.467 and 0.559 for
c10_c2. The other 13 corners were not run with this cell.

The sections below give the figures of c10_c2, with which the write was chosen.

## The write's hold

A write ends when WSEL falls. The row pair then pulls WWL down through NPD, and only
after WWL has fallen may the column restore WZ (BLB) to VDD. A WZ that rises while WWL
is still high drives QB back up through N4 and writes the fresh 1 back to 0 (design
review C1). We call the time from WSEL falling through half supply to WWL0 falling
through half supply the write's hold. Bench whold measures it on the row pair with 32
extracted cells and the NWell diode, for a word of 0->1 writes and a word of 1->0
writes, and prints the longer as `hold_ps`. WZ stays low to the end of the run,
because its rise couples into WWL through the 16 N4 gates and would stretch the figure
it is meant to bound.

Until now rowpair and rdaw restored WZ a fixed 0.5 ns after WSEL fell. At ss_125 WWL0
crossed half supply 578 ps after WSEL, so a restore at 0.5 ns came while WWL was high,
and under mismatch rdaw lost fresh 1s (`conserve bench rdaw --corner ss_125 --samples 20
--seed 1 --netlist build/extracted` at commit 741f35a: 4, 1, 1, 16, 4 and 5 cells of
row 0 lost in 6 of 20 samples).

### Shortening it

At ss_125 the old chain took 77 ps from WSEL_IN to WSEL0, 180 ps to EN and 252 ps to
ENB, which turns NPD on. WWL reached half supply another 326 ps later, because NPD
(0.4/0.13 um) pulled against PTU, whose gate GT = NAND(EN, ED) released only as EN
fell, and against a word line of about 40 fF.

The word line's load was measured by ramping WWL of 16 extracted za8t from an ideal
source and integrating its current (a probe deck at ss_125, not committed). With WZ
low, as at the end of a write of 1, it is 42.8 fF on the rise and 38.1 fF on the fall;
with WZ high it is 22.3 fF. By hand, 16 N4 gates of 0.395 by 0.42 um at Cox = 15.4
fF/um2 (toxo 2.24 nm in the kit's sg13g2_moslv_parm.lib) give 40.9 fF in inversion,
plus about 5.6 fF of overlap, which agrees with the WZ-low figure to within the
inversion-layer and poly depletion loss.

Two changes bring the hold down:

| device | before | after | why |
|---|---|---|---|
| PTU's gate GT | NAND(EN, ED) | NAND(WSEL, ED) | PTU lets go one gate before NPD pulls, so NPD never fights it |
| NPD (wwl_n) | 0.4/0.13 um | 1.5/0.13 um | sized for the 40 fF line, ENB to WWL at half supply falls from 326 to 101 ps at ss_125 |
| PEI (en_p) | 0.3/0.13 um | 0.6/0.13 um | drives NPD's larger gate |

The logic is unchanged, because ED goes high only after EN has risen, and EN follows
WSEL. These runs of whold at ss_125 were made on variants of sizes/periphery.json
written by a probe script outside the repository:

| variant | hold at ss_125 |
|---|---|
| before | 578.5 ps |
| GT from WSEL alone | 568 ps |
| NPD 1.0, PEI 0.6, GT from EN | 381 ps |
| NPD 1.0, PEI 0.6, GT from WSEL | 371 ps |
| NPD 1.2, PEI 0.6, GT from WSEL | 356.7 ps |
| NPD 1.5, PEI 0.6, GT from WSEL (chosen) | 344.2 ps |
| the chosen one with nor_n 0.3 | 345.1 ps |
| NPD 2.0, PEI 0.6, NEI 0.45, GT from WSEL | 342.8 ps |
| NPD 1.5, PEI 0.9, GT from WSEL | 334.0 ps |
| NPD 2.0, PEI 0.9, GT from WSEL | 323.0 ps |

Past 1.5 um a wider NPD buys little, and each extra micron adds drain capacitance to
the word line and gate capacitance to ENB in every write, so we stopped there.

### The hold at the corners

`conserve bench whold --corner ff,ss,fs,sf,tt --netlist build/extracted`, with this
commit's deck on the periphery of commit 741f35a (before) and of this commit (after):

| corner | before | after | corner | before | after |
|---|---|---|---|---|---|
| ff_m40 | 354.4 ps | 218.3 ps | fs_m40 | 415.0 ps | 261.8 ps |
| ff_27 | 364.9 ps | 223.5 ps | fs_27 | 428.1 ps | 269.9 ps |
| ff_125 | 390.0 ps | 233.6 ps | fs_125 | 455.0 ps | 282.1 ps |
| ss_m40 | 532.5 ps | 320.0 ps | sf_m40 | 454.6 ps | 264.1 ps |
| ss_27 | 549.0 ps | 330.6 ps | sf_27 | 466.0 ps | 271.1 ps |
| ss_125 | 578.5 ps | 344.2 ps | sf_125 | 492.0 ps | 282.8 ps |
| tt_m40 | 430.3 ps | 260.3 ps | tt_125 | 468.1 ps | 280.1 ps |
| tt_27 | 441.9 ps | 268.2 ps | | | |

After the change the word of 0->1 writes sets the hold at every corner, 20 to 30 ps
above the word of 1->0 writes. Before it, at ss_125, the word of 1->0 writes took 443 ps. Under mismatch (`conserve bench whold --corner
ss_125,ss_27 --samples 40 --seed 0 --netlist build/extracted`, signoff's seeds 1 to 40):

| corner | mean | sigma | worst sample |
|---|---|---|---|
| ss_125 | 343.2 ps | 6.44 ps | 359.6 ps (sample 3) |
| ss_27 | 329.7 ps | 6.46 ps | 347.2 ps (sample 3) |

The published hold is the worst sample plus 100 ps, rounded up to 5 ps: 460 ps. It
is written once, as `hold_ps` in spec/za8t.toml [write], and `conserve bench-params`
turns it into `t_hold` for the benches. rowpair and rdaw start the rise of WZ exactly
t_hold after WSEL's half-supply crossing. Project row write_hold holds the 15 corners
to at most 460 ps and write_hold_mc_worst the 80 samples at ss_125 and ss_27, and
read_after_write_mc_worst samples rdaw 40 times at ss_125.

### How late WZ may come

tests/test_write_hold.py writes a word of 0->1 on the row pair at ss_125
(tests/cases/wz_restore.sp, schematic za8t, committed periphery) and bisects the time
from WSEL's half-supply crossing to the start of WZ's rise, to 5 ps. The latest restore
that still loses the word is 237.2 ps. The test then checks that a restore 5 ps before the edge loses
the word and one at the published 460 ps keeps it. The same deck on the extracted
cells, run through `conserve.sim.run_point` from a probe script, lost all 16 cells at
237.5 ps and none at 240.6 ps. The published hold therefore leaves about 220 ps over
the edge at nominal ss_125. The edge lies about 100 ps before WWL0 reaches half supply
(344 ps), so a WZ that rises while WWL is still on its way down can be survived, but
not one that rises while WWL is high.

### rdaw's cost

rdaw aligns its read word lines on WWL0's fall and on the read drivers' own delays,
which it measures in one transient and takes out of the next. Before, it required all
four edges within 5 ps in total of their timing, which took three transients almost
everywhere. It now accepts a run when each edge lies on the harder side of its timing
by 0 to 20 ps (RWL0 and RWL1 early, both reads long) and aims at the middle of that
window, so the second transient nearly always counts. It also runs with KLU, which
gives the same figures in about four fifths of the time. On the new periphery at
ss_125 with 20 samples (seed 1, extracted cells):

| deck | transients a run | CPU a run | workers |
|---|---|---|---|
| commit 741f35a | 3 in all 20 | 15.9 s | 8 |
| this commit | 2 in all 20 | 11.1 s | 6 |

The CPU is the user time of `conserve bench rdaw` over the 20 runs. No cell was lost
or changed in any of the 40 runs. Single ngspice runs on the extracted cells, timed
one after another on the idle machine, give whold at ss_125 6.5 s with KLU and 7.8 s
without, and wtrip at tt_27 11.6 to 11.9 s with the row pair's 32 cells drawn as
instances of their own, against 4.8 to 4.9 s with m= (next section). KLU does not
speed wtrip up, so wtrip runs without it.

### Sign-off with the new row pair

`.ci/run` on a clean clone of commit 8b3d89e ran `signoff run signoff/za16x16.toml`
whole, with the same open rows as before (the tile rows not built yet). The row-pair
rows on the extracted cells:

| row | range over the 15 corners | worst | margin |
|---|---|---|---|
| write_hold | 218.3 to 344.2 ps | ss_125 | +17.98 sigma (6.44 ps), worst sample 359.6 ps |
| assist_level | 0.959 to 0.986 V | ff_125 | +30.4 sigma at ff_125, worst sample 0.998 V at ss_m40 |
| assist_floor | 0.553 to 0.686 V | sf_m40 | stretch |
| assist_recovery | 0.346 to 0.596 ns | ss_125 | 104 ps inside 0.7 ns |
| assist_leakage | 0.35 to 568 nA | ff_125 | stretch |
| assist_flips | 0 | | |
| read_after_write | 0, and 0 in 40 samples at tt_27 and 40 at ss_125 | | |

write_trip_1to0 fell from 0.840 V to 0.837 V at ss_m40 and write_trip_0to1 from 0.768
V to 0.758 V at sf_m40, because the switch now holds the cell about 14 mV lower. The
whole table is in Margins in mismatch sigma.

### wtrip's row pair without m=

wtrip's row pair held its 15 unwritten cells and the 16 cells of the other row as two
instances with m=15 and m=16. ngspice can drop m= on a subcircuit, so they are now 31
instances. `conserve bench wtrip --corner ss_m40,tt_27 --netlist build/extracted` on the
periphery of commit 741f35a gives the same assist_level before and after: 0.9965 V at
ss_m40 and 0.9805 V at tt_27. The two runs took 13.8 s of CPU before and 29.3 s after.
On the new periphery the level is 0.9823 V at ss_m40 and 0.9681 V at tt_27.

## Energy

The energy stand-in (`conserve bench energy_standin --assist recycle`) builds both 16x16
tiles around the extracted cells with the periphery of sizes/periphery.json and the row
pairs of the chosen design, and writes a word into row 0. zero_ratio is the ZA tile's
1->0 and 0->0 write energies over the 6T tile's. The run below is `conserve bench
energy_standin --corner ff,ss,fs,sf,tt --assist recycle --jobs 6 --values` at commit
f065d52 (the cells and periphery of the chosen design), with a 20 ps step.
The figures of this section were made with the row pair as it was before the write's
hold was shortened (NPD 0.4 um, PEI 0.3 um, PTU's gate from EN) and with the stand-in's
own precharge hold of 0.5 ns, not the published 460 ps.

| corner | ZA 1->0, fJ | ZA 0->0 | 6T 1->0 | 6T 0->0 | zero_ratio |
|---|---|---|---|---|---|
| ff_m40 | 439.8 | 338.8 | 887.0 | 764.4 | 0.471 |
| ff_27 | 447.9 | 344.3 | 893.6 | 773.0 | 0.475 |
| ff_125 | 547.3 | 438.2 | 941.5 | 821.4 | 0.559 |
| ss_m40 | 410.0 | 316.0 | 867.0 | 710.8 | 0.460 |
| ss_27 | 412.9 | 318.4 | 864.0 | 715.9 | 0.463 |
| ss_125 | 424.3 | 327.5 | 876.2 | 731.4 | 0.468 |
| fs_m40 | 423.8 | 324.4 | 872.6 | 740.8 | 0.464 |
| fs_27 | 428.8 | 328.1 | 874.5 | 747.0 | 0.467 |
| fs_125 | 469.9 | 365.7 | 895.7 | 769.7 | 0.502 |
| sf_m40 | 422.6 | 329.5 | 881.6 | 735.4 | 0.465 |
| sf_27 | 426.9 | 332.2 | 883.8 | 742.4 | 0.467 |
| sf_125 | 454.0 | 354.3 | 905.4 | 766.8 | 0.483 |
| tt_m40 | 423.0 | 326.8 | 876.2 | 738.0 | 0.465 |
| tt_27 | 427.6 | 329.8 | 877.8 | 744.7 | 0.467 |
| tt_125 | 455.9 | 354.1 | 897.6 | 766.6 | 0.487 |

zero_ratio is 0.467 at tt_27 and worst at ff_125, 0.559, against a limit of 0.3. The hot
corners are worse because every ZA cell takes its supply through its pair's switch, so
the tile's standby current in the 8.4 ns window counts in the ZA rows. At ff_125 one
pair draws 669 nA in standby, of which 476 nA is its 32 cells and NWell and 193 nA the
switch and drivers. The ammeters of the stand-in split each write by part.

| tt_27, fJ | pull-up | control | rows | columns | total |
|---|---|---|---|---|---|
| ZA, 1->0 | 62.8 | 114.7 | 229.9 | 20.1 | 427.6 |
| ZA, 0->0 | 0.1 | 114.8 | 194.8 | 20.1 | 329.8 |
| 6T, 1->0 | 429.7 | 179.4 | 50.8 | 169.4 | 877.8 (48.4 in the cells) |
| 6T, 0->0 | 361.9 | 171.3 | 49.8 | 162.0 | 744.7 |

The rows are the ZA tile's largest part. `conserve bench rowpair_split` runs one row
pair with its 32 extracted cells and the NWell diode and puts each part of rowpair_za
on its own ammeter: the header, the clamp, PTU, the WS drivers, the share capacitor's
plate and the remaining logic. Series sources on PFD and PSW measure the charge that
VR gives to the word line and to the share capacitor. At tt_27 (`conserve bench
rowpair_split --corner ff,ss,fs,sf,tt --jobs 2`, same commit):

| tt_27, fJ | total | header | WS | logic | PTU | clamp | of the header: share | of the header: WWL |
|---|---|---|---|---|---|---|---|---|
| 0->0 word | 193.7 | 84.6 | 51.3 | 51.4 | 6.4 | 0.0 | 53.0 | 31.5 |
| 1->0 word | 229.5 | 122.3 | 51.7 | 51.5 | 2.1 | 1.8 | 50.2 | 30.1 |

A 0->0 write of the chosen design spends 53 fJ on the assist itself (the share
capacitor's charge, which the header puts back into VR), 51 fJ on WS, 38 fJ on the
word line, and 51 fJ in the row pair's gates. In a 1->0 word the flipping cells draw
another 42 fJ from VR. The split's total of 193.7 fJ agrees with the stand-in's rows
part of 194.8 fJ at tt_27, the difference being the standby of the other seven pairs.
Over the 15 corners the split's 0->0 total lies between 186.4 fJ (ss_m40) and 206.8 fJ
(ff_125), and the share between 49.2 and 57.9 fJ.

Two figures are checked against a hand calculation. The 6T pull-up's share of a 0->0
write (361.9 fJ) is 1.21 times 16 x C_BL x VDD^2 = 299.2 fJ, with C_BL = 12.99 fF
measured by the stand-in's own bitline run; the pull-up also charges its own drains and
the equaliser, so a factor a little above 1 is what we expect. The WS part of the
split (51.3 fJ) is 1.07 times C_WS x VDD^2 = 48.1 fJ, with C_WS = 33.4 fF from a ramp on
the WS line of 16 extracted cells. That ramp is the one of tests/test_rowsplit.py, run
once on build/extracted for this study; the test itself runs on the schematic cell,
because pytest runs before extraction, and there gives 14.0 fJ against 1.15 times
C_WS x VDD^2 with C_WS = 8.45 fF. The drawn WS line thus adds 25 fF to the 8.45 fF of
the 16 N3 gates, and 0.94 fF a cell of it is the coupling to the adjacent RWL.

### Attempts at the energy

Each attempt changes one thing against the chosen design and runs the stand-in at
tt_27 and ff_125, at commit f065d52. The runs called the stand-in's sweep, which `conserve
bench energy_standin --corner tt_27,ff_125 --assist recycle --sizes FILE` also calls, in
a run folder of their own; E3 used `--assist none` with sizes/periphery.json. The sizes
files are kept in study/energy.

| attempt | ZA 1->0 + 0->0, tt_27 | 6T, tt_27 | zero_ratio tt_27 | zero_ratio ff_125 |
|---|---|---|---|---|
| chosen design | 757.4 | 1622.4 | 0.467 | 0.559 |
| E1: the shared control buffers, column gates, pull-up, write drivers and 6T row driver at about half width (e1_lean_periphery.json) | 625.7 | 1273.4 | 0.491 | 0.619 |
| E2: the row pair's logic gates at the smallest width (e2_lean_rowpair.json) | 735.8 | 1622.4 | 0.454 | 0.545 |
| E3: no assist, header always on, the row driver rowdrv_za (`--assist none`) | 666.6 | 1622.4 | 0.411 | 0.495 |

Earlier stand-in runs of this study, on the periphery of commit bc630a8, give the other
forms of the assist: 0.386 to 0.450 over the 15 corners with no assist (worst ff_125),
0.56 to 1.36 with the ideal held 0.9 V, and 0.300 at tt_27 for a row whose word line took
its whole charge from the floated supply, from a run that ended with 32 cells wrong
after its 0->1 writes, the fault that ruled that form out.

E1 lowers both tiles, but the 6T tile gains more because its control and drivers do
more work in a write, so the ratio rises. E2 saves 11 fJ a write. E3 is not a working
design, because without the assist the cell misses write_trip_1to0 at the slow
corners; it bounds what any assist could reach on this periphery.

The floor of a ZA zero write on this periphery follows from the split. Whatever the
assist, each write swings WS (51.3 fJ) and the word line (37.9 fJ) and pays the control
buffers (114.8 fJ) and column logic (20.1 fJ). A 1->0 write adds the pull-up's restore
of BLB (62.8 fJ) and the flipping cells' draw (42.0 fJ). At tt_27 these come to 553 fJ
for the two writes, a ratio of 0.341, with a free assist and no row logic at all. The
limit of 0.3 is therefore out of reach with this cell and this periphery, and the row
stays on the pending list with its best figure, 0.449 at tt_27 with the accepted cell
(section The accepted cell), 0.454 with attempt E2 and 0.467 for c10_c2. The levers left are the cell's layout and the row pair's standby at the
hot corners, and neither closes the gap by itself. A WS line with no wiring at all
(14.0 fJ a write, as on the schematic cell) would save 37 fJ a write and take the
ratio of the chosen design to 0.421; only together with a free assist and row logic
that costs nothing would the floor fall to 0.295, just under the limit.

## Cost of the tile benches

The pulse width sets the cost of the tile benches that write (design review WA4). The
estimate below uses the extracted-cell, KLU figures of the Simulation budget (write
4.31 s a simulated ns, read 7.02 s/ns, 7.5 s of setup, a periphery factor of 1.2) and
its run counts, with a write lasting 1.75 ns plus the pulse. It is a calculation from
those figures, not a run.

| pulse | swing and access | energy | sequence | march | total CPU-minutes | on 2 cores |
|---|---|---|---|---|---|---|
| 2 ns | 96.2 | 76.7 | 11.9 | 52.5 | 237 | 119 min |
| 3 ns | 96.2 | 93.3 | 14.5 | 66.3 | 270 | 135 min |
| 5 ns (chosen) | 96.2 | 126.4 | 19.7 | 93.8 | 336 | 168 min |
| 8 ns | 96.2 | 176.2 | 27.5 | 135.2 | 435 | 218 min |

A 3 ns pulse saves 66 CPU-minutes against 5 ns and also meets the cell rows (attempt
v10p3a below), but needs N4 0.5/0.45. None of the choices fits the CI budget with the
tile benches as planned, so the tile decks must be shortened as the budget document
describes before step 4. We kept 5 ns because its cell was signed off; the 3 ns cell is
the first lever to try when the tile benches are built.

## conserve size cell

`conserve size cell --vdd 1.2 --spec spec/za8t.toml` now also runs each candidate
that meets every guarded target at the corners through 40 samples at each row's two
worst corners, and asks for every sample within the limit and a margin of 3 sigma
(spec/za8t.toml, corners.mc_worst and mc_guard_sigma). Run at commit 89c3cd4 (1237
ngspice runs, 3150 s on 2 processes), it did not reproduce c10_c2. Its equations steer
to a long P1 and a short N1, and its grid around that answer does not reach the short
P1 and long N1 that the size map found. Its best candidate (P1 0.15/0.2, N1 0.3/0.2,
N4 0.39/0.5, N2 = N3 0.31/0.13, 10.03 um2) meets every guarded target at the corners
but not under mismatch: read_snm +2.57 sigma at ff_125 and write_trip_1to0 +2.29
sigma at ss_m40. It was written marked unmet and was not accepted.

The grid was then replaced by an optuna refinement with a 3 sigma guard (Sizing
study, section optuna refinement). At commit 47550ed that tool did not return c10_c2
either, but a smaller cell of the same kind (short P1, a longer N1 than its answer),
which holds every row after extraction and is now accepted (section The accepted
cell). The stand-in needs extracted cells of each candidate, so the sizing ranks
trials of equal area by an energy estimate from the sizes instead (Sizing study,
section The zero-write energy term).

## Forms of the assist that were tried

The first figures came from schematic decks of the row pair (16 extracted cells on
each row, the committed sizes of the time, N4 0.385/0.4) at tt_27, ss_m40, ff_125,
sf_m40 and fs_125, writing a whole word either 1->0 or 0->1. They were made in
/tmp during the study and are not kept; the benches rowpair and rdaw now repeat
the same cases.

| form | what was seen | result |
|---|---|---|
| cell supply held at 0.9 V by an ideal source (the adopted write) | zero_ratio 0.56 to 1.36 on the energy stand-in, because the held source draws current through N4 and P2 for the whole pulse; under mismatch write_trip_1to0 reaches 0.932 V at ss_m40 and a stored 1 flips on read at ff_125 (sign-off at commit 577f82c) | rejected |
| inverter A's supply alone at 0.9 V | P2 keeps its source at VDD while its gate sits at 0.9 V and lifts the floating QB: write_trip_0to1 fails at 8 of 15 corners (1.025 V at sf_125) and a stored 1 is lost at ff_125 with WWL at 0 V | rejected |
| no assist, longer devices (v12a, N4 0.5/0.5, area ratio 1.297) | write_trip_1to0 0.904 V at sf_m40 without mismatch, 46 of 400 samples past a limit | rejected |
| floated row, WWL fed from VR for the whole pulse | VR falls to 0.95 V in a 1->0 word at no energy beyond the word line's own, but a 0->1 word draws VR to 0.2 V and 16 cells end wrong at tt_27 and ss_m40 | rejected |
| floated row, WWL from VR then from VDD, no clamp | WWL reaches 1.21 V, but VR falls to 0.10 V at sf_m40 and 0.22 V at ss_m40 in a 0->1 word, and 16 cells end wrong there | rejected |
| as above with a 4 um clamp | no cell lost, but with one cell written 1->0 among 31 kept cells VR stays at 1.14 V, and write_trip_1to0 is 0.936 V at ss_m40 | rejected |
| as above with the share capacitor (chosen) | VR at 1.00 to 1.04 V in the worst pattern at the 15 corners, no cell lost | chosen |

The level of a floated row is set by the capacitance that takes VR's charge. The word
line alone takes too little: its 16 N4 gates and wire lower VR by only 60 mV, and the
0.95 V seen in a word of 1->0 writes comes from the flipping cells, which the worst
pattern does not have. The share capacitor makes the level independent of the data.

## Cell attempts

Each attempt changes one thing against the chosen design or the earlier adopted one.
The cell figures are schematic runs with 40 samples (seed 1) at each row's two worst
corners, made with `conserve bench NAME --corner C1,C2 --samples 40 --seed 1` in a
clone at commit bc630a8 with the attempt's sizes and held level. Each cell of the table
gives the 15-corner nominal worst, its corner and the margin in sigma of the samples
there. The sign-off's own figures for the chosen design, after extraction, are in the
section on the chosen design above.

| attempt | area (ratio) | read SNM | write_trip_0to1 | write_trip_1to0 | samples past a limit | result |
|---|---|---|---|---|---|---|
| held 0.9 V, committed sizes (issue 7 sign-off, extracted) | 10.112 (1.158) | 42.1 mV ff_125, +1.99 | 0.721 V sf_m40, +10.3 | 0.889 V ss_m40, +0.55 | 15 of 80 (1->0), 1 of 80 (read) | fails under mismatch, and the held source draws current through N4 and P2 (WA1) |
| no assist, longer devices (v12a, 5 ns) | 11.324 (1.297) | 62.9 mV fs_125, +3.66 | 0.872 V sf_125, +1.47 | 0.904 V sf_m40, -0.29 | 46 of 400 | fails without mismatch |
| inverter A's supply alone at 0.9 V (committed sizes) | 10.112 (1.158) | | 1.025 V sf_125 | | | fails at 8 of 15 corners: P2 keeps its source at VDD while its gate sits at 0.9 V and lifts QB, so a stored 1 is lost at ff_125 with WWL at 0 V |
| c10_c2, held 0.98 V (the chosen cell) | 11.275 (1.292) | 69.7 mV fs_125, +4.04 | 0.792 V sf_m40, +5.69 | 0.819 V sf_m40, +5.94 | 0 | met |
| c10_c2, held 0.95 V | 11.275 (1.292) | 69.7 mV fs_125, +4.04 | 0.773 V sf_m40, +6.60 | 0.805 V ss_m40, +7.19 | 0 | met |
| c10_c2 with N2 = N3 0.35/0.13 | 11.275 (1.292) | 86.4 mV fs_125, +5.20 | 0.792 V, +5.69 | 0.820 V sf_m40, +5.83 | 0 | met, 15 % more gate on WS |
| c10_c2 with N2 = N3 0.5/0.13 (like a16) | 11.623 (1.332) | 104.5 mV, +5.03 | 0.792 V, +5.70 | 0.826 V, +5.45 | 0 | over the area goal |
| 3 ns pulse (v10p3a, 1.0 V) | 11.324 (1.297) | 62.9 mV, +3.66 | 0.732 V, +10.95 | 0.836 V ss_m40, +5.57 | 0 | met, with N4 0.5/0.45 |
| 8 ns pulse (v10p8a, 1.0 V) | 11.194 (1.282) | 63.0 mV, +3.69 | 0.827 V sf_m40, +3.38 | 0.832 V ss_m40, +4.34 | 0 | met; drv did not converge at ff_m40 |

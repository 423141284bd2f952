# Simulation budget

CI must finish in at most 60 minutes on a clean clone, and we aim for 45 minutes pinned
to 2 cores (the architecture, section 9, and design review DR5). The later of the two
pinned CI runs recorded here (commit 95e7e56, the write study) took 45.9 minutes, inside the
60-minute bound and just over the 45-minute aim. Nearly all of it is the sign-off's spec
check. The tile benches are not in CI yet. Measured on a stand-in array, they alone
need 60 to 118 minutes on 2 cores with the KLU solver, so they do not fit. This is raised
for the closing note before layout work, as the architecture, section 9, requires.

## CI runs

Each run is `.ci/run` on a clean clone with an empty HOME and shared/ beside it, pinned
to two of the machine's 8 cores (the first with `taskset -c 0,1 bash .ci/run`). The other
six cores were shared with other work. Stage times are the lines that `.ci/run` prints
(`ci: stage NAME took N s`). Commit af9fc80 adds the planted fault n4_narrow, for which
signoff copies the project, applies tests/faults/n4_narrow.patch, runs
`make -B netlists layouts` and simulates the row write_trip_0to1.

| stage | what runs | commit 57b429b | commit af9fc80 | commit 791b369 | commit 95e7e56 |
|---|---|---|---|---|---|
| tools | checks that ngspice, Magic, Netgen, KLayout, signoff and the kit are there | 0 s | not recorded | 0 s | 1 s |
| setup | `make setup`, the venv and `pip install -e .` (numpy, scipy, optuna, jinja2, spicelib, laygo2, klayout, click, pytest) | 26 s | 35 s | 33 s | 37 s |
| test | `make test`, pytest | 15 s (190 tests) | 21 s | 18 s (212 tests) | 71 s (277 tests) |
| build | `make all`, both netlists, both GDS and the write-pulse parameters | 1 s | 0 s | 1 s | 1 s |
| signoff | `signoff run signoff/za16x16.toml`, which runs lock, DRC, LVS, PEX, spec and goals | 488 s | 564 s (faults check 24 s) | 1187 s (spec 1156 s, faults 30 s) | 2644 s |
| margins | `make margins`, the margins in mismatch sigma | | | 0 s | 0 s |
| **total** | | **530 s (8.8 min)** | **621 s (10.4 min)**, SIGNOFF OPEN | **1239 s (20.7 min)**, SIGNOFF OPEN | **2754 s (45.9 min)**, SIGNOFF OPEN |

Commit 791b369 (issue 7) adds 40-sample mismatch rows at each cell row's two worst corners, five for
za8t and four stretch rows for ref6t. The whole sign-off run took 18.7 CPU-minutes at 6c5e0d9 and
29.1 with the new rows (user time of `time signoff run signoff/za16x16.toml -j 8`, unpinned). The
pinned run shared the machine with three other jobs on the other six cores.

Commit 95e7e56 (the write study) runs the row pair's switch inside wtrip (one write of the pair
before each search), adds the benches rowpair and rdaw at the 15 corners and rdaw's 40
samples at tt_27, and samples assist_level at ss_27 as well. The CI run was pinned to
cores 6 and 7 while a sign-off run used cores 0 and 1 and helpers' runs used the others.
The spec check of `signoff run signoff/za16x16.toml -j 2` at commit 4de9a40 took 2535 s.
A wtrip run costs about 4 s of CPU at tt_27 on the schematic (3 s before the switch), a
rowpair run 23 s and an rdaw run 20 s on the extracted cells (rdaw takes up to three
transients to align its reads).

The write's hold (write study, section The write's hold) adds bench whold at the 15
corners and on 40 samples at ss_125 and ss_27 (95 runs), and rdaw's 40 samples at ss_125.
It also draws wtrip's row pair as 32 instances of za8t where two of them carried m=15 and
m=16. Single ngspice runs on the extracted cells gave these user times (wtrip at tt_27
and whold at ss_125 timed one after another on the idle machine, rdaw at ss_125 sample
10001 while a 2-process re-size shared it):

| bench | runs | per run before | per run after |
|---|---|---|---|
| wtrip | 295 | 4.8 to 4.9 s (m= on the pair's cells) | 11.6 to 11.9 s (31 instances) |
| whold | 95 | (new) | 6.5 s with KLU, 7.8 s without |
| rdaw | 95 | 15.9 s (3 transients, the mean of a 20-sample sweep, write study) | 9 to 10 s (2 transients, KLU), 12.5 to 13 s without KLU |

KLU gives the same figures as the default solver on rdaw, whold and wtrip. It was kept
where it is faster and left out of wtrip, whose 22 single-cell search runs it slowed.
The whole `signoff run signoff/za16x16.toml` of this change, in a copy of the working
tree before it was committed, took 20.4 minutes and 133 CPU-minutes (spec check 1186 s)
while the re-size ran beside it. The cell-level sign-off thus takes more than the 80
CPU-minutes that the architecture's 300 leave beside the tile benches' 220, and wtrip's
row pair is the largest part of the growth.

`.ci/run` on a clean clone of commit 8b3d89e, unpinned on the idle 8-core machine with
an empty HOME, took 1026 s (17.1 minutes) and 115.3 CPU-minutes of user time: setup
28 s, test 120 s, build 1 s, signoff 877 s (spec check 850 s, faults 26 s), margins
0 s. That is 40 CPU-minutes more than the 75 measured before the tile work, and the
tile benches' 220 would bring the total to about 335 against the limit of 300.

Commit fba0f19 adds the planted fault worst_swap, whose build re-sizes za8t from the
committed sizes (`make resize accept && make -B netlists layouts`, 24 trials, 10
samples). `.ci/run` on a clean clone of it, unpinned on the idle machine, took 1832 s
(30.5 minutes) and 140.5 CPU-minutes: setup 24 s, test 123 s, build 1 s, signoff 1683 s
(spec check 853 s, faults 830 s for both faults), margins 1 s. The fault's re-size alone
took 349 ngspice runs, 829 s and 23.3 CPU-minutes on 2 processes in a clone where other
re-sizes shared the machine (sizing study, section 11). With the tile benches' 220
CPU-minutes the total would be about 360 against 300, so the cell-level stages have to
shrink before the tile benches land: wtrip's row pair, the worst_swap re-size and the
tests are the largest parts.

`.ci/run` on a clean clone of commit 3f85f74 (the write's hold, with rdaw under
mismatch at ss_125), unpinned on the 8-core machine with an empty HOME, took 32.1
minutes and 140.7 CPU-minutes of user time. Its stages were not timed apart.

In the run at 57b429b, DRC took 8 s, LVS and PEX 1 s each, and the spec check 488 s.
The spec check's time per bench comes from the run folders' file times
(build/signoff/za16x16/spec/BENCH/*, from the deck written to the last log written),
summed over each bench's runs while signoff's parallel runs shared the two cores.

| bench | runs (15 corners + 120 samples) | run time summed | per run |
|---|---|---|---|---|
| drv | 135 | 460 s | 3.4 s |
| wtrip | 135 | 348 s | 2.6 s |
| hold | 135 | 54 s | 0.40 s |
| read | 135 | 46 s | 0.34 s |
| leak (stretch) | 15 | 3 s | 0.21 s |
| hold6t, read6t, wtrip6t (stretch, ref6t) | 15 each | 5 s, 5 s, 24 s | 0.34, 0.34, 1.6 s |

The sense amplifier adds two benches. In a run of `signoff run signoff/za16x16.toml
--only spec` on the working tree of its change, timed the same way, offset took 40
runs (the samples at tt_27) and 322 s summed, 8.1 s a run, because each sample
bisects the input difference in 14 steps after checking both ends, 16 transients in
all. sensetime took 15 runs and 20 s. Its DRC, LVS and extraction add a few seconds. `make test` also extracts za8t once
(`signoff extract`, for the column bench's hand check), and `conserve size column`
(388 ngspice runs, 868 s on 2 processes) runs outside CI, as the cell sizing does.
Its periphery part, `conserve size column --rows 16 --bits 16 --from sizes`, took 524
ngspice runs and 611 s on 3 processes (216 runs for colza, 308 for col6t, with the
drawn check's layouts and `signoff extract` of each pick), also outside CI. In its
bench a 5 ns write on one column of 16 extracted cells took 5.5 s a run, and a word
of four columns 29.7 s (13.1 s with nothing switching), averaged over the 15 corners
from the run folders' file times of the earlier, schematic run, on the loaded
machine. The whole command took 912 ngspice runs and 1706 s on 2 processes, while a
CI run shared the machine.

drv spends its time in the butterfly scan over 66 supply levels and in its restore
transient. wtrip runs 24 transient writes of a 5 ns pulse.

These stages are not part of CI:

| stage | cost | how it was measured |
|---|---|---|
| sizing rebuild (`make sizes`) | 2022 s on 2 processes, 1043 ngspice runs, with 40 optuna trials and the mismatch check (commit 47550ed); the equations' answer alone takes about 15 minutes of Python | twice, the command's own count, on cores 0-1 and 2-3 at once, while a sign-off run used 2 to 7 for part of the time |
| sizing rebuild at commit 447a62d | about 6030 s on 2 processes and 99.9 and 98.7 CPU-minutes, 1043 ngspice runs | twice at once in two clones, while two more sizing runs used four other cores |
| planted faults of the tile (n3_bypass, poly_spacing) | not built | |
| tile benches | 60 to 118 min on 2 cores (estimate below) | stand-in array, below |

## Tile benches on a stand-in array

We measured the cost of simulating the 16x16 tile before the tile existed, on a stand-in
array built from the za8t schematic. The scripts are in tools/budget/ (then in
benches/standin/, committed in 2f21a84, f8469e6 and c3869a1, the last adding
`pair --split`). No commit is recorded for the runs themselves. Every run used
ngspice-45 with one thread (`set num_threads=1` in the run's `.spiceinit` and in the
deck) in its own folder (build/standin/runs/NAME/). The machine has 8 vCPUs (AMD EPYC
under KVM) and was shared with three other sessions' runs.

### The array

The array contains 16 rows x 16 columns of the za8t schematic, 2048 transistors, taken
from build/netlist/za8t.spice (`make netlists` with sizes/za8t.json as committed in the
Skeleton commit, 39395b4). Each column has a pull-up pair with an equaliser and one write
NMOS, 64 kit transistors in all. Ideal sources drive every wordline (at column 0) and
the gates of the column devices. Row 0 is placed next to the column periphery and row 15 is the
farthest. Column 15 is the farthest from the wordline drivers.

| device | W/L, um |
|---|---|
| P1 | 0.15/0.5 |
| N1, N2, N3 | 0.5/0.13 |
| P2, RA, RB | 0.15/0.13 |
| N4 | 0.3/0.13 |
| column pull-ups, equaliser (PMOS) | 1.0, 1.0, 0.5 / 0.13 |
| column write device (NMOS) | 1.0/0.13 |

The column devices have stand-in sizes, because the column is sized in step 3 of the
order of work (the architecture, section 11).

With `--rc` (the default) each bitline and each wordline is one R and one C per cell,
lumped to ground, between the cells' taps. A 16-row bitline carries 10.1 fF of wire.

| net | layer, width, spacing | R | C | per cell segment |
|---|---|---|---|---|---|
| BL, BLB | Metal2, 0.2 um, 0.5 um | 0.088 ohm/sq | 0.1861 fF/um | 3.405 um, 1.498 ohm, 0.634 fF |
| RWL, WWL, WS | Metal3, 0.2 um, 0.3 um | 0.088 ohm/sq | 0.2952 fF/um | 3.22 um, 1.417 ohm, 0.951 fF |

R is the RPSQ of the kit's libs.tech/parasitics/itf/sg13g2_typ.itf (Metal1 0.110, Metal2
and Metal3 0.088 ohm/sq). The kit's Magic extraction rules give the same value
(`resist (allm2)/metal2 88`, in milliohm/sq). C comes from Magic 8.3.629 with the kit's
libs.tech/magic/ihp-sg13g2.tech, style ngspice(), extracting a 100 um wire between two
neighbours (tools/budget/wirecap.tcl, run by the deck generator). The middle wire's
ground and coupling capacitance are both lumped to ground:

| layer | ground | coupling |
|---|---|---|
| Metal2 | 0.0117 fF/um | 0.1744 fF/um |
| Metal3 | 0.0054 fF/um | 0.2898 fF/um |

Pitch and metal plan are those of the za8t drawn at commit 3bcf2a3, as given by "Layout
of the bitcells za8t and ref6t" at that commit (3.22 x 3.405 um, bitlines on Metal2 and
row lines on Metal3). The spacings are typical values read off that layout, not an
extraction of the array. BL is 0.64 um from the mirrored cell's BL and 0.255 um from the
risers, and RWL is 0.21 um from WS and 1.05 um from the mirrored RWL.

### The decks

States are set by `.ic` without `uic`. Row 15 holds 1 in even columns and 0 in odd ones,
and every other row holds the opposite (the adverse pattern of the swing bench). Only
the nodes read are saved (`save bl14_p blb14_p bl15_p blb15_p` in the read,
`save xc14r15.q xc15r15.q` in the write), and no raw file is written. The array has
7147 circuit equations bare and 8427 with the wire RC.

The read runs 3.5 ns, as the swing bench will. The pull-ups let go at 0.3 ns and RWL of
row 15 starts to rise at 0.4 ns with a 50 ps edge. The deck prints the bitline split at
the column end of column 14 (stored 1, BLB falls through RB, N2 and N3) and of column 15
(stored 0) at 100, 200, 500, 1000 and 2500 ps after RWL starts to rise, and the time to a
100 mV split.

The write runs 3.75 ns and applies the write pulse of spec/za8t.toml ([write]) to row 15
with WWL at 1.2 V. WS falls, WWL rises 100 ps later for a 2 ns pulse with 50 ps edges,
WS rises 100 ps after WWL falls, and the deck settles for 1 ns. Even columns write 1->0
with their pull-up left on, so no bitline moves. Odd columns write 0->1 with the pull-up
off and the write NMOS pulling BLB low, and the pull-up restores afterwards. The deck
prints the time from WWL's start to Q at half supply in column 14 (1->0) and 15 (0->1),
and Q at the end. Q crossed half supply in both columns in every write run, and a
missing crossing fails the run.

One deck is written to build/standin/array16x16.sp by

    PYTHONPATH=src .venv/bin/python tools/budget/array16x16.py --bench read|write --step PS [--no-rc] [--solver klu] [--seed N] [--cell NETLIST]

and tools/budget/budget.py writes the same decks into each run folder.

### Step size

The transient is `.tran STEP STOP 0 STEP`, so the step is also the max step. All runs
were at tt_27 and ss_m40 on core 6:

    PYTHONPATH=src .venv/bin/python tools/budget/budget.py converge --bench read  --corners tt_27,ss_m40 --steps 100,50,20,10,5 --core 6
    PYTHONPATH=src .venv/bin/python tools/budget/budget.py converge --bench write --corners tt_27,ss_m40 --steps 100,50,20,10,5 --core 6
    PYTHONPATH=src .venv/bin/python tools/budget/budget.py table

The tables give the worst error in % of the read's splits (both stored values) at each
check time, and of the write's two flip times.

| deck, corner | step | against 20 ps: 100 / 200 / 500 ps after RWL | against 5 ps: 100 / 200 / 500 ps | timepoints |
|---|---|---|---|---|---|
| read, tt_27 | 100 ps | 0.83 / **1.32** / 0.73 | 2.10 / 0.77 / 0.65 | 61 |
| read, tt_27 | 50 ps | 0.83 / 0.31 / 0.06 | 2.10 / 0.79 / 0.06 | 92 |
| read, tt_27 | 20 ps | - | 1.67 / 0.56 / 0.08 | 193 |
| read, tt_27 | 10 ps | - | 0.41 / 0.15 / 0.03 | 370 |
| read, ss_m40 | 100 ps | **2.45** / 0.36 / 0.37 | 4.46 / 1.05 / 0.20 | 61 |
| read, ss_m40 | 50 ps | 2.45 / 0.76 / 0.07 | 4.46 / 1.43 / 0.28 | 92 |
| read, ss_m40 | 20 ps | - | 1.96 / 0.68 / 0.21 | 193 |
| read, ss_m40 | 10 ps | - | 0.52 / 0.18 / 0.04 | 370 |

| deck, corner | step | against 20 ps: 0->1 / 1->0 flip | against 5 ps: 0->1 / 1->0 | timepoints |
|---|---|---|---|---|---|
| write, tt_27 | 100 ps | 0.36 / **3.02** | 0.90 / 3.42 | 97 |
| write, tt_27 | 20 ps | - | 0.53 / 0.40 | 227 |
| write, ss_m40 | 100 ps | 1.37 / **1.54** | 0.43 / 1.67 | 94 |
| write, ss_m40 | 20 ps | - | 0.93 / 0.14 | 227 |
| write, ss_m40 | 10 ps | - | 0.22 / 0.04 | 419 |

The check of design review DR5, 100 ps against 20 ps within 1 %, fails for both decks at
both corners (read 1.32 % at tt_27 and 2.45 % at ss_m40, write 3.02 % and 1.54 %). We
compare against 5 ps as well, because 20 ps is itself 1.7 to 2.0 % off a 5 ps run at the
first read instant, where the split moves about 3 mV/ps. There the 5 ps runs show a split
of 201 mV at tt_27 and 165 mV at ss_m40 for the stored 1, and 100 mV is reached 64 ps
(tt_27) and 72 ps (ss_m40) after RWL starts to rise. Against 20 ps alone, 50 ps would
have passed at tt_27, although it lies 2.1 % off the 5 ps run.

We chose 10 ps for the read (worst 0.52 % against 5 ps over both corners and all three
instants) and 20 ps for the write (worst 0.93 % against 5 ps).

Tighter tolerances do not rescue 100 ps. We ran the 100 ps read at ss_m40 once for each
`.option` line below (build/standin/try2/) and compared the split 100 ps after RWL with
the 5 ps run:

| option added | error | timepoints |
|---|---|---|
| none | 4.46 % | 61 |
| `trtol=1` | 3.75 % | 67 |
| `reltol=1e-4` | 2.15 % | 66 |
| `method=gear` | 8.4 % | 61 |

Timepoints placed at the read instants (`converge --marks --bench read --corners
tt_27,ss_m40 --steps 100,20,5`) leave the errors where they were. At 100 ps they are
2.26 % at tt_27 and 4.59 % at ss_m40, and at 20 ps 1.67 % and 1.96 %. The error is
therefore the integration's, not the interpolation's.

### Cost

The cost runs were made in three passes, which ended at 04:24, 04:36 and 04:49 UTC. Each
pass's results.json was copied to build/standin/results_pass1.json to results_pass3.json
and the three were pooled:

    B="PYTHONPATH=src .venv/bin/python tools/budget/budget.py"
    $B cost --steps 10  --benches read  --rc both --repeats 3 --core 6
    $B cost --steps 20  --benches write --rc both --repeats 3 --core 6
    $B cost --steps 100 --benches read,write --rc both --repeats 3 --core 6
    $B cost --steps 10  --benches read  --rc rc --solver klu --repeats 3 --core 6
    $B cost --steps 20  --benches write --rc rc --solver klu --repeats 3 --core 6
    $B cost --steps 10  --benches read  --rc rc --seed 1 --repeats 3 --core 6
    $B pair --step 10 --benches read  --repeats 2 --cores 6,7
    $B pair --step 20 --benches write --repeats 2 --cores 6,7
    $B pool build/standin/results_pass1.json build/standin/results_pass2.json build/standin/results_pass3.json

`cost` runs one ngspice at a time under `taskset -c 6`, and `pair` starts two runs of the
same deck at once under `taskset -c 6,7`. CPU time is the process's user and system time
(from wait4). ngspice reports elapsed times only, so each run's CPU time is split into
transient and setup (netlist loading, subcircuit and parameter expansion, parsing and the
operating point) in the ratio of ngspice's transient time to the run's wall time. All
rows are at tt_27 and give the median of 9 runs (12 for the pairs).

| deck | step | solver | CPU s a run (min-max) | setup CPU s | transient CPU s per simulated ns |
|---|---|---|---|---|---|---|
| read, no wire RC | 100 ps | sparse | 6.84 (6.09-7.62) | 4.65 | 0.61 |
| read, wire RC | 100 ps | sparse | 7.65 (6.80-8.18) | 4.81 | 0.82 |
| read, no wire RC | 10 ps | sparse | 15.18 (14.03-18.60) | 5.12 | 2.95 |
| **read, wire RC** | **10 ps** | sparse | 24.15 (21.25-27.50) | 5.21 | **5.47** |
| read, wire RC | 10 ps | KLU | 15.68 (14.70-20.86) | 4.34 | 3.27 |
| read, wire RC, mismatch (mos_tt_mismatch, seed 1) | 10 ps | sparse | 22.53 (20.48-27.16) | 5.02 | 4.98 |
| write, no wire RC | 100 ps | sparse | 8.98 (8.43-14.22) | 4.92 | 1.10 |
| write, wire RC | 100 ps | sparse | 13.01 (12.07-15.07) | 4.83 | 2.18 |
| write, no wire RC | 20 ps | sparse | 11.47 (10.17-12.88) | 4.44 | 1.92 |
| **write, wire RC** | **20 ps** | sparse | 16.59 (13.97-20.85) | 4.77 | **3.17** |
| write, wire RC | 20 ps | KLU | 12.76 (11.37-14.30) | 4.58 | 2.19 |
| read, wire RC, two side by side on cores 6,7 | 10 ps | sparse | 22.40 (21.05-25.01) | 5.07 | 4.97 |
| write, wire RC, two side by side on cores 6,7 | 20 ps | sparse | 16.98 (15.68-20.95) | 5.19 | 3.10 |

The plan's stand-in figures (the architecture, section 9, and design review DR5) compare
with these as follows.

| plan | measured here |
|---|---|
| 0.75 s a simulated ns at 100 ps | 0.61 s/ns of transient without wire RC, or 1.95 s/ns with the 4.65 s setup (6.84 s for a 3.5 ns run) |
| 3.4 s a simulated ns at 10 ps | 2.95 s/ns without wire RC |
| +13 % for wire RC | +34 % at 100 ps and +85 % at 10 ps with ngspice's default solver, +11 % at 10 ps with `.options klu` (read, 3.27 against 2.95 s/ns) |

The default solver here is SPARSE 1.3. With the wire RC its time goes into the matrix
factorisation (6.0 s against 0.7 s in one 10 ps read), which is why KLU helps so much.

The write does not get much cheaper at a larger max step. At 100 ps it still takes 97
timepoints, because the truncation error during the flips sets its step, and costs
2.18 s/ns against 3.17 s/ns at 20 ps.

The setup, 4.3 to 5.2 s a run, does not depend on the step. Most of it (3.5 to 4.2 s) is
ngspice's subcircuit and parameter expansion of the 2112 PSP instances, and the expanded
deck has 276 348 lines. A one-cell deck sets up in 0.2 s.

The mismatch models cost nothing measurable (4.98 against 5.47 s/ns, inside the spread).

Two runs side by side give twice the throughput of one when each has its own core. A
run's CPU time was then the single run's (read 22.40 against 24.15 s, write 16.98 against
16.59 s) and its wall time matched (medians 23.95 s and 18.32 s). In the third pass both
reads of a pair took twice their CPU time in wall time (43 to 45 s wall for 21 to 22 s
CPU), most likely because another session's unpinned ngspice (affinity 0-7) ran on one
of the two cores. A later check, `$B pair --step 10 --benches read --repeats 2 --cores
6,7` with and without `--split` (one run on each core), gave 27.1 s and 26.3 s of CPU a
run, about 10 % above the single runs. In both, `ps` sampled every 5 s showed one run on
core 6 and one on core 7.

The same run varied by up to 30 % between passes (read at 10 ps with RC, 21.3 to 27.5 s
CPU) with the load average of the shared machine, which was 1.0 to 4.7 while these ran
and is recorded for every run in build/standin/results_pass*.json. We use medians.

### The same array with extracted cells

We replaced the schematic cell by the sign-off's own extraction of za8t
(build/signoff/za16x16/netlists/za8t.spice, written at 04:08:57 UTC by a
`signoff run signoff/za16x16.toml` started in another session), copied to
build/standin/extracted/za8t.pex.spice. It has 8 devices, 33 R and 89 C a cell. With the
wire RC as above the array has 15 339 circuit equations.

    C="--cell build/standin/extracted/za8t.pex.spice --label pexcell"
    $B converge --bench read  --solver klu --corners tt_27,ss_m40 --steps 100,50,20,10,5 --core 6 $C
    $B converge --bench write --solver klu --corners tt_27,ss_m40 --steps 100,50,20,10,5 --core 6 $C
    $B cost --steps 10 --benches read  --rc rc --solver klu    --repeats 3 --core 6 $C
    $B cost --steps 20 --benches write --rc rc --solver klu    --repeats 3 --core 6 $C
    $B cost --steps 100 --benches read,write --rc rc --solver klu --repeats 3 --core 6 $C
    $B cost --steps 10 --benches read  --rc rc --solver sparse --repeats 2 --core 6 $C
    $B cost --steps 20 --benches write --rc rc --solver sparse --repeats 2 --core 6 $C

The same steps are chosen. The read at 10 ps is within 0.54 % of 5 ps, while 100 ps
fails against 20 ps at ss_m40 (2.72 %). The write at 20 ps is within 0.69 %, while
100 ps is 7.14 % off 20 ps at tt_27.

The cost figures are medians of 3 runs (2 for sparse).

| deck | step | KLU, CPU s per simulated ns | sparse, CPU s per simulated ns |
|---|---|---|---|---|
| read | 10 ps | **7.02** | **32.6** |
| write | 20 ps | 4.31 | 20.3 |
| setup a run | | 7.1 to 7.9 s | 9.6 to 10.7 s |

Without KLU one 3.5 ns read costs 124 s of CPU.

The split is about 60 % of the schematic array's at the first instant. 100 ps after RWL
starts to rise (10 ps step) it is 120 mV for the stored 1 at tt_27 and 98 mV at ss_m40,
against 202 and 165 mV with schematic cells. The column has stand-in sizes and the cells
have the Skeleton's sizes, so this is only a hint for the swing bench.

### Estimate for the tile benches

    $B estimate --results build/standin/results_pooled.json --read-step 10 --write-step 20 [--solver klu]
    $B estimate --label pexcell --read-step 10 --write-step 20 --solver klu|sparse

A run costs `tiles x 1.2 x (setup + CPU s/ns x simulated ns)`. The deck lengths are the
short decks of design review DR5, counted in the stand-in's reads (3.5 ns) and writes
(3.75 ns). Swing and access are one read. Energy is two writes on each of two tiles, with
the 6T tile counted as 0.75 of the za8t tile. Sequence is one write on each of rows 0 and
15, and march is 32 cycles of one write. The factor 1.2 for the tile's periphery is an
assumption, not a measurement. It covers 16 sense amplifiers and write drivers, 16 row
enable circuits and the control buffers, about 400 transistors over the stand-in's 2112.
The run counts are those of the architecture, section 9.

| bench | runs | simulated ns a run | schematic cells, sparse | schematic cells, KLU | extracted cells, KLU | extracted cells, sparse |
|---|---|---|---|---|---|---|---|
| swing | 135 | 3.5 | 65.8 | 42.6 | 86.3 | 333.7 |
| energy | 55 | 7.5 (x 1.75 tiles) | 55.0 | 40.5 | 76.7 | 314.3 |
| sequence | 15 | 7.5 | 8.6 | 6.3 | 11.9 | 49.0 |
| access | 15 | 3.5 | 7.3 | 4.7 | 9.6 | 37.1 |
| march | 5 | 120 | 38.6 | 26.8 | 52.5 | 245.2 |
| **total CPU-minutes** | 225 | | **175** | **121** | **237** | **979** |
| on 2 cores, two runs at a time | | | 88 min | 60 min | 118 min | 490 min |

At the plan's 100 ps step, which fails the convergence check, the schematic-cell total
would be 97 CPU-minutes, 48 minutes on 2 cores
(`$B estimate --results build/standin/results_pooled.json --step 100`).

The tile benches do not fit. With KLU they alone need 60 to 118 minutes on 2 cores,
against 45 minutes for all of CI, and DRC, LVS, PEX, the cell benches, the sizing
rebuild, faults and tests come on top. The tile's extracted netlist will also carry more
than the extracted cells and two wire segments of this stand-in (the periphery's own
parasitics, and coupling between bitlines and row lines). Without `.options klu` in the
tile decks the extracted tile is out of reach by a factor of 10.

These runs measured the following levers. None is applied yet.

| lever | effect measured here |
|---|---|
| `.options klu` in every tile deck | 31 % less at the schematic level, 4.6 times less with extracted cells (read at 10 ps) |
| a shorter read deck | the first 100 to 200 ps after RWL force the 10 ps step, but the deck runs 3.5 ns at that step, and a swing deck that ends shortly after the sense instant costs in proportion (swing and access are 39 % of the schematic KLU total) |
| one parse for several runs | the setup (4.3 to 7.9 s a run, 16 to 30 CPU-minutes over 225 runs) is paid once per parsed netlist, so the temperatures of one process corner could share one parse |
| the swing Monte Carlo | 120 of the 135 swing runs |

### Limits of these figures

- The real tile was not simulated. Its periphery factor (1.2) and the deck lengths are
  the plan's, not measured, and the march is counted as 32 write cycles of 3.75 ns.
- The convergence check ran at tt_27 and ss_m40 only, and the cost runs at tt_27 only.
- The machine was shared, and other sessions' unpinned ngspice runs could land on cores 6
  and 7.
- The extracted-cell runs and the `--split` pair check were made in one pass only. The
  extracted-cell pair runs (`$B pair ... $C --solver klu`) took twice their CPU time in
  wall time (67.0 s wall, 33.5 s CPU for the read) and are not used.
- The wire C lumps coupling to ground, and the spacings are read off the drawn cell, not
  extracted from an array.

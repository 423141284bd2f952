# Budget: the measured cost of each stage

Architecture section 9 and design review DR5: CI runs in at most 60 minutes, target
45 minutes pinned to 2 cores. Each section below is one stage, with the command that
made each figure.

## The CI run of issue 2, pinned to 2 cores

One run of `.ci/run` on a clean clone with an empty HOME and shared/ beside it, pinned
to two cores: `taskset -c 0,1 bash .ci/run` (commit 57b429b of main; this machine has 8
cores, the other six were shared with other work). The stage times are the lines that
`.ci/run` prints (`ci: stage NAME took N s`).

| stage | what runs | wall time |
|---|---|---|
| tools | checks that ngspice, Magic, Netgen, KLayout, signoff and the kit are there | 0 s |
| setup | `make setup`: the venv and `pip install -e .` (numpy, scipy, optuna, jinja2, spicelib, laygo2, klayout, click, pytest) | 26 s |
| test | `make test`: pytest, 190 tests | 15 s |
| build | `make all`: both netlists, both GDS, the write-pulse parameters | 1 s |
| signoff | `signoff run signoff/za16x16.toml`: lock, DRC, LVS, PEX, spec, goals | 488 s |
| **total** | | **530 s (8.8 min)** |

Inside the sign-off stage, DRC took 8 s, LVS and PEX 1 s each, and the spec check 488 s.
The spec check's runs, from the run folders' file times (build/signoff/za16x16/spec/BENCH/*:
the deck written to the last log written), summed over each bench's runs while two cores
were shared among signoff's parallel runs:

| bench | runs (15 corners + 120 samples) | run time summed | per run |
|---|---|---|---|
| drv | 135 | 460 s | 3.4 s |
| wtrip | 135 | 348 s | 2.6 s |
| hold | 135 | 54 s | 0.40 s |
| read | 135 | 46 s | 0.34 s |
| leak (stretch) | 15 | 3 s | 0.21 s |
| hold6t, read6t, wtrip6t (stretch, ref6t) | 15 each | 5 s, 5 s, 24 s | 0.34, 0.34, 1.6 s |

drv and wtrip are 85 % of the spec check's run time: drv's butterfly scan over 66 supply levels and its restore
transient, wtrip's 24 transient writes of a 5 ns pulse. Not in this CI run yet: the
sizing rebuild (`make sizes`: 857 s wall on 2 processes, 311 ngspice runs, measured once
with `time make sizes` on this machine, unpinned, while other work ran), faults, and the
tile benches (section below).

A second pinned run, on commit af9fc80, which adds the planted fault n4_narrow (signoff copies
the project, applies tests/faults/n4_narrow.patch, runs `make -B netlists layouts` and
simulates row write_trip_0to1): setup 35 s, test 21 s, build 0 s, signoff 564 s (the
faults check 24 s of it), total 621 s (10.4 min), SIGNOFF OPEN.
The sizing rebuild and the other faults are still not in it.

## Stand-in tile

The cost of simulating the 16x16 tile, measured before the tile exists, on a stand-in
array. Everything here ran on this machine (8 vCPUs, AMD EPYC under KVM, shared with
three other helpers' runs), ngspice-45, one thread (`set num_threads=1` in the run's
`.spiceinit` and in the deck), one run folder per run (build/standin/runs/NAME/).

### What was simulated

- **Array**: 16 rows x 16 columns of the za8t schematic, build/netlist/za8t.spice
  (`make netlists`, from sizes/za8t.json as committed in "Skeleton": P1 0.15/0.5,
  N1 N2 N3 0.5/0.13, P2 RA RB 0.15/0.13, N4 0.3/0.13 um), 2048 transistors. Per column
  a pull-up pair with equaliser (PMOS 1.0, 1.0, 0.5 um) and one write NMOS (1.0 um),
  kit devices, 64 transistors: stand-in sizes, the column is sized in step 3. Ideal
  sources drive every wordline (at column 0) and the gates of the column devices.
  Row 0 is next to the column, row 15 the farthest; column 15 the farthest from the
  wordline drivers.
- **Wires** (`--rc`, the default): each bitline and each wordline is one R and one C
  per cell, lumped to ground, between the cells' taps:

  | net | layer, width, spacing | R | C | per cell segment |
  |---|---|---|---|---|
  | BL, BLB | Metal2, 0.2 um, 0.5 um | 0.088 ohm/sq | 0.1861 fF/um | 3.405 um: 1.498 ohm, 0.634 fF |
  | RWL, WWL, WS | Metal3, 0.2 um, 0.3 um | 0.088 ohm/sq | 0.2952 fF/um | 3.22 um: 1.417 ohm, 0.951 fF |

  R: RPSQ of the kit's libs.tech/parasitics/itf/sg13g2_typ.itf (Metal1 0.110, Metal2
  and Metal3 0.088 ohm/sq; the kit's Magic extraction rules give the same,
  `resist (allm2)/metal2 88` milliohm/sq). C: Magic 8.3.629 with the kit's
  libs.tech/magic/ihp-sg13g2.tech, style ngspice(), extracting a wire between two
  neighbours, 100 um long (benches/standin/wirecap.tcl, run by the generator); the
  middle wire's ground and coupling capacitance, all lumped to ground (Metal2: 0.0117
  ground + 0.1744 coupling fF/um; Metal3: 0.0054 + 0.2898). Pitch and metal plan are
  the drawn za8t's (docs/layout.md at commit 3bcf2a3: 3.22 x 3.405 um, bitlines on
  Metal2, row lines on Metal3); the spacings are typical values read off that layout
  (BL to the mirrored cell's BL 0.64 um, to the risers 0.255 um; RWL to WS 0.21 um, to
  the mirrored RWL 1.05 um), not an extraction of the array. The brief named Metal1 for
  the wordlines; the drawn cell has them on Metal3, which was used. A 16-row bitline
  carries 10.1 fF of wire.
- **Read** (3.5 ns, as the swing bench will do): states by `.ic` without `uic`; row 15
  holds 1 in even columns and 0 in odd ones, every other row the opposite (the adverse
  pattern). Pull-ups let go at 0.3 ns, RWL of row 15 starts to rise at 0.4 ns (50 ps
  edge). Printed: the bitline split at the column end of column 14 (stored 1, BLB falls
  through RB, N2, N3) and column 15 (stored 0) at 100, 200, 500, 1000 and 2500 ps after
  RWL starts to rise, and the time to a 100 mV split.
- **Write** (3.75 ns): the write pulse of spec/za8t.toml [write] (WS falls, WWL rises
  100 ps later, 2 ns pulse, 50 ps edges, WS rises 100 ps after WWL falls, 1 ns settle)
  on row 15, WWL at 1.2 V: even columns 1->0 with their pull-up left on (no bitline
  moves), odd columns 0->1 with the pull-up off and the write NMOS pulling BLB low,
  the pull-up restoring after. Printed: the time from WWL's start to Q at half supply
  in column 14 (1->0) and 15 (0->1), and Q at the end. Q crossed half supply in both
  columns in every write run (a missing crossing fails the run).
- **Saved**: only the nodes read (`save bl14_p blb14_p bl15_p blb15_p` in the read,
  `save xc14r15.q xc15r15.q` in the write); no raw file.

Deck: `PYTHONPATH=src .venv/bin/python benches/standin/array16x16.py --bench read|write
--step PS [--no-rc] [--solver klu] [--seed N] [--cell NETLIST]` writes
build/standin/array16x16.sp. The runs below were made by benches/standin/budget.py,
which writes the same decks into each run folder. Circuit equations: 7147 bare, 8427
with the wire RC.

### Step size (DR5)

`.tran STEP STOP 0 STEP` (the step is also the max step). Command, from the project
root (all runs on core 6):

    PYTHONPATH=src .venv/bin/python benches/standin/budget.py converge --bench read  --corners tt_27,ss_m40 --steps 100,50,20,10,5 --core 6
    PYTHONPATH=src .venv/bin/python benches/standin/budget.py converge --bench write --corners tt_27,ss_m40 --steps 100,50,20,10,5 --core 6
    PYTHONPATH=src .venv/bin/python benches/standin/budget.py table

Worst error of the read's splits (both stored values) at each check time, and of the
write's two flip times, in %:

| deck, corner | step | against 20 ps: 100 / 200 / 500 ps after RWL | against 5 ps: 100 / 200 / 500 ps | timepoints |
|---|---|---|---|---|
| read, tt_27 | 100 ps | 0.83 / **1.32** / 0.73 | 2.10 / 0.77 / 0.65 | 61 |
| read, tt_27 | 50 ps | 0.83 / 0.31 / 0.06 | 2.10 / 0.79 / 0.06 | 92 |
| read, tt_27 | 20 ps | - | 1.67 / 0.56 / 0.08 | 193 |
| read, tt_27 | 10 ps | - | 0.41 / 0.15 / 0.03 | 370 |
| read, ss_m40 | 100 ps | **2.45** / 0.36 / 0.37 | 4.46 / 1.05 / 0.20 | 61 |
| read, ss_m40 | 50 ps | 2.45 / 0.76 / 0.07 | 4.46 / 1.43 / 0.28 | 92 |
| read, ss_m40 | 20 ps | - | 1.96 / 0.68 / 0.21 | 193 |
| read, ss_m40 | 10 ps | - | 0.52 / 0.18 / 0.04 | 370 |

| deck, corner | step | against 20 ps: 0->1 / 1->0 flip | against 5 ps: 0->1 / 1->0 | timepoints |
|---|---|---|---|---|
| write, tt_27 | 100 ps | 0.36 / **3.02** | 0.90 / 3.42 | 97 |
| write, tt_27 | 20 ps | - | 0.53 / 0.40 | 227 |
| write, ss_m40 | 100 ps | 1.37 / **1.54** | 0.43 / 1.67 | 94 |
| write, ss_m40 | 20 ps | - | 0.93 / 0.14 | 227 |
| write, ss_m40 | 10 ps | - | 0.22 / 0.04 | 419 |

- The DR5 check, 100 ps against 20 ps within 1 %, **fails** for both decks at both
  corners (read 1.32 % at tt_27 and 2.45 % at ss_m40; write 3.02 % and 1.54 %).
- 20 ps is itself 1.7-2.0 % off a 5 ps run at the first read instant, where the split
  moves about 3 mV/ps (splits there in the 5 ps runs: 201 mV at tt_27, 165 mV at ss_m40
  for the stored 1; 100 mV is reached 64 ps (tt_27) and 72 ps (ss_m40) after RWL starts
  to rise). A
  comparison against 20 ps alone would have passed 50 ps at tt_27 while 50 ps lies
  2.1 % off the 5 ps run.
- **Chosen**: read 10 ps (worst 0.52 % against 5 ps, both corners, all three
  instants); write 20 ps (worst 0.93 % against 5 ps).
- Tighter tolerances at 100 ps do not help. One run each at ss_m40, the 100 ps deck
  with one `.option` line added (build/standin/try2/), split at 100 ps after RWL against
  the 5 ps run: defaults 4.46 % (61 timepoints), `trtol=1` 3.75 % (67), `reltol=1e-4`
  2.15 % (66), `method=gear` 8.4 % (61).
- Timepoints placed at the read instants (`converge --marks --bench read --corners
  tt_27,ss_m40 --steps 100,20,5`) leave the errors where they were (100 ps: 2.26 % at
  tt_27, 4.59 % at ss_m40; 20 ps: 1.67 %, 1.96 %): the error is the integration's,
  not the interpolation's.

### Cost

Command (run three times, as three passes that ended at 04:24, 04:36 and 04:49 UTC;
each pass's results.json copied to build/standin/results_pass1.json ... results_pass3.json):

    B="PYTHONPATH=src .venv/bin/python benches/standin/budget.py"
    $B cost --steps 10  --benches read  --rc both --repeats 3 --core 6
    $B cost --steps 20  --benches write --rc both --repeats 3 --core 6
    $B cost --steps 100 --benches read,write --rc both --repeats 3 --core 6
    $B cost --steps 10  --benches read  --rc rc --solver klu --repeats 3 --core 6
    $B cost --steps 20  --benches write --rc rc --solver klu --repeats 3 --core 6
    $B cost --steps 10  --benches read  --rc rc --seed 1 --repeats 3 --core 6
    $B pair --step 10 --benches read  --repeats 2 --cores 6,7
    $B pair --step 20 --benches write --repeats 2 --cores 6,7
    $B pool build/standin/results_pass1.json build/standin/results_pass2.json build/standin/results_pass3.json

`cost` runs one ngspice at a time under `taskset -c 6`; `pair` starts two runs of the
same deck at once under `taskset -c 6,7`. CPU time is the process's user + system
time (wait4). ngspice's own timings are elapsed times, so each run's CPU time is split
into transient and setup (netlist loading, subcircuit and parameter expansion,
parsing, operating point) in the ratio of ngspice's transient time to the run's wall
time. tt_27; 9 runs a row (12 for the pairs), medians:

| deck | step | solver | CPU s a run (min-max) | setup CPU s | transient CPU s per simulated ns |
|---|---|---|---|---|---|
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

Against the plan's stand-in (architecture section 9, DR5):

- 0.75 s a simulated ns at 100 ps: here 0.61 s/ns of transient without wire RC (with
  the 4.65 s setup, 6.84 s for a 3.5 ns run, 1.95 s/ns).
- 3.4 s at 10 ps: here 2.95 s/ns without wire RC.
- +13 % for RC: here +34 % at 100 ps and +85 % at 10 ps with ngspice's default solver
  (SPARSE 1.3 here; the time goes into the matrix factorisation: 6.0 s against 0.7 s
  in one 10 ps read), +11 % at 10 ps with `.options klu` (read, 3.27 against 2.95 s/ns).
- The write does not get much cheaper at a larger max step: at 100 ps it still takes 97
  timepoints (the truncation error during the flips sets its step), 2.18 s/ns against
  3.17 s/ns at 20 ps.
- The setup, 4.3-5.2 s a run, does not depend on the step: it is mostly ngspice's
  subcircuit and parameter expansion of the 2112 PSP instances (3.5-4.2 s; the
  expanded deck has 276 348 lines); a one-cell deck sets up in 0.2 s.
- Mismatch models cost nothing measurable (4.98 against 5.47 s/ns, inside the spread).
- Two runs side by side: when each had a core, the CPU time of a run was the single
  run's (read 22.40 against 24.15 s, write 16.98 against 16.59 s) and the wall time
  equal to it (medians 23.95 s and 18.32 s), so 2 cores give twice the throughput. In
  the third pass both reads of a pair took twice their CPU time in wall time (43-45 s
  wall for 21-22 s CPU), most likely because another helper's process ran on one of the
  two cores (the other helpers' ngspice runs seen here were not pinned, affinity 0-7).
  A later check (`$B pair --step 10 --benches read --repeats 2 --cores 6,7` and the
  same with `--split`, one run on each core; `ps` sampled every 5 s showed one run on
  core 6 and one on core 7 in both) gave 27.1 s and 26.3 s CPU a run, about 10 % above
  the single runs.
- The spread: the same run varied by up to 30 % between passes (read 10 ps RC: 21.3
  to 27.5 s CPU) with the load average of the shared machine (1.0 to 4.7 while these
  ran, recorded per run in build/standin/results_pass*.json); medians are used.

### The same array with extracted cells

The sign-off's own extraction of za8t (build/signoff/za16x16/netlists/za8t.spice,
written 04:08:57 UTC by a `signoff run signoff/za16x16.toml` that another helper
started; 8 devices, 33 R and 89 C a cell) was copied to
build/standin/extracted/za8t.pex.spice and put in place of the schematic cell, wire
RC as above: 15 339 circuit equations. Commands:

    C="--cell build/standin/extracted/za8t.pex.spice --label pexcell"
    $B converge --bench read  --solver klu --corners tt_27,ss_m40 --steps 100,50,20,10,5 --core 6 $C
    $B converge --bench write --solver klu --corners tt_27,ss_m40 --steps 100,50,20,10,5 --core 6 $C
    $B cost --steps 10 --benches read  --rc rc --solver klu    --repeats 3 --core 6 $C
    $B cost --steps 20 --benches write --rc rc --solver klu    --repeats 3 --core 6 $C
    $B cost --steps 100 --benches read,write --rc rc --solver klu --repeats 3 --core 6 $C
    $B cost --steps 10 --benches read  --rc rc --solver sparse --repeats 2 --core 6 $C
    $B cost --steps 20 --benches write --rc rc --solver sparse --repeats 2 --core 6 $C

- Step: the same choice (read 10 ps: worst 0.54 % against 5 ps; 100 ps fails against
  20 ps at ss_m40, 2.72 %; write 20 ps: worst 0.69 %; 100 ps is 7.14 % off 20 ps at
  tt_27).
- Cost (one pass, medians of 3 runs, 2 for sparse): read 10 ps **7.02 s/ns with KLU,
  32.6 s/ns with the default solver**; write 20 ps 4.31 s/ns with KLU, 20.3 s/ns
  default; setup 7.1-7.9 s a run (KLU), 9.6-10.7 s (sparse). Without KLU one 3.5 ns
  read costs 124 s of CPU.
- The split is about 60 % of the schematic array's at the first instant: 120 mV for
  the stored 1 at tt_27 and 98 mV at ss_m40, 100 ps after RWL starts to rise (10 ps
  step), against 202 and 165 mV. Stand-in column sizes and the Skeleton's cell sizes,
  so only a hint for the swing bench.

### Estimate of the tile benches

Command: `$B estimate --results build/standin/results_pooled.json --read-step 10
--write-step 20 [--solver klu]`, and `$B estimate --label pexcell --read-step 10
--write-step 20 --solver klu|sparse` for the extracted cells. A run costs
`tiles x 1.2 x (setup + CPU s/ns x simulated ns)`, with these deck lengths (the short
decks of DR5, as multiples of the stand-in's read of 3.5 ns and write of 3.75 ns):
swing one read; energy two writes on each of two tiles (the 6T tile counted as 0.75 of
the za8t tile, so 1.75 tiles); sequence one write on each of rows 0 and 15; access one
read; march 32 cycles of one write each (120 ns). The factor 1.2 for the tile's
periphery (16 sense amplifiers and write drivers, 16 row enable circuits, control
buffers, about 400 transistors over the stand-in's 2112) is an assumption, not a
measurement. Run counts from architecture section 9.

| bench | runs | simulated ns a run | schematic cells, sparse | schematic cells, KLU | extracted cells, KLU | extracted cells, sparse |
|---|---|---|---|---|---|---|
| swing | 135 | 3.5 | 65.8 | 42.6 | 86.3 | 333.7 |
| energy | 55 | 7.5 (x 1.75 tiles) | 55.0 | 40.5 | 76.7 | 314.3 |
| sequence | 15 | 7.5 | 8.6 | 6.3 | 11.9 | 49.0 |
| access | 15 | 3.5 | 7.3 | 4.7 | 9.6 | 37.1 |
| march | 5 | 120 | 38.6 | 26.8 | 52.5 | 245.2 |
| **total CPU-minutes** | 225 | | **175** | **121** | **237** | **979** |
| on 2 cores, two runs at a time | | | 88 min | 60 min | 118 min | 490 min |

(At the plan's 100 ps step, which fails the check, the schematic-cell total would be 97
CPU-minutes, 48 minutes on 2 cores: `$B estimate --results
build/standin/results_pooled.json --step 100`.)

**It does not fit.** The tile benches alone need 60-118 minutes on 2 cores with KLU,
against 45 minutes for all of CI (DRC, LVS, PEX, cell benches, sizing rebuild,
faults and tests come on top), and the tile's extracted netlist will carry more than
the extracted cells and two wire segments of this stand-in (the periphery's own
parasitics, coupling between bitlines and row lines). Without `.options klu` in the tile
decks the extracted tile is out of reach by a factor of 10. This is raised for the
closing note before layout work (architecture section 9). Levers that these runs
measured, for the lead to weigh (none applied here):

- `.options klu` in every tile deck: 31 % less at the schematic level, 4.6 times less
  with extracted cells (read 10 ps).
- The read deck's length: the step is forced to 10 ps by the first 100-200 ps after RWL,
  but the deck runs 3.5 ns at that step; a swing deck that ends shortly after the sense
  instant costs in proportion (swing and access are 39 % of the schematic KLU total).
- The setup (4.3-7.9 s a run, 225 runs: 16-30 CPU-minutes) is paid once per parsed
  netlist: the temperatures of one process corner could share one parse.
- The swing Monte Carlo is 120 of the 135 swing runs.

### Not done, and limits of these figures

- No run of the real tile: its periphery factor (1.2) and deck lengths are the plan's,
  not measured. The march is counted as 32 write cycles of 3.75 ns.
- The convergence check ran at tt_27 and ss_m40 only; the cost runs at tt_27 only.
- The machine was shared: other helpers' unpinned ngspice runs could land on cores 6 and
  7; the spread is given above, and the load average is recorded for every run.
- One pass only of the extracted-cell runs and of the `--split` pair check; the
  extracted-cell pair runs (`$B pair ... $C --solver klu`) took twice their CPU time in
  wall time (67.0 s wall, 33.5 s CPU for the read) and are not used.
- The wire C lumps coupling to ground; the spacings are read off the drawn cell, not
  extracted from an array.

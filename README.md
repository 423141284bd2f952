# conserve-cell

conserve sizes, lays out and proves a zero-aware 8T SRAM column on IHP SG13G2
(1.2 V core devices `sg13_lv_nmos`, `sg13_lv_pmos`), for small register memories
that must spend almost nothing when most stored bits are zero. The cell follows
the reference thesis "Zero Aware asymmetric SRAM cell in a hierarchical SRAM
generator" (Linköping University), chapters 3 and 5.

First release: the cell `za8t`, its 6T reference `ref6t`, and the 16x16 column
tile `za16x16`. What is built so far, and what is not, is listed in
`signoff/pending` (one row an open item; CI prints it).

## Getting started

You need Debian with ngspice 45, Magic, Netgen, KLayout, the `signoff` command
and the kit `ihp-sg13g2` under `$PDK_ROOT`. Then:

    make setup test  # the venv and the tests (pytest)
    make flow        # size into build/sizes, build netlists and layouts from sizes/, sign off

The design is always built from the committed `sizes/`. A new sizing lands in
`build/sizes/`, and `make accept` copies it into `sizes/` (it refuses a file
marked unmet).

## Sign-off

The sign-off is the machine's `signoff` command, a tool this project needs.
`signoff run signoff/za16x16.toml` runs the kit's KLayout DRC, LVS and
extraction with Magic and Netgen, every bench at the specification's corners and
mismatch samples on the extracted netlists, the goals and the planted faults.
**Only a last line of `SIGNOFF PASS` is signed off.** `SIGNOFF OPEN` means that
every failing item is on `signoff/pending`, and that is not a sign-off. The
limits are in `signoff/za16x16.limits.toml`, an unchanged copy of the locked
file. After a run, `make margins` gives each cell row's margin in units of its
mismatch sigma at its worst corner, and CI prints the same table.

## Commands

    conserve size cell --vdd 1.2 --spec spec/za8t.toml   # build/sizes/za8t.json, ref6t.json
    conserve size cell --vdd 1.2 --from sizes --trials 24 --samples 10   # za8t re-sized from sizes/, no equations (make resize)
    conserve size cell --vdd 1.2 --seed 2 --out build/s2/sizes   # another seed of the TPE sampler
    conserve size check --sizes sizes/ref6t.json          # each predicted figure against its sign-off bench
    conserve size column --rows 16 --bits 16               # sense amplifier, offset, RSEL-to-SAE delay, pull-up and write drivers (make column)
    conserve size column --rows 16 --bits 16 --from sizes  # the same, the amplifier's part kept from sizes/column.json
    conserve netlist za8t                                 # build/netlist/za8t.spice (LVS schematic)
    conserve layout cell za8t                             # build/gds/za8t.gds
    conserve bench hold --corner ff,ss,fs,sf,tt           # a process name runs its three temperatures
    conserve bench wtrip --corner ss_m40 --samples 40 --seed 0   # seed 0: sign-off's seeds 1..40
    conserve bench energy_standin --corner ff,ss,fs,sf,tt --assist recycle   # write energies of both tiles' stand-ins
    conserve bench rowpair_split --corner tt_27            # one row pair's zero write, split by part, and BLB's draw
    conserve bench whold --corner ss_125 --netlist build/extracted   # the write's hold, WSEL to WWL at half supply
    conserve signoff                                      # signoff run signoff/za16x16.toml, passed through
    conserve margins                                      # margins in mismatch sigma of the last sign-off run

`conserve bench --netlist build/signoff/za16x16/netlists` runs the benches on the
extracted cells of the last sign-off run, and with `--seed 0` it repeats sign-off's
samples there (read SNM at ff_125, samples 1 to 6, gave the same figures). On the
schematic the same seeds give other draws, because the kit hands its mismatch draws
out in the order of the device lines and takes another branch when diffusion areas
are given, so a schematic sample k is not sign-off's sample k.

The energy stand-in builds both 16x16 tiles at schematic level (periphery from
`sizes/periphery.json`) around the extracted cells of `signoff extract
signoff/za16x16.toml za8t ref6t`. `--assist` picks the row pair's supply:
`recycle` (the row-pair driver at transistor level, whose word line takes its first charge from
the floated pair supply), `none` (an always-on header), `held` (an ideal 0.9 V
source, a bench-only reference) or a SPICE file that defines `.subckt assist VR EN
VDD VSS`. `--sizes` takes another periphery sizes file, as the write study's energy
attempts in study/energy do.

The sizing study compares the tool with plain optuna TPE, which draws the same
variables from a random start and runs every trial at all 15 corners:
`python -m conserve.sizing.compare --seed 1 --trials 40 --out build/compare/plain_s1`
(about 60 ngspice runs a trial inside the area goal).

Bad input (a missing or garbled spec or
sizes file, an unknown corner or cell) ends with one error line and a non-zero
exit, and overwrites nothing. When no size meets every target, `conserve size cell`
writes its best candidate marked unmet and exits non-zero, naming the rows it misses.

## Repository

    spec/za8t.toml            sizing targets (the specification's limits plus guard bands), the write pulse and its published hold
    sizes/*.json              accepted sizes
    src/conserve/             the tool: spec, sim, netlist, layout, sizing, measure, margins
    benches/                  ngspice decks that sign-off and `conserve bench` run, and their post script
    signoff/za16x16.toml      the sign-off configuration; signoff/pending holds the open items
    doc/                      review table, sizing study, write study, column periphery, margins, layout, budget
    study/energy/             periphery sizes of the write study's energy attempts
    tools/budget/             the stand-in tile's budget scripts
    tests/                    pytest; tests/cases (own inputs), tests/fixtures, tests/faults (planted bugs)

## Dependencies

Python 3.11 venv made by `make setup`: numpy, scipy, optuna, jinja2, spicelib,
laygo2, klayout, click and pytest, all served by PyPI here. ngspice 45 with the
kit's PSP 103 OSDI models, KLayout, Magic, Netgen and `signoff` come with the
machine image. Nothing is compiled with `-march=native`.

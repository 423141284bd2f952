# Review table

The findings DR1 to DR10 of the design review of the first-release plan, each
with the test or run of this project that answers it, and its status.
"open" names the step of the architecture's order of work that closes it.

| finding | test or run | status |
|---|---|---|
| DR1 the 1->0 write trip cannot be measured statically | benches/wtrip.sp: a transient copy of the write, level found by bisection inside one run; tests/test_wtrip.py (written at 0.89 V, at 0.91 V, never written) | done for the cell (issue 2) |
| DR2 write_trip_1to0 at the slow cold corners within the area goal | docs/study.md, attempts a0 to a16 recorded; `conserve size cell` trades write trip, read SNM, hold SNM and area | not met with the first write (2 ns, no assist: 1.168 V at ss_m40, a0); met after extraction with a 0.9 V cell-supply assist and a 5 ns pulse (0.889 V at ss_m40, signoff run, docs/study.md section 8) at 1.158 times ref6t's area; the assist circuit is open (todo:cell:write_assist); optuna refinement open (step 2) |
| DR3 read disturb of the asymmetric cell | benches/read.sp and the project row read_snm (15 corners, 40-sample typical Monte Carlo) in signoff/za16x16.toml | met at the 15 corners after extraction, 42.1 mV at ff_125; under mismatch at ff_125 (row read_snm_mc_worst, issue 7) one sample of 40 flips, 0 mV, +1.99 sigma: open (issue 9); the swing bench reads both stored values in step 4 |
| DR4 cells without ties fail DRC and LVS alone | za8t and ref6t drawn self-contained with their own ties; signoff drc, lvs, pex on each cell; the kit's deck on 2x2 mirrored arrays (docs/layout.md) | done (issue 2); the tie diffusions sit inside each cell (a diffusion ending on the cell edge breaks pSD.c1 and NW.e alone), rails, pSD and NWell merge |
| DR5 the CI budget with long decks | docs/budget.md: the stand-in tile's cost per simulated ns with a convergence-checked step, and the measured cost of each CI stage | measured (issue 2): the 1 % check needs 10 ps (read) and 20 ps (write), and the tile benches need 60 (schematic cells, KLU) to 118 (extracted cells, KLU) minutes on 2 cores, past the 45-minute target: raised before layout work; tile decks open (step 4) |
| DR6 generated files rebuilt in place; parallel optuna | generating commands write under build/, `make accept` copies; serial seeded optuna and [[rebuilt]] | build/ and accept in place (issue 2); optuna and [[rebuilt]] open (step 2) |
| DR7 control energy and transition order in the energy bench | buffered control ports inside both tiles; energy_table order 0->1, 1->1, 1->0, 0->0 | open (step 5) |
| DR8 the energy limit on a 16-row tile | energy stand-in in the sizing objective, at 15 corners | open (step 2) |
| DR9 route for an out-of-reach row | docs/study.md holds the attempts; closing note asks for out_of_reach on the locked row; both goals measured early | cell_area_ratio measured by signoff in issue 2: 1.158 (10.112 / 8.729 um2); split_over_offset open (step 3) |
| DR10 worst_swap planted where the spec does not ask | tests/test_spec.py on the reduction (both orders); [[fault]] worst_swap with a re-size | pytest case done (issue 2); fault open (step 2) |

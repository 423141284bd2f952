# Review table

The findings DR1 to DR10 of the design review of the first-release plan, each
with the test or run of this project that answers it, and its status.
"open" names the step of the architecture's order of work that closes it.

| finding | test or run | status |
|---|---|---|
| DR1 the 1->0 write trip cannot be measured statically | benches/wtrip.sp: a transient copy of the write, level found by bisection inside one run; tests/test_wtrip.py (written at 0.89 V, at 0.91 V, never written) | done for the cell (issue 2) |
| DR2 write_trip_1to0 at the slow cold corners within the area goal | docs/study.md, attempts recorded; `conserve size cell` trades write trip, read SNM, hold SNM and area | first attempt in issue 2; optuna trade and assist study open (step 2) |
| DR3 read disturb of the asymmetric cell | benches/read.sp and the project row read_snm (15 corners, 40-sample typical Monte Carlo) in signoff/za16x16.toml | done for the cell (issue 2); the swing bench reads both stored values in step 4 |
| DR4 cells without ties fail DRC and LVS alone | za8t and ref6t drawn self-contained with their own ptap and ntap half strips; signoff drc, lvs, pex on each cell | done (issue 2) |
| DR5 the CI budget with long decks | docs/budget.md: the stand-in tile's cost per simulated ns with a convergence-checked step, and the measured cost of each CI stage | stand-in and cell stages measured (issue 2); tile decks open (step 4) |
| DR6 generated files rebuilt in place; parallel optuna | generating commands write under build/, `make accept` copies; serial seeded optuna and [[rebuilt]] | build/ and accept in place (issue 2); optuna and [[rebuilt]] open (step 2) |
| DR7 control energy and transition order in the energy bench | buffered control ports inside both tiles; energy_table order 0->1, 1->1, 1->0, 0->0 | open (step 5) |
| DR8 the energy limit on a 16-row tile | energy stand-in in the sizing objective, at 15 corners | open (step 2) |
| DR9 route for an out-of-reach row | docs/study.md holds the attempts; closing note asks for out_of_reach on the locked row; both goals measured early | cell_area_ratio measured in issue 2; split_over_offset open (step 3) |
| DR10 worst_swap planted where the spec does not ask | tests/test_spec.py on the reduction (both orders); [[fault]] worst_swap with a re-size | pytest case done (issue 2); fault open (step 2) |

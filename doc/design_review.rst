Second review of the plan: cases carried into the design
========================================================

Cases filed as issue 5 ("Cases from a second review of the plan"), found by
reading the plan and the specification. Each case below held for the plan as
written in the architecture (sections 2, 8 and 9): the plan leaves the gap
that the case describes. None of the three parts is built yet (issue 2 builds
the bitcells only), so each rule is written here, as the description the part
will be built to, and each case stands on ``signoff/pending`` until the part
and its check exist.

1. Precharge that starts before WWL has fallen
----------------------------------------------

A write of 1 leaves WZ (the wire BLB) low with WS low and WWL high. If the
cycle ends on one clock edge, PCH_B can start raising BLB while WWL, delayed by
the input buffer and the row driver, is still high; WZ high, WS low and WWL high
is exactly the write-0 condition, and the skewed inverter A flips the cell back
to 0. The 6T tile does not suffer from this edge. The plan orders only WS
against WWL.

Run at the cell level (``tests/test_review_cases.py``, deck
``tests/cases/precharge_overlap.sp``, committed za8t sizes, schematic, tt_27,
cell supply held at vdd): a write of 1 whose BLB rises back to the supply
500 ps before WWL starts to fall ends with the cell at 0; the same write with
BLB rising 300 ps after WWL has fallen keeps the 1. The case holds.

Rule for the tile (step 4) and its views (step 7): DIN, WE and PCH_B hold until
WWL has fallen through half supply. The hold time after WSEL falls is measured
at all 15 corners, published in the datasheet and the Liberty view, and the
march bench runs with exactly that hold. Pending row: ``todo:case:precharge_hold``.

2. The march bench must count disturbed stored bits
---------------------------------------------------

The locked row pattern_test says the bench counts wrong bits read and stored
bits disturbed. Reading rows 0 and 15 alone would miss a write that corrupts
rows 1 to 14 (for example through a supply assist on a row whose well strip is
shared with its neighbour).

Rule for the march bench (step 6): at the end of the run, the stored state of
all 256 cells is compared with the expected contents, and every mismatch is
added to ``errors`` with the read errors. Pending row: ``todo:case:march_counts_disturbs``.

3. One sense-enable delay for every bench
-----------------------------------------

SAE is an external port and no RSEL-to-SAE delay is fixed, so the swing bench,
the access bench and the march bench could each choose their own, and the split
of at least 100 mV might not hold at the sense enable a user applies.

Rule for the column sizes (step 3) and the tile benches (steps 4 to 6): one
minimum RSEL-to-SAE delay is fixed in the committed column sizes; swing, access
and march all use exactly that delay, and the datasheet and Liberty publish it.
Pending row: ``todo:case:one_sae_delay``.

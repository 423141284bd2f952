Review table
============

Every finding of the design reviews is listed below with the failing case,
its severity, the fix we chose and the test or run that covers it. DR1 to DR10
come from the design review of the first-release plan, C1 to C3 from the second
review (issue 5), and WA1 to WA5 from the review of the adopted write. The
review of the adopted write grades its own findings; the other severities are
ours. A status names the run that settled it, or the issue that will.

.. list-table::
   :header-rows: 1
   :widths: 6 26 7 25 20 16

   * - finding
     - failing case
     - severity
     - fix
     - test or run
     - status
   * - DR1
     - With WS low nothing but leakage holds QB of a stored 1, so a DC sweep of WWL reads a trip of 0 V.
     - high
     - wtrip is a transient copy of the tile's write, with the WWL level found by bisection inside one run.
     - ``benches/wtrip.sp``; ``tests/test_wtrip.py`` (written at 0.89 V, at 0.91 V, never written, lost at 0 V)
     - done (issue 2)
   * - DR2
     - write_trip_1to0 at 0.9 V is out of reach at ss_m40 within the area goal.
     - high
     - Write study: a 5 ns pulse with the row pair's supply floated and charge-shared to about 1.0 V by a switch at transistor level; cell c10_c2, then the smaller cell of ``conserve size cell``.
     - Sizing study; Write study; rows write_trip_1to0, write_trip_1to0_mc_worst, assist_level
     - met: 0.840 V at ss_m40 after extraction, +3.20 sigma, worst sample 0.875 V (sign-off of the accepted sizes in a clone of commit 47550ed; c10_c2 gave +3.59 sigma at 4de9a40)
   * - DR3
     - Reading a stored 1, RB lifts QB against N2 and N3 past the low trip point of inverter A.
     - high
     - Read bench with the bitlines clamped at the supply, and the project row read_snm.
     - ``benches/read.sp``; rows read_snm, read_snm_mc, read_snm_mc_worst
     - met: 55.2 mV at fs_125, +3.84 sigma, worst sample 30.9 mV (sign-off of the accepted sizes in a clone of commit 47550ed; c10_c2 gave 69.8 mV, +4.11 sigma)
   * - DR4
     - A lone cell without ties fails the latch-up rule and LVS.
     - high
     - za8t and ref6t carry their own ptap and ntap, with rails, pSD and NWell merging in the array.
     - signoff drc, lvs and pex on both cells; the kit's deck on 2x2 mirrored arrays (layout document)
     - done (issue 2)
   * - DR5
     - Tile decks as planned need about 145 CPU-minutes, past the 60-minute CI.
     - high
     - Short tile decks with a convergence-checked step, and the cost of each stage measured.
     - Simulation budget: stand-in tile, CI stages pinned to 2 cores
     - open: the tile benches measured at 60 to 118 minutes on 2 cores before any shortening (step 4)
   * - DR6
     - Sizes rebuilt in place make the rebuilt check compare a file with itself, and parallel optuna is not reproducible.
     - medium
     - Generators write under ``build/``, ``make accept`` copies, optuna runs serially with a fixed seed.
     - ``conserve size cell`` run twice into two folders gives byte-equal sizes (sizing study)
     - optuna runs one trial at a time with seed 1; two runs of ``conserve size cell`` gave byte-equal sizes at commit 47550ed and again at 4584cf1, equal to the committed ones; CI does not re-size (architecture, section 9), so no ``[[rebuilt]]`` pairs the sizes
   * - DR7
     - Control edges from ideal sources leave their energy out, and the table's order mislabels 1->1.
     - high
     - Control ports buffered inside both tiles from the measured supply; writes ordered 0->1, 1->1, 1->0, 0->0.
     - energy stand-in (kit-device buffers from the measured supply, writes in that order); energy and energy_table benches
     - open (step 5): done in the stand-in, the tile benches are not built
   * - DR8
     - On a 16-row tile the 6T saves little bitline energy, so zero_ratio is tight.
     - high
     - Energy in the sizing objective; pull-up and write driver act only where a bitline must move.
     - energy stand-in bench (Write study, section Energy)
     - open: zero_ratio 0.460 to 0.559 over the 15 corners on the stand-in; the energy rows wait for the tiles (step 5). The column periphery (colza) keeps PCH through a write and moves no column line in a 0->0 word: 0.40 fJ from the column supply for four columns at tt_27, against 277.2 fJ for a word of 1s, and up to 3.19 fC over leakage at ff_125 (The column periphery, section The zero-aware write of 0)
   * - DR9
     - An out-of-reach project row had no route to a release.
     - medium
     - Three recorded attempts in the sizing study; the closing note asks for out_of_reach on the locked row.
     - sizing study; goal cell_area_ratio in every sign-off run
     - cell_area_ratio 1.229 (sign-off of the accepted sizes); split_over_offset open (step 3)
   * - DR10
     - worst_swap was planted where the specification does not ask.
     - medium
     - Planted fault worst_swap with a re-size, and the pytest case on the reduction.
     - ``tests/test_spec.py`` (both orders); ``[[fault]]`` worst_swap
     - pytest case done; ``[[fault]]`` worst_swap re-sizes from the committed sizes (``make resize``) and is caught by spec:write_trip_1to0 (sizing study, section 11)
   * - C1
     - PCH_B raising BLB while WWL is still high writes the 1 back to 0.
     - high
     - DIN, WE and PCH_B hold until WWL has fallen through half supply; the hold is measured at 15 corners and used by march.
     - ``tests/test_review_cases.py``: tt_27, BLB up 500 ps early loses the 1, 300 ps late keeps it; ``tests/test_write_hold.py``: the row pair at ss_125, WZ restored 5 ps before the latest losing restore loses the word, at the published hold keeps it; rows write_hold, write_hold_mc_worst, read_after_write_mc_worst
     - the hold is measured and published (spec/za8t.toml [write] hold_ps) and rowpair and rdaw restore WZ that late; the tile's rule is open (todo:case:precharge_hold)
   * - C2
     - Reading rows 0 and 15 alone misses a write that disturbs rows 1 to 14.
     - medium
     - March compares all 256 stored cells at the end and counts every mismatch.
     - march bench
     - open (todo:case:march_counts_disturbs)
   * - C3
     - Each tile bench could pick its own sense-enable delay.
     - medium
     - One RSEL-to-SAE delay in the committed column sizes, used by swing, access and march.
     - column sizes; swing, access and march benches
     - delay fixed: 740 ps in sizes/column.json (``make column``), written into build/benches/read.spice; swing, access and march not built (todo:predict:column_split)
   * - WA1
     - A held 0.9 V row draws current through N4 and P2 for the whole pulse: zero_ratio 0.41 at ff_125.
     - high
     - The row pair's supply is floated and charge-shared (rowpair_za); nothing holds it during the pulse.
     - ``conserve bench energy_standin --assist recycle`` at 15 corners and ``conserve bench rowpair_split`` (Write study, section Energy)
     - open: the held current is gone, but zero_ratio is 0.467 at tt_27 and 0.559 at ff_125 on the stand-in with c10_c2 (0.449 and 0.534 with the accepted cell), over 0.3; three attempts and the floor of 0.341 without any assist show 0.3 out of reach on this periphery (the energy rows stay pending)
   * - WA2
     - A read soon after a write flips a stored 1 while the row pair recovers.
     - high
     - No read starts before 0.7 ns after WWL falls; the switch restores the pair within 20 mV of VDD by then.
     - rows assist_recovery (15 corners), read_after_write (15 corners), read_after_write_mc (40 samples, tt_27)
     - met in sign-off
   * - WA3
     - Sign-off holds write_trip_1to0 on an ideal 0.9 V; a real switch reaches 0.978 V at ss_m40.
     - high
     - wtrip measures the level of the switch at transistor level in the same run and holds the cell there.
     - rows assist_level, assist_level_mc_worst, assist_flips; the write-trip rows
     - met in sign-off
   * - WA4
     - The 5 ns pulse adds about 100 CPU-minutes to the tile benches.
     - high
     - Kept the 5 ns pulse; the tile benches' cost at 3, 5 and 8 ns is estimated in the write study.
     - Write study, section Cost of the tile benches
     - open (step 4): the estimate for 5 ns is 168 minutes on 2 cores
   * - WA5
     - The collapse drives two rows and their shared NWell, whose junction extraction leaves out.
     - medium
     - The switch is sized on the row pair (32 cells) with the NWell as the kit diode scaled to the drawn well.
     - benches wtrip, rowpair, rdaw and the energy stand-in (subcircuit nwell_za8t)
     - met in sign-off; the diode is an approximation of the junction

Rules carried into the tile
---------------------------

The three cases of the second review leave rules for parts not built yet. Each
rule stands on ``signoff/pending`` until its part and check exist.

C1, precharge hold. DIN, WE and PCH_B hold until WWL has fallen through half
supply. The hold after WSEL falls is measured on the row pair (bench whold) at the
15 corners and on 40 samples at ss_125 and ss_27, and the worst sample plus 100 ps
is published once with the write pulse (spec/za8t.toml [write] hold_ps; write
study, section The write's hold). The benches rowpair and rdaw restore WZ exactly
that late; sequence, energy and march will, and the datasheet and the Liberty view
will publish it. The 6T tile is immune, because its write leaves no cell in the write-0
condition. The cell-level run uses ``tests/cases/precharge_overlap.sp`` with the
committed sizes, on the schematic at tt_27 with the cell supply held at VDD.

C2, disturbed bits. At the end of the march run the stored state of all 256
cells is compared with the expected contents, and every mismatch is added to
``errors`` with the read errors.

C3, sense enable. One minimum RSEL-to-SAE delay is fixed in the committed column
sizes. The swing, access and march benches use exactly that delay, and the
datasheet and Liberty view publish it. `conserve size column` sets it to the worst RSEL-to-split
time of its column bench over the 15 corners, 611.4 ps at ss_125, plus 20 %, which
gives 740 ps (The column periphery, section The RSEL-to-SAE delay). `conserve bench-params
--column` writes it into build/benches/read.spice for every bench that reads.

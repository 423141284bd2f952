# Sizing study: write_trip_1to0 against area, read stability and hold (DR2, DR3, DR8)

The question (design review DR2, DR3, DR8): can write_trip_1to0, the lowest WWL
level that flips a stored 1 to 0 in a transient write of the spec's pulse, be
<= 0.9 V at all 15 corners (ss_m40 and sf_m40 above all), while hold SNM >= 180 mV
in each lobe, read SNM > 0, write_trip_0to1 <= 0.9 V, retention <= 0.55 V and
za8t's drawn area within 1.3 times ref6t's?

Answer, by measurement at the schematic level (no extraction, no mismatch
unless said):

- **With the spec's present write ([write] pulse_ns = 2.0, assist_vdd = 1.2,
  no assist): no.** No sizing found meets write_trip_1to0 inside the area
  goal. The equations' answer of `conserve size cell` needs 12.64 um2 (ratio
  1.45) and still measures 0.911 V at ss_m40 on the wtrip bench; widening by
  hand reaches 0.866 V (attempt a3) only at 1.71 times ref6t's area, and that
  cell has lost its read margin (read SNM 0 at ff_125).
- **With a cell-supply assist of 0.9 V during the WWL pulse: yes.** With a
  5 ns pulse, `conserve size cell` finds sizes that meet every guarded
  target at all 15 corners at 1.14 times ref6t's area (section 5); with the
  2 ns pulse kept, it finds sizes that meet them at 1.28 times.
- **With a 10 ns pulse and no assist: every row is met but the area is
  1.32 times ref6t's**, just past the goal.

Recommended [write] values: pulse_ns = 5.0 and assist_vdd = 0.9, the rest
unchanged (section 6). spec/za8t.toml took these values in commit ea7f0e0;
`conserve size cell --vdd 1.2 --spec spec/za8t.toml` re-run on that spec
(218 ngspice runs, 914 s on 2 processes) wrote build/sizes/za8t.json and
ref6t.json byte-equal to the committed sizes/za8t.json and sizes/ref6t.json.

## 1. How the figures were made

Every figure below is a schematic-level ngspice result on the sign-off bench
decks benches/wtrip.sp, hold.sp, read.sp and drv.sp (the other helper's decks
as of commit 77e262a for wtrip, hold and read, 3eb3550 for drv), through
src/conserve/sizing/runner.py, which runs a deck as src/conserve/sim.py does
but points its include of build/benches/write.spice at the write pulse of the
spec or attempt being sized. The kit's models, mos_tt .. mos_sf at -40, 27 and
125 C, 1.2 V. Areas are the bounding box of the drawn cell,
`conserve.layout.cells.footprint` (layout generator as of commit 70b1a1e).
The ratio is against ref6t as sized by `conserve size cell`
(P1 = P2 0.15/0.18, N1 = N2 0.3/0.13, A1 = A2 0.15/0.13 um: 8.729 um2).

- Attempts a0 .. a14: `PYTHONPATH=src .venv/bin/python -m conserve.sizing.study aN`
  (the attempts are defined in src/conserve/sizing/study.py; the spec is
  spec/za8t.toml with the attempt's changes to [write]). Each prints the figure
  at every corner and the worst corner of each row (conserve.spec.worst).
- Tool runs: `PYTHONPATH=src .venv/bin/python -m conserve size cell --vdd 1.2 --spec SPEC --out OUT`
  with SPEC spec/za8t.toml or a copy whose [write] differs as the table of
  section 5 says (the copies were made in build/study/ and are not committed;
  each differs from spec/za8t.toml only in pulse_ns and assist_vdd).
- Exploratory decks in build/study/ (not committed) were used before the
  bench decks landed and for the threshold table of section 2; they are
  named where used.

What was not run: extraction (every figure is schematic), the energy of the
assist (section 6 gives an estimate, not a measurement), the assist circuit
itself (the benches drive the cell supply from an ideal source), and
mismatch except where section 5 says so.

## 2. Why the write of a stored 1 is hard, and the lever that this kit gives

With WS low, N4 lifts QB from WZ (at the supply) as a source follower: QB
rises to about WWL - Vt(N4) and then crawls. Inverter A cannot trip below
about the threshold of N1. So WWL must exceed roughly Vt(N4) + Vt(N1), less
what the pulse and the skew of inverter A buy. At ss_m40 the minimum-length
nMOS threshold is 0.55 V: two of them are 1.1 V, and that is what attempts a0
and a1 measure (1.168 V and 1.061 V at ss_m40).

This kit's nMOS threshold falls steeply with drawn length (halo implants:
reverse short-channel effect). Constant-current threshold (100 nA x W/L,
|Vds| = 50 mV, W = 1 um), exploratory deck build/study/vt2.py, ss_m40:

| L (um) | 0.13 | 0.18 | 0.25 | 0.35 | 0.5 | 1.0 |
|---|---|---|---|---|---|---|
| nMOS Vt (V), Vsb = 0 | 0.550 | 0.488 | 0.437 | 0.399 | 0.368 | 0.328 |
| nMOS Vt (V), Vsb = 0.4 V | 0.594 | 0.536 | 0.486 | 0.447 | 0.417 | 0.376 |
| pMOS Vt (V) | 0.568 | 0.522 | 0.494 | 0.475 | 0.461 | 0.446 |

So N4 and N1 are drawn long (0.2 to 0.5 um), not wide. In the za8t layout N4
is a vertical device at the cell's edge and its length up to 0.5 um costs no
area (footprint at minimum widths: 10.033 um2 with N4 L 0.13 and with 0.5),
while N1's length widens the NMOS strip (L 0.3: 10.570 um2).

The cell-supply assist lowers inverter A's trip (the margin equations give
0.488 V at 1.2 V and 0.392 V at 0.9 V for the sizes of attempt a2 at ss_m40)
and weakens P2 for the 0->1 write, so both trips fall. Below 0.9 V it buys
little for 1->0 at ss_m40 (0.888 V at 0.9 V, 0.881 V at 0.8 V, attempts a8,
a9): N1 is then in weak inversion and Q falls too slowly within the pulse.

## 3. The first attempt: the starting sizes, the spec's write (a0)

Sizes: P1 0.15/0.5, N1 0.5/0.13, P2 0.15/0.13, N2 0.5/0.13, N3 0.5/0.13,
N4 0.3/0.13, RA 0.15/0.13, RB 0.15/0.13 um (sizes/za8t.json of the skeleton);
pulse 2 ns, edges 50 ps, no assist. Area 10.96 um2 (1.26 x ref6t).
Command: `PYTHONPATH=src .venv/bin/python -m conserve.sizing.study a0`.

| corner | write_trip_1to0 (V) | write_trip_0to1 (V) | hold, stored 0 (mV) | hold, stored 1 (mV) | read, stored 0 (mV) | read, stored 1 (mV) |
|---|---|---|---|---|---|---|
| tt_m40 | 1.055 | 0.936 | 515.6 | 465.9 | 276.5 | 212.4 |
| tt_27 | 0.969 | 0.906 | 498.4 | 429.4 | 265.2 | 182.9 |
| tt_125 | 0.823 | 0.875 | 472.8 | 367.7 | 238.1 | 123.3 |
| ff_m40 | 0.942 | 0.898 | 508.1 | 421.1 | 262.6 | 168.0 |
| ff_27 | 0.848 | 0.882 | 491.4 | 383.7 | 249.4 | 134.5 |
| ff_125 | 0.680 | 0.866 | 466.3 | 319.7 | 219.6 | 69.3 |
| ss_m40 | **1.168** | 0.948 | 522.7 | 509.8 | 293.4 | 255.8 |
| ss_27 | 1.092 | 0.921 | 506.8 | 475.3 | 284.7 | 231.6 |
| ss_125 | 0.960 | 0.889 | 481.7 | 416.7 | 260.9 | 178.6 |
| fs_m40 | 0.993 | 0.871 | 491.1 | 452.3 | 255.5 | 185.5 |
| fs_27 | 0.906 | 0.843 | 472.6 | 413.4 | 242.6 | 153.7 |
| fs_125 | 0.759 | 0.812 | 445.4 | 350.2 | 211.9 | 90.6 |
| sf_m40 | 1.119 | **0.976** | 530.7 | 473.6 | 299.2 | 241.3 |
| sf_27 | 1.035 | 0.960 | 518.5 | 441.4 | 289.8 | 214.8 |
| sf_125 | 0.889 | 0.939 | 496.1 | 382.8 | 266.2 | 159.2 |

write_trip_1to0 misses the 0.9 V limit at 10 of 15 corners, worst 1.168 V at
ss_m40; write_trip_0to1 misses at 6, worst 0.976 V at sf_m40. Hold (worst
319.7 mV, ff_125) and read (worst 69.3 mV, ff_125, the stored 1) are met.

## 4. Attempts

Each row: what was changed from a0 (or from the attempt named), the write
pulse and the cell supply during it, the drawn area (and its ratio to
ref6t's 8.729 um2), and the worst figure of each row with its corner over the
15 corners. Command: `PYTHONPATH=src .venv/bin/python -m conserve.sizing.study aN`.
Widths/lengths in um.

| attempt | what was changed | pulse, cell supply | area um2 (ratio) | write_trip_1to0 | write_trip_0to1 | hold_snm | read_snm |
|---|---|---|---|---|---|---|---|
| a0 | first attempt: the starting sizes of sizes/za8t.json, the spec's write pulse | 2 ns, 1.2 V | 10.96 (1.26) | 1.168 V, ss_m40 | 0.976 V, sf_m40 | 319.7 mV, ff_125 | 69.3 mV, ff_125 |
| a1 | inverter A skewed by width (N1 2.0/0.13) and a long weak P1 (0.15/0.5); N4 widened to 1.0/0.13 | 2 ns, 1.2 V | 19.35 (2.22) | 1.061 V, ss_m40 | 0.765 V, sf_m40 | 245.7 mV, ff_125 | 0.0 mV, ff_125 |
| a2 | long channels: N4 0.3/0.5, N1 0.5/0.3, P1 0.15/0.3 | 2 ns, 1.2 V | 10.77 (1.23) | 0.968 V, ss_m40 | 1.191 V, ff_125 | 295.3 mV, ff_125 | 44.8 mV, ff_125 |
| a3 | long and wide: N4 0.8/0.5, N1 1.0/0.5, P1 0.15/0.5 | 2 ns, 1.2 V | 14.96 (1.71) | 0.866 V, ss_m40 | 0.799 V, sf_125 | 227.0 mV, ff_125 | 0.0 mV, ff_125 |
| a4 | a2 with a 5 ns write pulse | 5 ns, 1.2 V | 10.77 (1.23) | 0.918 V, ss_m40 | 1.186 V, ff_125 | 295.3 mV, ff_125 | 44.8 mV, ff_125 |
| a5 | a2 with a 10 ns write pulse | 10 ns, 1.2 V | 10.77 (1.23) | 0.891 V, ss_m40 | 1.185 V, ff_125 | 295.3 mV, ff_125 | 44.8 mV, ff_125 |
| a6 | a2 with WS timing: ws_lead 500 ps, ws_lag 1000 ps | 2 ns, 1.2 V | 10.77 (1.23) | 0.967 V, ss_m40 | 1.192 V, ff_125 | 295.3 mV, ff_125 | 44.8 mV, ff_125 |
| a7 | a2 with a cell-supply assist of 1.0 V during the WWL pulse | 2 ns, 1.0 V | 10.77 (1.23) | 0.908 V, ss_m40 | 0.967 V, sf_125 | 295.3 mV, ff_125 | 44.8 mV, ff_125 |
| a8 | a2 with a cell-supply assist of 0.9 V | 2 ns, 0.9 V | 10.77 (1.23) | 0.888 V, ss_m40 | 0.861 V, sf_125 | 295.3 mV, ff_125 | 44.8 mV, ff_125 |
| a9 | a2 with a cell-supply assist of 0.8 V | 2 ns, 0.8 V | 10.77 (1.23) | 0.881 V, ss_m40 | 0.758 V, sf_125 | 295.3 mV, ff_125 | 44.8 mV, ff_125 |
| a10 | a2 with assist 0.9 V and a 5 ns pulse | 5 ns, 0.9 V | 10.77 (1.23) | 0.820 V, ss_m40 | 0.853 V, sf_125 | 295.3 mV, ff_125 | 44.8 mV, ff_125 |
| a11 | a2 with assist 1.0 V and a 5 ns pulse | 5 ns, 1.0 V | 10.77 (1.23) | 0.851 V, ss_m40 | 0.960 V, sf_125 | 295.3 mV, ff_125 | 44.8 mV, ff_125 |
| a12 | a3 with a 5 ns pulse, no assist | 5 ns, 1.2 V | 14.96 (1.71) | 0.820 V, ss_m40 | 0.789 V, sf_125 | 227.0 mV, ff_125 | 0.0 mV, ff_125 |
| a13 | no assist, 10 ns pulse: N4 0.6/0.5, N1 0.6/0.3, P1 0.15/0.3, N2 = N3 0.6 | 10 ns, 1.2 V | 11.92 (1.37) | 0.858 V, ss_m40 | 0.859 V, sf_125 | 289.2 mV, ff_125 | 61.4 mV, ff_125 |
| a14 | no assist, 5 ns pulse: a3 with N2 = N3 1.0 for the read margin | 5 ns, 1.2 V | 14.84 (1.70) | 0.832 V, ss_m40 | 0.789 V, sf_125 | 241.5 mV, ff_125 | 76.2 mV, ff_125 |
| a15 | the recommended sizes of `conserve size cell` (5 ns, 0.9 V) with RB and RA widened to 0.25/0.13 | 5 ns, 0.9 V | 9.97 (1.14) | 0.871 V, ss_m40 | 0.861 V, sf_125 | 344.4 mV, ff_125 | 42.7 mV, ff_125 |
| a16 | the recommended sizes with N2 = N3 widened to 0.5/0.13 (against RB 0.15) | 5 ns, 0.9 V | 10.54 (1.21) | 0.880 V, ss_m40 | 0.861 V, sf_125 | 360.0 mV, ff_125 | 108.9 mV, ff_125 |

Read from the table:

- Skewing inverter A by width (a1) barely moves the 1->0 trip (1.168 to
  1.061 V) at over twice the area and loses the read margin of the stored 1:
  the trip of inverter A cannot go below N1's threshold, and the read disturb
  (RB lifting QB against N2 + N3) then crosses it.
- Long N4 and N1 (a2) buy 0.2 V at no area, but a long N4 is too weak against
  P2 for the 0->1 write without assist (1.19 V at ff_125).
- The pulse width buys 50 mV from 2 to 5 ns and another 27 mV to 10 ns (a4,
  a5); WS lead and lag buy nothing (a6): once WWL has fallen QB floats and no
  longer rises.
- The assist at 0.9 V buys 80 mV on 1->0 and 0.33 V on 0->1 (a8 against a2);
  with a 5 ns pulse (a10) both trips meet the 0.87 V target at 1.23 x.
- Without assist, both trips are met only by wide long devices; the read
  margin then needs wide N2 = N3 too (a12, a14: 1.7 x); a 10 ns pulse brings
  it to 1.37 x (a13).
- N2 = N3 against RB (a15, a16, from the recommended sizes): widening
  N2 = N3 to 0.5 um raises the read margin of the stored 1 from 41.8 to
  108.9 mV at ff_125 but costs 12 mV of write_trip_1to0 at ss_m40 (their
  drain and T capacitance on QB) and 6 % of area. Widening RA and RB to
  0.25 um costs no drawn area in this generator, moves the read margin by
  +0.9 mV (measured; the narrow 0.15 um device is not the weakest per width
  in this kit) and write_trip_1to0 by +2.3 mV, past the 0.87 V guarded
  target. RB's width is left to the bitline split of the column sizing.

## 5. `conserve size cell` on each write choice

The tool (src/conserve/sizing/cell.py) as of commit bc92102, except where said.
Each run sized ref6t first: P1 = P2 0.15/0.18, N1 = N2 0.3/0.13,
A1 = A2 0.15/0.13 um, 8.729 um2, hold 415.1 mV at ff_125, read 146.6 mV at
ff_125, write trips 0.845 V at ss_m40, the same in every run (its write
needs no assist and is fast enough at 2 ns). The kit's own 6T bitcell, drawn
under SRAM rules, is about 4.8 um2 (architecture.md); ours is drawn under
the ordinary rules with its own ties (DR4).

| [write] | za8t sizes (w/l um) | area um2 (ratio) | write_trip_1to0 | write_trip_0to1 | hold_snm | read_snm | retention | runs, wall |
|---|---|---|---|---|---|---|---|---|
| 2 ns, no assist (spec as it is) | equations' answer: P1 0.15/0.3 N1 0.6/0.3 P2 0.15/0.13 N2 = N3 0.47/0.13 N4 0.78/0.5 RA RB 0.15/0.13; no grid point within the area goal | 12.64 (1.45) UNMET | **0.911 V, ss_m40** UNMET | 0.778 V, sf_125 | 282.8 mV, ff_125 | **25.3 mV, ff_125** UNMET | 0.27 V, fs_125 | 120, 315 s (commit 4b11eed) |
| 2 ns, 0.9 V | P1 0.15/0.2 N1 0.35/0.3 P2 0.15/0.13 N2 = N3 0.315/0.13 N4 0.6/0.5 RA 0.15/0.13 RB 0.2/0.13 | 11.15 (1.28) | 0.863 V, ss_m40 | 0.656 V, sf_m40 | 331.4 mV, ff_125 | 43.3 mV, ff_125 | 0.25 V, fs_125 | 218, 635 s |
| **5 ns, 0.9 V (recommended)** | P1 0.15/0.2 N1 0.3/0.2 P2 0.15/0.13 N2 = N3 0.305/0.13 N4 0.27/0.5 RA RB 0.15/0.13 | 9.97 (1.14) | 0.868 V, ss_m40 | 0.861 V, sf_125 | 344.4 mV, ff_125 | 41.8 mV, ff_125 | 0.22 V, fs_125 | 218, 908 s |
| 5 ns, 0.9 V, first form of the tool | P1 0.15/0.2 N1 0.35/0.2 P2 0.15/0.13 N2 = N3 0.335/0.13 N4 0.315/0.4 RA RB 0.15/0.13 | 10.10 (1.16) | 0.870 V, ss_m40 | 0.773 V, sf_125 | 340.3 mV, ff_125 | 45.8 mV, ff_125 | 0.22 V, fs_125 | 293, 473 s (commit 4b11eed) |
| 5 ns, 1.0 V, first form of the tool | no grid point met; the equations' answer P1 0.15/0.3 N1 0.3/0.2 N2 = N3 0.335 N4 0.355/0.4 is written | 10.11 (1.16) | **0.891 V, ss_m40** UNMET | 0.825 V, sf_125 | 320.4 mV, ff_125 | **25.0 mV, ff_125** UNMET | 0.22 V, fs_125 | 548, 686 s (commit 4b11eed) |
| 10 ns, no assist | P1 0.15/0.2 N1 0.5/0.3 P2 0.15/0.13 N2 = N3 0.4/0.13 N4 0.565/0.5 RA RB 0.15/0.13 | **11.56 (1.32)** UNMET | 0.870 V, ss_m40 | 0.863 V, sf_125 | 318.7 mV, ff_125 | 42.2 mV, ff_125 | 0.26 V, fs_125 | 197, 742 s |

(Guarded targets of spec/za8t.toml [targets]: trips <= 0.87 V, hold >= 200 mV,
read >= 40 mV, retention <= 0.50 V, ratio <= 1.3.) The first form of the tool
(commit 4b11eed) put its grid around the equations' first, optimistic answer;
the 5 ns, 1.0 V choice was not re-run with the later form. The first form
also ran the 2 ns, 0.9 V choice and wrote an unmet cell (read 25.0 mV,
write_trip_1to0 0.947 V at ss_m40); the later form, which solves the
equations again moved by the benches' offsets, found the sizes in the table.

Mismatch, recommended sizes: the spec's 40 fixed-seed samples at tt_m40,
tt_27 and tt_125 (seeds 10001 .. 10040, as `conserve bench --samples 40
--seed 1`), on wtrip.sp, hold.sp and read.sp with the recommended write:
worst write_trip_1to0 0.778 V (tt_m40, seed 10009), write_trip_0to1 0.826 V
(tt_125, seed 10033), hold 372.4 mV (tt_125, seed 10040), read 54.0 mV
(tt_125, seed 10016): every guarded target met. Command:
`PYTHONPATH=src .venv/bin/python -m conserve.sizing.study mc build/sizes/za8t.json build/study/spec_recommended.toml`
(360 runs, 217 s on 2 processes). Retention was not run under mismatch.

The same command run twice into two output folders gave byte-equal
za8t.json and ref6t.json (the netlists differ only in the line naming the
sizes file they came from).

The recommended run (5 ns, 0.9 V) found its result at the third equations'
answer (the benches' offsets at the first answer: write_trip_1to0 +0.074 V,
write_trip_0to1 -0.039 V, hold +3.2 mV, read -17.1 mV), which the grid
screen found to be the smallest candidate that meets everything. Its margins
over the guarded targets are thin (write_trip_1to0 1.6 mV, read 1.8 mV): the
tool takes the smallest drawn area that meets every guarded target, so the
spec's guard bands are the whole margin left for extraction. The area goal
leaves room (1.14 against 1.3): attempt a10 (N4 0.3/0.5, N1 0.5/0.3,
P1 0.15/0.3, N2 = N3 0.5, 1.23 x) gives 50 mV more on write_trip_1to0 at the
same write.

## 6. Recommended [write] values

    pulse_ns = 5.0      # was 2.0
    assist_vdd = 0.9    # was 1.2 (no assist)
    edge_ps = 50, ws_lead_ps = 100, ws_lag_ps = 100, settle_ns = 1.0   # unchanged

Why:

- It meets every guarded target at all 15 corners with the smallest cell of
  the choices measured (1.14 x ref6t), which leaves area for margin after
  extraction, where the QB node gains capacitance and write_trip_1to0 rises.
- It has the smallest N4 (0.27/0.5 um): the gate load on WWL per cell is
  the smallest of the choices, which matters for write_energy_zero_ratio
  (DR8: WWL and WS swing on every write). The 2 ns choice needs N4 0.6/0.5
  and the 10 ns no-assist choice N4 0.565/0.5, about twice the WWL gate
  width, and more area.
- A 5 ns write pulse suits the client (small register memories of a sensor
  node); write speed is no row of the specification.
- ws_lead and ws_lag bought nothing (a6); they stay at 100 ps.

What the assist costs and needs (not built, not measured):

- The cell supply of the written row must fall to 0.9 V for the pulse and
  return: a row supply switch in the row periphery (for example a pMOS header
  from VDD and one from a 0.9 V rail, or a clamp) drawn from kit devices; the
  bench models it as an ideal source (benches/wtrip.sp, v_assist during the
  WWL pulse). Its energy counts in the ZA tile's write energy (DR2, DR8).
  Estimate, not measured: a 16-cell row supply of about 25 fF restored by
  0.3 V from a 1.2 V supply is about 9 fJ a write, plus the switch's gates.
- In the za8t layout VDD runs as a rail on the cell's top edge, shared with
  the mirrored neighbour row; if the tile keeps that, the assist lowers two
  rows at once. The other row is not written (WWL low, WS high) and holds at
  0.9 V (retention worst 0.22 V), but the switch then drives twice the
  capacitance. The tile's floorplan decides.
- In the 0->1 write the assist helps (P2 weaker), and cells written 0->0 or
  1->1 keep their state (WZ matches QB).
- benches/wtrip.sp lowers the supply only while WWL is high (tw1 to tw2+tr);
  the sequence and march benches and the row driver must do the same.

## 7. The margin equations against the benches

src/conserve/sizing/equations.py on the fitted device model
(src/conserve/sizing/devmodel.py: an alpha-power law with a smooth
subthreshold tail, DIBL and body effect, fitted per corner on W 0.15, 0.3,
1 um and L 0.13 .. 1 um, within about 10 % of the kit's currents from
subthreshold to 1.2 V in the exploratory comparison build/study/dm.py at
tt_27, ss_m40 and ff_125). At one point (tt_27, the sizes of
tests/cases/sizing_point_za8t.json), tests/test_sizing_equations.py checks
each equation against the bench deck that measures the same figure: device
current within 25 %, inverter A's trip within 15 %, hold SNM within 10 %,
read SNM and the read disturb level within 30 %, the write trips within 15 %
(run: `PYTHONPATH=src .venv/bin/python -m pytest tests/test_sizing_equations.py`,
7 passed). Across the attempts the equations run optimistic on the read
SNM of the stored 1 (by about 15 mV) and on write_trip_1to0 with an assist
at ss_m40 (0.80 V against 0.89 V for a8): they leave out the time that Q
takes to fall. The tool therefore moves the equations by the offsets that
the benches show at its answer and solves again, then checks every
candidate on the benches; the equations only steer.

## 8. The adopted sizes after extraction (sign-off run)

The adopted write (pulse_ns = 5.0, assist_vdd = 0.9) and the committed sizes, made
by `conserve size cell --vdd 1.2 --spec spec/za8t.toml` with the layout generator
after the BLB pad fix (commit 8a239d3), whose footprint moved the tool's answer to
a wider, shorter N4 (za8t P1 0.15/0.2, N1 0.3/0.2, P2 0.15/0.13, N2 0.305/0.13, N3 0.305/0.13, N4 0.385/0.4, RA 0.15/0.13, RB 0.15/0.13 um; area 10.112 um2, ratio 1.158), extracted with
R and C by sign-off and simulated on the sign-off decks:
`signoff run signoff/za16x16.toml -j 7 --out build/signoff-lead` (SIGNOFF OPEN;
every cell row met). Worst of the two lobes or states at each corner:

| corner | hold_snm (mV) | read_snm (mV) | write_trip_0to1 (V) | write_trip_1to0 (V) | retention (V) |
|---|---|---|---|---|---|
| tt_m40 | 462.6 | 163 | 0.6633 | 0.757 | 0.1 |
| tt_27 | 434.7 | 137 | 0.6516 | 0.6727 | 0.13 |
| tt_125 | 388.5 | 88.91 | 0.6492 | 0.5344 | 0.18 |
| ff_m40 | 420.5 | 120.2 | 0.6492 | 0.6656 | 0.1 |
| ff_27 | 392.8 | 92.15 | 0.6492 | 0.5789 | 0.13 |
| ff_125 | 345.4 | 42.15 | 0.6609 | 0.423 | 0.18 |
| ss_m40 | 501.6 | 204.6 | 0.668 | 0.8895 | 0.12 |
| ss_27 | 474 | 181.2 | 0.6504 | 0.784 | 0.14 |
| ss_125 | 429.4 | 136.3 | 0.6422 | 0.6422 | 0.18 |
| fs_m40 | 449.9 | 130.5 | 0.5953 | 0.6914 | 0.15 |
| fs_27 | 420.4 | 102.3 | 0.5836 | 0.607 | 0.18 |
| fs_125 | 374.3 | 51.6 | 0.5801 | 0.4699 | 0.22 |
| sf_m40 | 466.4 | 196.9 | 0.7207 | 0.8273 | 0.12 |
| sf_27 | 441.2 | 172.8 | 0.716 | 0.743 | 0.14 |
| sf_125 | 396.8 | 127.9 | 0.7184 | 0.6023 | 0.17 |

Under mismatch (40 samples at each of tt_m40, tt_27, tt_125, same run): hold
367.1 mV (tt_125, sample 9), read 44.7 mV (tt_125, sample 6), write_trip_0to1
0.700 V (tt_m40, sample 9), write_trip_1to0 0.792 V (tt_m40, sample 40),
retention 0.20 V (tt_125, sample 14).

At each cell row's own two worst corners of that run (issue 7), 40 samples each
with signoff's seeds 1 to 40 (rows `*_mc_worst` of signoff/za16x16.toml), the cell
fails twice. write_trip_1to0 at ss_m40 has a sigma of 19.3 mV and its worst sample
at 0.932 V (sample 40), with 15 of the 80 samples at ss_m40 and sf_m40 above 0.9 V.
The read SNM of the stored 1 at ff_125 has a sigma of 21.1 mV and reaches 0 mV in
sample 6, so that cell flips on read. Every other cell row holds at least 10 sigma.
docs/margins.md gives each row's margin in sigma, made by `conserve margins` from
the same run's values. The 6T reference, sampled the same way, misses 0.9 V on its
write trip at sf_m40 (0.905 V, 2 of 80 samples) and keeps 102 mV of read SNM.

Extraction moved write_trip_1to0 at ss_m40 from 0.866 V (schematic, the tool's
prediction) to 0.889 V: 23 mV of the 30 mV guard band, 11 mV left to the limit.
The read margin at ff_125 is 42 mV. These margins are thin; the write assist
that they rest on is drawn nowhere yet (the bench supplies the 0.9 V cell
supply from an ideal source) and its circuit and energy belong to the tile
(pending: todo:cell:write_assist).

# Sizing study: the za8t write against area, read stability and hold

za8t writes a 0 into a stored 1 by lifting QB through N4 from WZ (the bitline
BLB, at the supply) while WS is low, until inverter A trips. The specification
holds write_trip_1to0, the lowest WWL level that flips a stored 1 in a
transient write of the spec's pulse, to at most 0.9 V at all 15 corners. The
same cell must keep hold SNM of at least 180 mV in each lobe, read SNM above 0,
write_trip_0to1 of at most 0.9 V and retention of at most 0.55 V, and its drawn
area must stay within 1.3 times ref6t's. Design review DR2 expected the slow
cold corners (ss_m40 and sf_m40 above all) to put this out of reach, and DR3
and DR8 tie the answer to the read margin and the write energy.

The write study (Write study: the row-pair write assist and the cell sizes) has since
replaced the write and the sizes below. The cell supply of the written row pair is now
floated and charge-shared by a switch at transistor level, and the cell is candidate
c10_c2. This document keeps the sizing study as it was run.

We adopted a 5 ns write pulse with the written row's cell supply lowered to
0.9 V while WWL is high (a write assist), and the sizes that `conserve size
cell` finds for that write. With the spec's original write (`[write]`
pulse_ns = 2.0, assist_vdd = 1.2, so no assist) no sizing met write_trip_1to0
inside the area goal. The write choices compare as follows, at the schematic
level and without mismatch:

| write | result at the 15 corners |
|---|---|
| 2 ns, no assist | Not met. The answer of the tool's equations needs 12.64 um2 (ratio 1.45) and still measures 0.911 V at ss_m40 on the wtrip bench. Hand-picked wider devices reach 0.866 V (attempt a3) only at 1.71 times ref6t's area, and that cell has lost its read margin (read SNM 0 at ff_125). |
| 2 ns, 0.9 V assist | `conserve size cell` meets every guarded target at 1.28 times ref6t's area. |
| 5 ns, 0.9 V assist | `conserve size cell` meets every guarded target at 1.14 times ref6t's area (section 5). |
| 10 ns, no assist | Every row is met, but the area is 1.32 times ref6t's, just past the goal. |

spec/za8t.toml took pulse_ns = 5.0 and assist_vdd = 0.9 in commit ea7f0e0
(section 6). Re-run on that spec, `conserve size cell --vdd 1.2 --spec
spec/za8t.toml` (218 ngspice runs, 914 s on 2 processes, recorded in commit
3d7a2a1) wrote build/sizes/za8t.json and ref6t.json byte-equal to the sizes
committed at that time (N4 0.27/0.5). The layout fix of issue 2 then changed
the cell's footprint, and the tool moved to N4 0.385/0.4 at 10.112 um2 (ratio
1.158). Those are the committed sizes. After extraction they meet every cell
row at the 15 corners, with write_trip_1to0 at 0.889 V at ss_m40, but under
mismatch at the worst corners both write_trip_1to0 and the read of a stored 1
fail (section 8). The assist circuit is not drawn yet.

## 1. How the figures were made

Sections 2 to 7 are schematic-level ngspice results. They use the sign-off
bench decks benches/wtrip.sp, hold.sp and read.sp as of commit 77e262a and
benches/drv.sp as of commit 3eb3550, run through src/conserve/sizing/runner.py.
The runner runs a deck as src/conserve/sim.py does, except that the deck's
include of build/benches/write.spice points at the write pulse of the spec or
attempt being sized. The models are the kit's mos_tt to mos_sf sections at
-40, 27 and 125 C and 1.2 V.

Areas are the bounding box of the drawn cell from
`conserve.layout.cells.footprint`, with the layout generator of commit 70b1a1e.
That generator drew the BLB landing of a long N4 over the VDD rail, a BLB to
VDD short that the layout fix of commit 8a239d3 removed (Layout of the bitcells,
section "N4's BLB landing"). The areas in sections 2 to 6 are that generator's,
and section 8 gives the sizes and area after the fix. Ratios are against ref6t
as sized by `conserve size cell` (P1 = P2 0.15/0.18, N1 = N2 0.3/0.13,
A1 = A2 0.15/0.13 um, 8.729 um2).

The runs are of three kinds:

- Attempts a0 to a16 are run with
  `PYTHONPATH=src .venv/bin/python -m conserve.sizing.study aN`. The attempts
  are defined in src/conserve/sizing/study.py, and each uses spec/za8t.toml
  with the attempt's own changes to `[write]`. Each prints the figure at every
  corner and the worst corner of each row (conserve.spec.worst). Attempts a0
  to a14 were recorded in commit 7cab67e and a15 and a16 in commit 6b294b2.
- Tool runs are
  `PYTHONPATH=src .venv/bin/python -m conserve size cell --vdd 1.2 --spec SPEC --out OUT`,
  with SPEC either spec/za8t.toml or a copy in build/study/ (not committed)
  that differs from it only in pulse_ns and assist_vdd, as the table of
  section 5 gives.
- Exploratory decks in build/study/ (not committed) were used before the bench
  decks landed and for the threshold table of section 2. Each is named where
  it is used.

Not run in the study: the energy of the assist (section 6 gives an estimate,
not a measurement), the assist circuit itself (the benches drive the cell
supply from an ideal source), and retention under mismatch. Mismatch was run
only where sections 5 and 8 say so, and extraction only in section 8.

## 2. Why the write of a stored 1 is hard

With WS low, N4 lifts QB from WZ (at the supply) as a source follower, so QB
rises to about WWL - Vt(N4) and then crawls. Inverter A cannot trip below about
the threshold of N1. WWL must therefore exceed roughly Vt(N4) + Vt(N1), less
what the pulse and the skew of inverter A buy. At ss_m40 the minimum-length
nMOS threshold is 0.55 V, so two of them are 1.1 V. That is what attempts a0
and a1 measure (1.168 V and 1.061 V at ss_m40).

In this kit the nMOS threshold falls steeply with drawn length, because of the
halo implants (reverse short-channel effect). The table gives the
constant-current threshold (100 nA x W/L, |Vds| = 50 mV, W = 1 um) at ss_m40,
from the exploratory deck build/study/vt2.py.

| L (um) | 0.13 | 0.18 | 0.25 | 0.35 | 0.5 | 1.0 |
|---|---|---|---|---|---|---|
| nMOS Vt (V), Vsb = 0 | 0.550 | 0.488 | 0.437 | 0.399 | 0.368 | 0.328 |
| nMOS Vt (V), Vsb = 0.4 V | 0.594 | 0.536 | 0.486 | 0.447 | 0.417 | 0.376 |
| pMOS Vt (V) | 0.568 | 0.522 | 0.494 | 0.475 | 0.461 | 0.446 |

We therefore draw N4 and N1 long (0.2 to 0.5 um) rather than wide. In the za8t
layout N4 is a vertical device at the cell's edge, and a length of up to 0.5 um
costs it no area (the footprint at minimum widths is 10.033 um2 with N4 at
L 0.13 and at L 0.5). N1's length widens the NMOS strip (10.570 um2 at L 0.3).

The cell-supply assist lowers the trip point of inverter A and weakens P2 for
the 0->1 write, so both write trips fall. For the sizes of attempt a2 at
ss_m40, the margin equations put inverter A's trip at 0.488 V on a 1.2 V supply
and at 0.392 V on 0.9 V. Below 0.9 V the assist buys little for 1->0 at ss_m40
(0.888 V at 0.9 V and 0.881 V at 0.8 V, attempts a8 and a9), because N1 is
then in weak inversion and Q falls too slowly within the pulse.

## 3. The starting sizes with the spec's first write (a0)

The starting sizes are those of the skeleton's sizes/za8t.json (P1 0.15/0.5,
N1 0.5/0.13, P2 0.15/0.13, N2 0.5/0.13, N3 0.5/0.13, N4 0.3/0.13,
RA 0.15/0.13, RB 0.15/0.13 um), written with a 2 ns pulse, 50 ps edges and no
assist. The drawn area is 10.96 um2 (1.26 times ref6t's). Command:
`PYTHONPATH=src .venv/bin/python -m conserve.sizing.study a0`.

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

write_trip_1to0 misses the 0.9 V limit at 10 of the 15 corners, with the worst
at 1.168 V at ss_m40. write_trip_0to1 misses at 6 corners, worst 0.976 V at
sf_m40. Hold (worst 319.7 mV at ff_125) and read (worst 69.3 mV for the stored
1 at ff_125) are met.

## 4. Attempts

Each row gives what was changed from a0 (or from the attempt named), the write
pulse and the cell supply during it, the drawn area with its ratio to ref6t's
8.729 um2, and the worst figure of each row over the 15 corners with its
corner. Widths and lengths are in um. Command:
`PYTHONPATH=src .venv/bin/python -m conserve.sizing.study aN`.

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

What the table shows:

- Skewing inverter A by width (a1) barely moves the 1->0 trip (from 1.168 to
  1.061 V) at over twice the area, and it loses the read margin of the stored
  1. The trip of inverter A cannot go below N1's threshold, and the read
  disturb (RB lifting QB against N2 and N3) then crosses it.
- Long N4 and N1 (a2) buy 0.2 V at no area. A long N4 is, however, too weak
  against P2 for the 0->1 write without an assist (1.19 V at ff_125).
- A longer pulse buys 50 mV from 2 to 5 ns and another 27 mV from 5 to 10 ns
  (a4, a5). WS lead and lag buy nothing (a6), because QB floats and stops
  rising once WWL has fallen.
- The assist at 0.9 V buys 80 mV on 1->0 and 0.33 V on 0->1 (a8 against a2).
  With a 5 ns pulse (a10) both trips meet the 0.87 V target at 1.23 times
  ref6t's area.
- Without an assist, both trips are met only by wide, long devices, and the
  read margin then needs wide N2 and N3 as well (a12 and a14, 1.7 times). A
  10 ns pulse brings this to 1.37 times (a13).
- a15 and a16 trade N2 and N3 against RB, starting from the recommended sizes.
  Widening N2 and N3 to 0.5 um raises the read margin of the stored 1 from 41.8
  to 108.9 mV at ff_125, but it costs 12 mV of write_trip_1to0 at ss_m40 (their
  drain and T capacitance load QB) and 6 % of area. Widening RA and RB to
  0.25 um costs no drawn area in this generator. It moves the read margin by
  +0.9 mV, since the narrow 0.15 um device is not the weakest per width in this
  kit, and write_trip_1to0 by +2.3 mV, which takes it past the 0.87 V guarded
  target. RB's width is left to the bitline split of the column sizing.

## 5. `conserve size cell` on each write choice

The tool is src/conserve/sizing/cell.py at commit bc92102, except for the rows
marked with commit 4b11eed, an earlier form of the tool. Every run sized ref6t
first and got the same result each time: P1 = P2 0.15/0.18, N1 = N2 0.3/0.13,
A1 = A2 0.15/0.13 um, 8.729 um2, hold 415.1 mV at ff_125, read 146.6 mV at
ff_125 and write trips of 0.845 V at ss_m40. Its write needs no assist and is
fast enough at 2 ns. The kit's own 6T bitcell, drawn under the SRAM rules
with its ties outside the cell, takes 3.01 um2 a bit, as measured from the
kit's array GDS (Layout of the bitcells, section "Pitch and area"). Ours is
drawn under the ordinary rules with its own ties (design review DR4).

The guarded targets of spec/za8t.toml `[targets]` are trips of at most 0.87 V,
hold of at least 200 mV, read of at least 40 mV, retention of at most 0.50 V
and an area ratio of at most 1.3.

| [write] | za8t sizes (w/l um) | area um2 (ratio) | write_trip_1to0 | write_trip_0to1 | hold_snm | read_snm | retention | runs, wall |
|---|---|---|---|---|---|---|---|---|
| 2 ns, no assist (the spec's first write), tool at 4b11eed | equations' answer: P1 0.15/0.3 N1 0.6/0.3 P2 0.15/0.13 N2 = N3 0.47/0.13 N4 0.78/0.5 RA RB 0.15/0.13; no grid point within the area goal | 12.64 (1.45) UNMET | **0.911 V, ss_m40** UNMET | 0.778 V, sf_125 | 282.8 mV, ff_125 | **25.3 mV, ff_125** UNMET | 0.27 V, fs_125 | 120, 315 s (commit 4b11eed) |
| 2 ns, 0.9 V | P1 0.15/0.2 N1 0.35/0.3 P2 0.15/0.13 N2 = N3 0.315/0.13 N4 0.6/0.5 RA 0.15/0.13 RB 0.2/0.13 | 11.15 (1.28) | 0.863 V, ss_m40 | 0.656 V, sf_m40 | 331.4 mV, ff_125 | 43.3 mV, ff_125 | 0.25 V, fs_125 | 218, 635 s |
| **5 ns, 0.9 V (recommended)** | P1 0.15/0.2 N1 0.3/0.2 P2 0.15/0.13 N2 = N3 0.305/0.13 N4 0.27/0.5 RA RB 0.15/0.13 | 9.97 (1.14) | 0.868 V, ss_m40 | 0.861 V, sf_125 | 344.4 mV, ff_125 | 41.8 mV, ff_125 | 0.22 V, fs_125 | 218, 908 s |
| 5 ns, 0.9 V, tool at 4b11eed | P1 0.15/0.2 N1 0.35/0.2 P2 0.15/0.13 N2 = N3 0.335/0.13 N4 0.315/0.4 RA RB 0.15/0.13 | 10.10 (1.16) | 0.870 V, ss_m40 | 0.773 V, sf_125 | 340.3 mV, ff_125 | 45.8 mV, ff_125 | 0.22 V, fs_125 | 293, 473 s (commit 4b11eed) |
| 5 ns, 1.0 V, tool at 4b11eed | no grid point met; the equations' answer P1 0.15/0.3 N1 0.3/0.2 N2 = N3 0.335 N4 0.355/0.4 is written | 10.11 (1.16) | **0.891 V, ss_m40** UNMET | 0.825 V, sf_125 | 320.4 mV, ff_125 | **25.0 mV, ff_125** UNMET | 0.22 V, fs_125 | 548, 686 s (commit 4b11eed) |
| 10 ns, no assist | P1 0.15/0.2 N1 0.5/0.3 P2 0.15/0.13 N2 = N3 0.4/0.13 N4 0.565/0.5 RA RB 0.15/0.13 | **11.56 (1.32)** UNMET | 0.870 V, ss_m40 | 0.863 V, sf_125 | 318.7 mV, ff_125 | 42.2 mV, ff_125 | 0.26 V, fs_125 | 197, 742 s |

The tool at commit 4b11eed placed its grid around the equations' first answer,
which is optimistic. The tool at bc92102 moves the equations by the offsets
that the benches show at its answer and solves again, up to three rounds. The
5 ns, 1.0 V choice was not re-run with the later tool. The earlier tool also
ran the 2 ns, 0.9 V choice and wrote an unmet cell (read 25.0 mV and
write_trip_1to0 0.947 V at ss_m40), where the later tool found the sizes in
the table.

The recommended run (5 ns, 0.9 V) reached its result at the third answer of the
equations. At the first answer the benches' offsets were +0.074 V on
write_trip_1to0, -0.039 V on write_trip_0to1, +3.2 mV on hold and -17.1 mV on
read. The grid screen found the third answer to be the smallest candidate that
meets every target. Its margins over the guarded targets are thin (1.6 mV on
write_trip_1to0 and 1.8 mV on read), because the tool takes the smallest drawn
area that meets every guarded target, so the spec's guard bands are the whole
margin left for extraction. The area goal leaves room (1.14 against 1.3).
Attempt a10 (N4 0.3/0.5, N1 0.5/0.3, P1 0.15/0.3, N2 = N3 0.5, 1.23 times)
gives about 50 mV more on write_trip_1to0 with the same write.

The recommended sizes were also run under mismatch with the recommended write,
on wtrip.sp, hold.sp and read.sp, with the spec's 40 fixed-seed samples at each
of tt_m40, tt_27 and tt_125 (seeds 10001 to 10040, the same as `conserve bench
--samples 40 --seed 1`). Every guarded target was met. Retention was not run
under mismatch. Command (360 runs, 217 s on 2 processes, recorded in commit
6b294b2):
`PYTHONPATH=src .venv/bin/python -m conserve.sizing.study mc build/sizes/za8t.json build/study/spec_recommended.toml`

| row | worst sample | corner | seed |
|---|---|---|---|
| write_trip_1to0 | 0.778 V | tt_m40 | 10009 |
| write_trip_0to1 | 0.826 V | tt_125 | 10033 |
| hold_snm | 372.4 mV | tt_125 | 10040 |
| read_snm | 54.0 mV | tt_125 | 10016 |

`conserve size cell`, run twice with the same spec into two output folders
(recorded in commit 6b294b2), gave byte-equal za8t.json and ref6t.json. The
netlists differ only in the line that names the sizes file they came from.

## 6. Recommended [write] values

    pulse_ns = 5.0      # was 2.0
    assist_vdd = 0.9    # was 1.2 (no assist)
    edge_ps = 50, ws_lead_ps = 100, ws_lag_ps = 100, settle_ns = 1.0   # unchanged

We recommend this write for four reasons:

- It meets every guarded target at all 15 corners with the smallest cell of
  the choices measured (1.14 times ref6t's area). That leaves area for margin
  after extraction, where QB gains capacitance and write_trip_1to0 rises.
- It has the smallest N4 (0.27/0.5 um), so the gate load on WWL per cell is the
  smallest of the choices. This matters for write_energy_zero_ratio, because
  WWL and WS swing on every write (design review DR8). The 2 ns choice needs
  N4 0.6/0.5 and the 10 ns choice without assist needs N4 0.565/0.5, about
  twice the WWL gate width, and more area.
- A 5 ns write pulse suits the client's small register memories for a sensor
  node, and write speed is not a row of the specification.
- ws_lead and ws_lag bought nothing (a6), so they stay at 100 ps.

The assist was neither built nor measured in this study. Its needs and costs
are these:

- The cell supply of the written row must fall to 0.9 V for the pulse and
  return. This needs a row supply switch in the row periphery, drawn from kit
  devices (for example a pMOS header from VDD and one from a 0.9 V rail, or a
  clamp). The bench models it as an ideal source (v_assist in
  benches/wtrip.sp, during the WWL pulse). Its energy counts in the ZA tile's
  write energy (DR2, DR8). As an estimate, not a measurement, restoring a
  16-cell row supply of about 25 fF by 0.3 V from a 1.2 V supply takes about
  9 fJ a write, plus the switch's gates.
- In the za8t layout VDD runs as a rail on the cell's top edge and is shared
  with the mirrored neighbour row. If the tile keeps that, the assist lowers
  two rows at once. The other row is not written (WWL low, WS high) and holds
  at 0.9 V (retention is 0.22 V at worst), but the switch then drives twice the
  capacitance. The tile's floorplan decides.
- The assist helps the 0->1 write as well (P2 is weaker), and cells written
  0->0 or 1->1 keep their state because WZ matches QB.
- benches/wtrip.sp lowers the supply only while WWL is high (from tw1 to
  tw2+tr). The sequence and march benches and the row driver must do the same.

The review of the adopted write (design review WA1 to WA5) found faults in
this plan. A held 0.9 V row draws current through N4 and P2 and breaks the
energy ratio at ff_125 (WA1). A read soon after a write can flip a stored 1
while the row pair recovers (WA2). A timed pull-down tuned to 0.90 V at tt_27
reaches only 0.978 V at ss_m40 (WA3). Collapsing the row pair costs 17 to
23 fJ a write, about twice the estimate above (WA5). The form of the assist
is therefore still open (todo:cell:write_assist).

## 7. The margin equations against the benches

src/conserve/sizing/equations.py works on the fitted device model of
src/conserve/sizing/devmodel.py. That model is an alpha-power law with a
smooth subthreshold tail, DIBL and body effect, fitted per corner on W 0.15,
0.3 and 1 um and L 0.13 to 1 um. In the exploratory comparison
build/study/dm.py at tt_27, ss_m40 and ff_125 it stayed within about 10 % of
the kit's currents from subthreshold to 1.2 V.

tests/test_sizing_equations.py compares each equation with the bench deck that
measures the same figure at one point (tt_27, the sizes of
tests/cases/sizing_point_za8t.json). The tolerances are:

| figure | tolerance |
|---|---|
| device current | 25 % |
| trip point of inverter A | 15 % |
| hold SNM | 10 % |
| read SNM and the read disturb level | 30 % |
| write trips | 15 % |
| retention, stored 1 (accepted za8t) | 35 % |

Run: `PYTHONPATH=src .venv/bin/python -m pytest tests/test_sizing_equations.py`,
7 passed (recorded in commit 7cab67e).

### Retention

The retention equation follows the static half of drv.sp. For a stored state s
the data retention level is

    V_ret(s) = min { V_k : L_s(V_j) > 0 for every level V_j >= V_k }

where V_k runs over the drv bench's supply levels (1.2 V down to 0.6 V in 50 mV
steps, then down to 0.05 V in 10 mV steps) and L_s(V) is the lobe of state s in
the hold butterfly at supply V, the side of the largest square that fits
between the two transfer curves (conserve.measure.snm.lobes). Each curve comes
from the device model by a current balance at every forced node voltage: Q from
I_P1(QB) = I_N1(QB) with the supply at V, and QB from I_P2(Q) = I_N2,N3(Q) with
WS at V and the tail node T solved in between. The level is found by bisection
over the list, which takes each lobe to close once on the way down. predict
gives it as drv0 and drv1, so the equations' answer carries a retention row
beside the others. The bench adds a transient restore, which on the accepted
za8t confirms the static level, so the two compare directly.

At tt_27 the equation gives 0.05 V (the floor) for the stored 0 and 0.13 V for
the stored 1 on the accepted za8t, against 0.05 V and 0.18 V on drv.sp. At fs_125,
the row's worst corner, it gives 0.23 V against 0.27 V, and on the sizes of
tests/cases/sizing_point_za8t.json 0.07 V against 0.13 V at tt_27 and 0.16 V
against 0.22 V at fs_125 (a probe script that fits the model and runs drv.sp,
not committed). The equation runs 40 to 60 mV low. We have not traced the
offset; the device model is fitted at biases up to 1.2 V, and its subthreshold
tail at a 0.2 V supply is the likely source. The retention target (at most 0.5 V with its guard) lies far above
either figure, so the row steers nothing yet. tests/test_sizing_equations.py
holds the stored-1 level of the accepted za8t within 35 % of drv.sp.

Across the attempts the equations run optimistic on the read SNM of the stored
1 (by about 15 mV) and on write_trip_1to0 with an assist at ss_m40 (0.80 V
against 0.89 V for a8), because they leave out the time that Q takes to fall.
The tool therefore moves the equations by the offsets that the benches show at
its answer, solves again and then checks every candidate on the benches. The
equations only steer.

## 8. The adopted sizes after extraction (sign-off run)

The adopted write (pulse_ns = 5.0, assist_vdd = 0.9) and the committed sizes
were made by `conserve size cell --vdd 1.2 --spec spec/za8t.toml` with the
layout generator after the BLB pad fix (commit 8a239d3). That generator's
footprint moved the tool's answer to a wider, shorter N4:

| device | P1 | N1 | P2 | N2 | N3 | N4 | RA | RB |
|---|---|---|---|---|---|---|---|---|
| w/l (um) | 0.15/0.2 | 0.3/0.2 | 0.15/0.13 | 0.305/0.13 | 0.305/0.13 | 0.385/0.4 | 0.15/0.13 | 0.15/0.13 |

The area is 10.112 um2, a ratio of 1.158. Sign-off extracted the cell with R
and C and simulated it on the sign-off decks:
`signoff run signoff/za16x16.toml -j 7 --out build/signoff-lead`, recorded in
commit 57b429b. The run ended SIGNOFF OPEN with every cell row of that
configuration met. The table gives the worst of the two lobes or states at
each corner.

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

The same run sampled mismatch with 40 samples at each of tt_m40, tt_27 and
tt_125:

| row | worst sample | corner | sample |
|---|---|---|---|
| hold_snm | 367.1 mV | tt_125 | 9 |
| read_snm | 44.7 mV | tt_125 | 6 |
| write_trip_0to1 | 0.700 V | tt_m40 | 9 |
| write_trip_1to0 | 0.792 V | tt_m40 | 40 |
| retention | 0.20 V | tt_125 | 14 |

Issue 7 added rows that sample mismatch at each cell row's own two worst
corners, 40 samples each with signoff's seeds 1 to 40 (the rows `*_mc_worst`
of signoff/za16x16.toml). In the sign-off run of commit 577f82c, whose values
file (kept as tests/fixtures/signoff_values_issue7.csv) holds the same
15-corner and typical-process figures as the tables above, the cell fails two
of these rows:

- write_trip_1to0 at ss_m40 has a sigma of 19.3 mV and its worst sample at
  0.932 V (sample 40). 15 of the 80 samples at ss_m40 and sf_m40 lie above
  0.9 V.
- The read SNM of the stored 1 at ff_125 has a sigma of 21.1 mV and reaches
  0 mV in sample 6, so that cell flips on read.

Every other cell row holds at least 10 sigma. Margins in mismatch sigma gives
each row's margin, made by `conserve margins` from the same run's values. The
6T reference, sampled the same way, misses 0.9 V on its write trip at sf_m40
(0.905 V, 2 of 80 samples) and keeps 102 mV of read SNM.

Extraction moved write_trip_1to0 at ss_m40 from 0.866 V (schematic, the tool's
prediction in the sizes file of that run) to 0.889 V. That uses 23 mV of the 30 mV
guard band and leaves 11 mV to the limit. The read margin at ff_125 is 42 mV. These
margins were thin, and the write assist that they rested on was an ideal 0.9 V
source. The write study replaced both: its row-pair switch at transistor level and
its cell c10_c2 are in Write study, and sizes/za8t.json holds c10_c2.

## 9. Prediction check

Every sizes file that `conserve size cell` writes carries a "predicted" table,
with each row's worst figure and the corner where it occurs. The figures are
the ngspice results of the chosen size on the sign-off decks, so a second run
of the same deck on the same netlist should give them back. `conserve size
check` does that second run:

    PYTHONPATH=src .venv/bin/python -m conserve size check --sizes sizes/ref6t.json [--sizes FILE ...]

For each predicted row it renders the file's devices into a schematic netlist
of its own under build/check (build/netlist is left alone), writes the file's
own write pulse beside it, and runs the [[bench]] deck of signoff/za16x16.toml
that measures the row at the predicted corner. The za8t rows run hold, read,
wtrip and drv, and the ref6t rows run hold6t, read6t and wtrip6t. The bench's
figure is reduced as the sizing reduces it, to the lesser SNM lobe or the
higher retention state. The command prints one line per row with the
prediction, the measurement, their difference and the tolerance, and exits
non-zero naming every row outside its tolerance. A file that holds no
"predicted" table, names a row the sizing does not predict or a corner outside
the 15, or is not valid JSON fails with one error line before anything runs.

| row | tolerance | reason | in mismatch sigma |
|---|---|---|---|
| hold_snm, read_snm | 1 mV | solver tolerance (see below) | 0.09 and 0.06 |
| write_trip_0to1, write_trip_1to0 | 2 mV | one step of the wtrip bisection is 1.17 mV | 0.12 and 0.12 |
| retention | 10 mV | one supply level of drv.sp below 0.6 V | 0.60 |

The sigmas are the extracted cell's at each row's worst corner in Margins in
mismatch sigma, from the sign-off run at commit 4de9a40 (10.6 mV, 17.0 mV,
17.3 mV, 16.0 mV and 16.8 mV). A quantized
figure can only move by whole steps, so retention's tolerance is one level and
not a tenth of its sigma.

We measured the agreement before fixing these numbers. On the two files below
every figure came back exactly, apart from the file's rounding to four
decimals (at most 0.041 mV on a write trip). To see how far the solver alone
can move a figure, we reran the five za8t decks of that check with `.option
reltol` added (commit 29820c4). At 1e-4 every row's figure was unchanged. At 1e-2, ten times the default,
hold SNM at ff_125 moved by 0.71 mV (382.734 to 383.446 mV) and read SNM at
fs_125 by 0.011 mV, while the write trips at sf_125 and sf_m40 and retention
at fs_125 did not move. The tolerances hold that much solver drift and one
step of each search. A changed deck, netlist or model since the prediction
moves a figure by more and fails the check.

Note that wtrip includes the row pair's periphery from
build/benches/periphery.spice (`make benches`), which a sizes file does not
record. A change of sizes/periphery.json after a sizing shows up in this check
as a write-trip failure.

sizes/za8t.json holds no predictions, because it is the write study's
hand-chosen candidate c10_c2, and the check fails on it. For a real za8t
file we ran the sizing's own evaluation (conserve.sizing.evaluate) on its
devices and write pulse at the 15 corners of spec/za8t.toml, on wtrip, hold,
read and drv (60 runs, 70 s on 2 processes), and reduced the result with
`conserve.sizing.cell.predicted`, at commit 29820c4:

    PYTHONPATH=src .venv/bin/python -c '
    import json; from pathlib import Path
    from conserve import spec; from conserve.sizing import cell, evaluate
    s = spec.load("spec/za8t.toml"); doc = json.loads(Path("sizes/za8t.json").read_text())
    result = evaluate.evaluate("za8t", doc["devices"], doc["write"], list(s.corners),
                               ("wtrip", "hold", "read", "drv"), Path("build/check_real/runs"), jobs=2)
    print(json.dumps(cell.predicted(result), indent=1))'

That table is kept, labelled as such, in
tests/cases/size_check_za8t_evaluated.json. sizes/ref6t.json is a real
output of `conserve size cell`, made at an earlier commit with assist_vdd =
0.9 (the command notes the difference from the spec's pulse, and wtrip6t has
no assist). The check of both, at commit ab1461e, schematic netlists:

    PYTHONPATH=src .venv/bin/python -m conserve size check \
        --sizes tests/cases/size_check_za8t_evaluated.json --sizes sizes/ref6t.json

| cell | row | corner | predicted | measured | difference | result |
|---|---|---|---|---|---|---|
| za8t | hold_snm | ff_125 | 382.734 mV | 382.734 mV | 0 | pass |
| za8t | read_snm | fs_125 | 69.695 mV | 69.695 mV | 0 | pass |
| za8t | write_trip_0to1 | sf_125 | 0.8695 V | 0.869531 V | +0.031 mV | pass |
| za8t | write_trip_1to0 | sf_m40 | 0.8684 V | 0.868359 V | -0.041 mV | pass |
| za8t | retention | fs_125 | 0.28 V | 0.28 V | 0 | pass |
| ref6t | hold_snm | ff_125 | 415.122 mV | 415.122 mV | 0 | pass |
| ref6t | read_snm | ff_125 | 146.62 mV | 146.62 mV | 0 | pass |
| ref6t | write_trip_0to1 | ss_m40 | 0.8449 V | 0.844922 V | +0.022 mV | pass |
| ref6t | write_trip_1to0 | ss_m40 | 0.8449 V | 0.844922 V | +0.022 mV | pass |

The command ended with 9 of 9 predicted figures within tolerance and exit 0.
On sizes/za8t.json it ended with exit 2 and the line `sizes sizes/za8t.json
holds no "predicted" table, so there is nothing to check`.

## 10. optuna refinement

`conserve size cell` now refines the za8t answer of the margin equations with
optuna instead of a fixed grid. The answer is run at the 15 corners, which gives
each row's two worst corners (the screen corners), and on the spec's 40
mismatch samples there, which give each row's sigma. A TPE sampler seeded with
refine.seed then runs refine.trials trials one at a time, the answer first.
Each trial draws P1's length, N1, N2 = N3, N4 and RB's width on the 5 nm grid.
A trial outside the area goal (1.3 times ref6t's drawn area, 11.348 um2) scores
without a run. The others run wtrip, hold and read at the screen corners, and a
trial meets when each row lies inside its guarded target and 3 sigma inside its
limit. A trial that meets scores its area, and one that misses scores the area
goal plus its shortfall, so every trial that meets ranks above every one that
misses. The refine.verify smallest trials that met run at every corner, on drv
and under mismatch, and the first that holds is the result.

The sigma guard is what the corner targets alone lacked. The grid of the earlier
tool wrote a candidate that met every guarded target at the corners and then
failed under mismatch (Write study, section conserve size cell). Among trials of
equal area, the one with the lower zero-write energy estimate is verified first
(section 12).

### The first runs

These runs used the equations' answer of `conserve size cell` at commit 47550ed
(P1 0.15/0.3, N1 0.3/0.2, N2 = N3 0.335, N4 0.4/0.4, 10.176 um2). On the benches
the answer misses read SNM (25.0 mV at ff_125) and write_trip_1to0 (0.885 V at
ss_m40). Its screen corners are ff_125 and fs_125 for hold and read, and ss_m40,
sf_m40 and sf_125 for wtrip. Its sigmas give guards of 47.8 mV (read SNM), 51 mV
(write_trip_1to0), 77 mV (write_trip_0to1) and 27 mV (hold SNM). The trials were
run by a study script that calls conserve.sizing.refine with that answer, its
screen and its guards, 40 trials with seed 1, 2 processes.

| run | ngspice runs to the first trial that met | trials that met | smallest that met | runs in all |
|---|---|---|---|---|
| from the equations' answer | 98 | 23 of 40 | 10.728 um2 | 238 |
| from a random start, same screen and guards | 112 | 3 of 40 | 11.060 um2 | 210 |

Both counts leave out the answer's own runs (45 at the corners, 340 samples),
which the random start also used here for its screen and guards. This is
therefore not yet the comparison that the issue asks for, a plain TPE run with
no knowledge of the corners against the whole tool.

The three smallest trials from the answer were run at every corner, on drv and
on 40 samples at each row's two worst corners, with `conserve.sizing.cell.Sizer`
on the schematic (420 runs, about 560 s each on 2 processes).

| trial | area (ratio) | read SNM | write_trip_0to1 | write_trip_1to0 | hold SNM | retention |
|---|---|---|---|---|---|---|
| P1 0.15/0.13, N1 0.31/0.355, N2 = N3 0.215, N4 0.395/0.42, RB 0.195 | 10.728 (1.229) | 55.0 mV fs_125, +3.31 | 0.770 V sf_m40, +6.25 | 0.830 V ss_m40, +3.94 | 375.0 mV ff_125, +22.8 | 0.27 V fs_125, +18.9 |
| P1 0.15/0.145, N1 0.315/0.375, N2 = N3 0.24, N4 0.375/0.37, RB 0.185 | 10.760 (1.233) | 53.2 mV, +3.26 | 0.778 V, +4.24 | 0.844 V, +2.25, 2 of 40 samples past 0.9 V | 364.0 mV | 0.26 V |
| P1 0.15/0.14, N1 0.34/0.375, N2 = N3 0.3, N4 0.4/0.47, RB 0.18 | 10.764 (1.233) | 73.3 mV, +4.71 | 0.785 V sf_125, +4.62 | 0.830 V, +4.86 | 370.7 mV | 0.27 V |

Each cell gives the 15-corner worst on the schematic, its corner where it moved,
and the margin in sigma of the samples there. The first trial holds every row,
so it is what the tool writes with these settings. It is 5 % smaller than the
write study's c10_c2 (11.275 um2), with a shorter N1 and narrower N2 = N3, and
its read margin rests on P1 at minimum length. The second shows why the
verification under mismatch stays: it met the 3 sigma guard at the screen
corners with the answer's sigma, but its own sigma on write_trip_1to0 is 25 mV
against the answer's 17 mV.

The command itself, `conserve size cell --vdd 1.2 --spec spec/za8t.toml` at commit
47550ed, was run twice in two clones at once. It wrote byte-equal build/sizes
files, with the same za8t as the first row above. Its log counts 13 of 40 trials
meeting at the screen corners and the first after 483 ngspice runs (its count
includes the answer's runs). So the study script's trials and the command's took
different paths, although both start from the same answer, screen corners and
seed; we have not found which input differs. The command's za8t holds every row under mismatch on the schematic
(read SNM +3.31 sigma, write_trip_1to0 +3.94 sigma), `conserve size check` gives
back its nine predicted figures within tolerance, and it was accepted. Its
sign-off figures after extraction are in Write study, section The accepted cell.

When the row pair's word-line driver was changed to shorten the write's hold (Write
study, section The write's hold), wtrip's switch came to hold the cell about 14 mV
lower, and the committed predictions of the write trips no longer matched the sign-off
decks (`conserve size check` found write_trip_0to1 at sf_m40 11.7 mV and
write_trip_1to0 at ss_m40 8.2 mV under their predictions, against a tolerance of 2 mV).
`make sizes` was run once in a clone of the new row pair (1043 ngspice runs, 3464 s on 2
processes while a sign-off run shared the machine). It wrote the same devices for both
cells. Its log counts 14 of 40 trials meeting at the screen corners, the first after
427 runs. The za8t predictions moved to 0.758 V at sf_m40 (+7.57 sigma) and 0.822 V at
ss_m40 (+5.39 sigma), the other rows and ref6t are unchanged, and the file was
accepted. This re-size was run in one folder only. `make sizes` was then run
twice at once, in two clones of commit 4584cf1 (the accepted sizes), with the
re-sizes of section 11 on other cores. Both wrote build/sizes files that are
byte-equal to each other and to the committed sizes/za8t.json and sizes/ref6t.json
(1043 ngspice runs each, 3045 s and 3036 s on 2 processes, 79.7 and 79.3 CPU-minutes).

The energy term of section 12 (commit 447a62d) adds energy_fj to the sizes document.
`make sizes` was run twice at once in two clones of 447a62d, while other sizing runs
used four more cores. Both wrote build/sizes files that are byte-equal to each other
(1043 ngspice runs each, about 6030 s on 2 processes, 99.9 and 98.7 CPU-minutes). They
hold the same devices and figures as the committed files, and differ from them only by
the new energy_fj, which commit 78bc1f9 then added to sizes/za8t.json.

Note that the sizing runs the schematic cell, whose wtrip holds the cell at the
row pair's level as the schematic reads it, 0.07 V above the extracted figure at
the ss and sf corners (Write study, section How wtrip uses the level). The
sizing's write trips are therefore pessimistic against sign-off's.

## 11. Re-size from committed sizes and the worst_swap fault

`conserve size cell --from sizes --trials N --samples M` (`make resize`, TRIALS 24 and
SAMPLES 10 by default) re-sizes za8t from the committed sizes without the device model
and the equations stage. The start runs at every corner, the guard bands come from
the mismatch margins recorded in sizes/za8t.json, and the refinement and its
verification then run as in a full re-size, with M samples at each row's worst
corners. ref6t is written as committed. A run takes about 350 to 500 ngspice runs,
against 1043 for the full re-size.

The planted fault worst_swap (tests/faults/worst_swap.patch) swaps min and max in
conserve.spec.worst, which every worst corner of the sizing goes through, the screen
corners (conserve.sizing.rows.worst_corners) included. Its build is `make resize
accept && make -B netlists layouts`. Both short runs below were made in clones of the
working tree of this change, while two full re-sizes used four of the other cores.

| run | screen corners (hold; read; wtrip) | met at the screen | written za8t | runs, time |
|---|---|---|---|---|
| without the patch | ff_125, fs_125; fs_125, ff_125; ss_m40, sf_m40, sf_27 | 8 of 24 | the committed one, 10.728 um2 | 502, 1243 s on 2 processes (34.5 CPU-minutes) |
| with the patch | ss_m40, sf_m40; sf_m40, ss_m40; ff_125, fs_125, fs_27 | 20 of 24 | P1 0.15/0.245, N1 0.335/0.135, N2 = N3 0.32, N4 0.245/0.225, RB 0.155, 9.827 um2 | 349, 829 s on 2 processes (23.3 CPU-minutes) |

Without the patch the smallest trial that met at the screen (P1 0.15/0.135, N1
0.32/0.325, N2 = N3 0.305, N4 0.33/0.46, RB 0.225) held every corner but gave
write_trip_0to1 only +2.15 sigma at sf_125 under mismatch, so the next one, the
committed cell, was verified and written (write_trip_1to0 0.8215 V at ss_m40 on the
schematic, +5.35 sigma, in the log of `make resize` without the patch). With the patch every reduction picks the best corner, and the
written cell's own log shows write_trip_1to0 at 0.511 V at ff_125. On its extracted
netlist (`conserve bench wtrip --corner ss,sf --netlist build/extracted` in the
patched clone) write_trip_1to0 is 1.014 V at ss_m40, 0.920 V at ss_27 and 0.948 V at
sf_m40, past the limit of 0.9 V, so the fault names spec:write_trip_1to0. The guard
bands did not save the best-corner cell, because they sit on top of the best corners'
figures too.

The short run without the patch is run again at each accepted re-size, with `make
resize` in a clone of the accepted sizes, and must again write a cell that passes
write_trip_1to0; otherwise the fault would show a weakness of the short run rather than
of the reduction.

## 12. The zero-write energy term

The energy stand-in needs each candidate's extracted cell, so the tool estimates
the energy of a zero write from the sizes instead (src/conserve/sizing/energy.py).
A zero write swings a word's WS line and WWL line once, and a 1->0 write also
lifts QB of every cell from 0 to the supply. Each part is 16 C VDD^2 for a
16-cell word:

| part | C of one cell |
|---|---|
| WS | Cox W3 L3 + 2 Cov W3 + c_wire x |
| WWL | 2 Cov W4 + c_wire x |
| QB | gates of P1 and N1, drains of P2, N2, N4 and RB, and the overlaps to Q counted twice |

Cox is eps_ox over toxo and Cov is eps_ox lov over toxovo plus cfrw, from the
kit's sg13g2_moslv_parm.lib with pre_layout = 1 (15.41 fF/um2 and 0.653 fF/um a
side for the nMOS). The drains are the schematic's, W by z1 = 0.34 um, with the
junction parameters cjorbot, cjorsti and cjorgat at zero bias. x is the cell's
drawn width from the layout generator's footprint (3.395 um for the accepted
za8t) and c_wire = 0.2952 fF/um the Metal3 row line of Budget, section The array.
Only N4's overlap counts on WWL, because WZ is high in a zero write, so QB is at
the supply by the end of the write and N4 has no channel. WS and QB count the
gate area in full, which leaves out the threshold and poly depletion, so they
are upper figures. e00 = WS + WWL is a 0->0 word, e10 = e00 + QB a 1->0 word,
and the tool's figure is their sum, the pair of writes that
write_energy_zero_ratio adds up.

The estimate is compared with `conserve bench rowpair_split --corner tt_27`, which
now also integrates the draw of the BLB source. The QB part of the split is what
a word of flips adds, the 1->0 write's supply and BLB draw less the 0->0 write's.
Both columns below are at tt_27 for the accepted za8t, at commit 447a62d. The
schematic run is the one of tests/test_rowsplit.py, which holds each ratio on the
side of 1 that the table shows and within a factor of 2.

| part, fJ | estimate, drawn wire | split, extracted cell | ratio | estimate, no wire | split, schematic cell | ratio |
|---|---|---|---|---|---|---|
| WS (0->0 word) | 39.5 | 47.6 | 0.83 | 16.4 | 10.7 | 1.53 |
| WWL (0->0 word) | 35.0 | 33.9 | 1.03 | 11.9 | 18.9 | 0.63 |
| QB (16 flips) | 96.4 | 73.0 | 1.32 | 96.4 | 59.3 | 1.63 |
| the pair of writes | 245.3 | 234.1 | 1.05 | 153.0 | 116.0 | 1.32 |

On the extracted cell the drawn WS line weighs more than the 0.2952 fF/um of a
plain Metal3 wire, because RWL runs 0.21 um from it and its risers drop to the
lower band, and the WWL line less. On the schematic, WWL lies under the split
because N4's gate also couples to the bulk in depletion, which the estimate
leaves out.

The tool holds the estimate after every row and the area. The refinement still
scores a trial by its area when it meets, so the TPE sampler takes the same path
as before, and the estimate only orders trials of equal area before they are
verified. The command logs how many of the trials that met changed place against
the order by area alone, and whether the first changed. The sizes document now
holds the estimate of the written za8t under energy_fj.

So far the term has moved nothing. With seed 1 (`make sizes` at commit 447a62d, both
folders) 0 of the 14 trials that met changed place, and the first stayed. With `conserve
size cell --vdd 1.2 --spec spec/za8t.toml --seed 2` and `--seed 3` at the same commit,
0 of 13 and 0 of 19 changed place, and the first stayed. Trials that meet rarely tie
in area on the 5 nm grid, and only a tie lets the estimate reorder them. The accepted
sizes are therefore the ones that the area alone picks.

## 13. This tool against plain TPE

We ran plain optuna TPE beside the tool, with the same simulator, benches, grid
and targets, to see what the equations and the screen corners buy.
`python -m conserve.sizing.compare --seed N --trials 40 --out build/compare/plain_sN`
(src/conserve/sizing/compare.py) draws P1's length, N1, N2 = N3, N4 and RB's width
from a random start, with no equations and no screen. A trial outside the area goal
scores without a run, as in the refinement. Every other trial runs wtrip, hold, read
and drv at all 15 corners. The first trial that meets every guarded target there is
run on the spec's mismatch samples at each row's two worst corners, the tool's own
check, and the search stops at the first that holds. ref6t's area is read from the
committed sizes, which costs no run. The tool is `conserve size cell --vdd 1.2 --spec
spec/za8t.toml --seed N` (`make sizes` for seed 1). Its count is that of the whole
command, the device model (15 runs) and ref6t (45) included. It stops at the
first verified trial that holds under mismatch, so its count is also the number of
runs to its design. All runs used the code of commit 447a62d (the sizing and
compare.py have not changed since), on 2 processes each, with up to four such runs
sharing the 8-core machine.

| seed | tool: runs | tool: za8t written | plain: runs | plain: trial that held | plain: area | plain / tool |
|---|---|---|---|---|---|---|
| 1 | 1043 | 10.728 um2 (the accepted cell) | 2380 | 19 | 11.104 um2 | 2.28 |
| 2 | 1062 | 10.869 um2 | 1020 | 12 | 11.169 um2 | 0.96 |
| 3 | 1050 | 10.625 um2 | 1380 | 15 | 10.834 um2 | 1.31 |

With seeds 2 and 3 the tool spent 662 and 690 runs up to its first verification at
every corner, and 400 and 360 more on the mismatch samples of that design, which
held. The log of seed 1 was not kept, so its split is not known. The refinement met
the guarded targets at the screen corners with 14, 13 and 19 of 40 trials, the
first after 427, 483 and 455 runs.

Plain TPE got there with each seed within its 40 trials. It pays the mismatch
check (about 400 runs) for every trial that meets at the corners, and several of
them failed it. With seed 1, trials 4, 6 and 13 met at every corner but gave
write_trip_0to1 only +1.77, +2.49 and +2.32 sigma, and trial 19 was the first
that held (6442 s on 2 processes). With seed 3, trial 14 gave read SNM +2.93 sigma
and trial 15 held (5468 s). With seed 2, the first trial that met at the corners,
trial 12, also held (3716 s).

So the tool needs fewer runs with seeds 1 and 3 (2.28 and 1.31 times fewer) and
slightly more with seed 2 (0.96). Its count hardly moves with the seed, because it
always runs the equations' answer, 40 screened trials and one verification, while
plain TPE's count depends on how many near misses it meets on the way. The tool
also writes the smaller cell with every seed (10.625 to 10.869 um2, against 10.834
to 11.169 um2), because it verifies the least area of its 40 trials, where plain
TPE stops at the first design that holds. The three seeds of the tool wrote three
different cells, and each holds every cell row on the schematic. The tool's
equations stage adds about 15 minutes of Python to its wall time (seed 3: 3287 s
in all).

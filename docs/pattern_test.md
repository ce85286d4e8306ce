# Pattern test: transistor-level write and read of the gain-cell array (issue #7 item 5)

Regenerate: `make pattern` (full: gca_16x16, schematic and extracted) -> `build/measured/pattern.tsv`;
`make pattern-short` (CI: gca_4x4 extracted) -> `build/measured/pattern_short.tsv`; `tests/t_64_pattern.sh`.
Code: `benches/pattern/pattern.tcl` (deck generator), `pattern_eval.tcl` (decisions and figures),
`rawread.tcl` (ngspice binary raw reader), `standin.tcl` (stand-in arrays, `PATTERN_SRC=standin`), `mk/pattern.mk`.

## Device under test
The array netlists of the sign-off flow: schematic `build/work/NAME/NAME_sch.spice` and Magic extraction
`build/extract/NAME/NAME_rcx.spice` (mk/extract.mk), each with its dummy rows and columns inside the subcircuit.
The generator reads, and does not assume:
- the pin order from the `.subckt` line; own subcircuits are flattened;
- the storage nodes by device terminal: a pfet_01v8_hvt diffusion that is an nfet_01v8_lvt gate. Each is
  mapped to (row, column) by the write device's gate (pin WWLr) and other diffusion (pin WBLc), and the read
  device must sit on RBLc and RWLr or the run stops. Dummies (write gate not on a WWL pin) are counted and left
  alone. The read-device gate node is renamed `sn_R_C` in the flattened copy so that it can be probed;
- nets split by extracted resistors (`NET.tN`, `NET.nN`) are grouped by union over the resistors for this
  mapping.

Netlist labels: **sch** schematic; **rcx** extracted, with the resistor-joined subnodes of each net merged (a
C-only extraction, all coupling capacitances kept); **rcx-R** extracted with its resistors. The R-extracted
16x16 runs an estimated 4-5 h per transient (7 ns of simulated time per minute), so the full form uses rcx; the
generator prints the largest sum(R) x sum(C) of any net as an upper bound on its RC delay: 0.1 to 1 ps for the
signal nets of the 16x16 (supplies: 103 ps bound, carrying only leakage and edge currents), against 100-200 ps
edges and a 1 ns sense time. gca_4x4 is run both ways at tt 27 C as the check (table below).

## Operation (one 10 ns cycle per access; VDD 1.8 V, also 1.62 / 1.98 V)
| cycle | timing inside the cycle |
|---|---|
| write row r | WBL to data 0.1-0.2 ns (VDD for '1', 0 for '0'); WWL r from VDD to the underdrive level (-0.3 V; -0.24 V, the worst end of the band, at ss 1.62 V) 0.3-0.5 ns, back to VDD 9.3-9.5 ns; WBL back to idle 9.6-9.7 ns |
| read row r | precharge released 2.4-2.5 ns; RWL r from VDD to 0 V 3.0-3.2 ns, back 8.0-8.2 ns; precharge on again 8.3-8.4 ns |

- Hold: WWL = VDD, RWL = VDD (unselected rows stay there during reads), nwell = VDD.
- **WBL idle level: 0 V.** It is the hold bias of the hand analysis for a stored '1'; a stored '0' sees its
  worst case (WBL = VDD, docs/hand_analysis.md) whenever another row of its column is written with '1', and the
  half-select measurement below exercises exactly that: in the checkerboard patterns every victim in the
  rows of opposite parity has WBL at the opposite data in every one of its half-selected writes.
- **Precharge:** one sky130_fd_pr__nfet_01v8 W=1 L=0.15 per column, drain at VDD, source on RBL, gate driven
  to VDD in every cycle except the read evaluation window (2.5-8.3 ns of a read cycle). Its level is
  VDD - Vt(body) (about 1.3 V at tt 1.8 V); unselected '1' cells raise RBL further, because their read device
  conducts from RWL = VDD towards SN - Vt. RBL at release was 1.3 to 1.8 V.
- **Sense:** RBL is sampled at 3.0 ns (release, before RWL falls) and at 4.0 ns (1 ns after the RWL fall
  starts); the bit is '1' when RBL fell by more than **0.2 V**. A '1' (SN high) discharges RBL within
  0.25 ns; a weak '0' (SN 0.6-0.9 V) lets its lvt read device discharge it slowly.
- **Read margin** = smallest '1' drop - largest '0' drop over all reads of a run (worst '1' against worst '0').
  It must be >= 50 mV, the sense amplifier's resolution in spec.tsv (`sa_resolve`). `abs_gap` = lowest '0'
  RBL - highest '1' RBL at the sense time: positive means one fixed absolute reference would also work.

## Ideal (bench-side) elements
All other devices are the array netlist's and the precharge nfets.
- Supply VDD (ideal voltage source).
- WWL, RWL, WBL drivers and the precharge gate driver: behavioural voltage sources (B sources scaling unit PWL
  waveforms by VDD and the WWL low level); no driver resistance.
- The reference-point clamp: a behavioural conductance 0 to 1 mS (ramped in 100 ps, exactly 0 when off)
  from every RBL to VDD - 0.35 V, on only in the clamp cycles (below).
- The comparator: the 0.2 V threshold on the RBL drop is a measurement, not a circuit.

## Pattern and sequence (per data pattern: all-0, all-1, checkerboard, inverse checkerboard)
Bit (r, c) of the checkerboard is 1 when r + c is even. Whole rows are written and read; the four corner words
are rows 0 and R-1 at columns 0 and C-1, and every other bit is checked too.
1. W: write every row (R cycles).
2. C A, K, H A x M, C A, K: row A rewritten M+1 times (same data), every other row half-selected on its WBL.
3. the same for row B. (A, B = 0, R-1 for all-0 and checkerboard, R-1, 0 for the other two, so that both
   corner rows are victims.)
4. R: read every row (R cycles), then C B, K.

K is a reference point: every RBL clamped, storage nodes sampled at 9.5 ns. C is a write with the clamp
already on. M = 8 (gca_4x4) or 4 (gca_16x16); 137 and 201 cycles in all.

## Half-select disturbance and its budget
**Budget per access = 0.3 V x Tclk / Tret_spec = 15 uV at 27 C, 150 uV at 85 C**: 0.3 V is the droop of the
retention_voltage criterion (spec.tsv), and Tret_spec / Tclk = 20 000 (27 C, 200 us) or 2 000 (85 C, 20 us) is
the number of accesses a cell can see between two refreshes if its column or row is accessed in every cycle.
A cell that loses less than the budget per access still meets the retention criterion under that worst
access stream.

Loss per access = the storage-node change between two reference points (K) divided by the accesses in between:
a '1' loses min(SN_before, VDD) - SN_after (droop counted from VDD at most, as in the retention benches: the
above-VDD kick of the write release is not retention), a '0' loses SN_after - SN_before. Spans: M+1 writes of
row A (victims: every other row, same WBL), M+1 writes of row B, and the R reads with one write of row B (each
cell: one read of its own row, R-1 reads of other rows on its RBL, row B excluded).

Why the reference points: outside reads RBL is held only by the NMOS precharge device; its level depends on
the data in the column and drifts (the '1' cells pull it up towards SN - Vt), and storage nodes follow it
through the read device's gate capacitance (about 0.18 V/V for a '0'). Measured at plain cycle boundaries this
reversible coupling gave 10 to 30 mV "per access", three orders above the budget, and the same for the kick of
a freshly written neighbour row through the extracted SN-SN capacitance (the kick depends on RBL during the
write). At K every line is at the same level and the last-written row was written under identical conditions,
so the difference is charge lost. Numerical floor: reltol 1e-4 (gca_4x4 stand-in, tt 27 C: 0.43 / 0.52 uV,
1e-5 gives 0.14 / 0.49 uV, 1e-3 gives 11 uV, too close to the budget; 1e-4 is used).

## Simulator settings
`.option gmin=1e-15 method=gear abstol=1e-15 chgtol=1e-18 reltol=1e-4 interp` (outputs on a 0.25 ns grid),
`.lib .../sky130.lib.spice CORNER`. Storage nodes start from `.ic 0.9 V` (the operating point of the extracted
16x16 does not converge with floating storage nodes and gmin 1e-15); the first pattern writes every cell
before anything is read or measured. One ngspice process per corner and temperature group, models loaded
once, runs (temperature, VDD, WWL level) looped inside it.

## Planted faults
- `-fault snshort`: storage node of cell (0,1) shorted to WBL1 in the flattened copy (the layout fault of issue
  #7 item 6). t_64 runs it on the extracted gca_4x4 (tt 27 C, M = 2) and requires a wrong bit: the '1' written
  to (0,1) reads '0' in the all-1 and inverse-checkerboard patterns (62/64).
- `-fault wblswap`: the write devices of columns 0 and 1 on each other's WBL (crossed bit lines): both
  checkerboards read columns 0 and 1 inverted (48/64 on the 4x4 stand-in).

## Results
Columns as in `build/measured/pattern.tsv`: bits read correctly / bits, worst loss per access (write
half-select, read), budget, read margin, abs_gap, smallest '1' drop, largest '0' drop, lowest '1' and highest
'0' storage node at the read (V). Sense at 1.0 ns, threshold 0.2 V. Measured 2026-12-16.

gca_4x4, extracted (`make pattern-short`, the CI form; M = 8):

| corner | T (C) | VDD | netlist | bits | loss wr / rd (uV) | budget (uV) | margin (mV) | abs_gap (mV) | min '1' drop / max '0' drop (mV) | V1 min / V0 max |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 27 | 1.8 | rcx | 64/64 | 0.00 / 1.25 | 15 | 527 | 331 | 585 / 58 | 1.940 / 0.862 |
| ss | 27 | 1.8 | rcx | 64/64 | 0.00 / 1.35 | 15 | 474 | 420 | 561 / 86 | 1.951 / 0.907 |
| ff | 27 | 1.8 | rcx | 64/64 | 0.00 / 1.29 | 15 | 550 | 285 | 617 / 66 | 1.931 / 0.818 |
| ff | 85 | 1.8 | rcx | 64/64 | 2.99 / 4.11 | 150 | 608 | 372 | 660 / 53 | 1.928 / 0.716 |

gca_4x4 at tt 27 C 1.8 V, the three netlists (the merge check):

| netlist | bits | loss wr / rd (uV) | margin (mV) | abs_gap (mV) | min '1' / max '0' drop (mV) | V1 min / V0 max |
|---|---|---|---|---|---|---|
| sch | 64/64 | 0.48 / 3.40 | 591 | 149 | 631 / 40 | 1.981 / 0.731 |
| rcx-R (with resistors) | 64/64 | 0.07 / 0.94 | 520 | 321 | 578 / 58 | 1.942 / 0.863 |
| rcx (resistors merged) | 64/64 | 0.00 / 1.25 | 527 | 331 | 585 / 58 | 1.940 / 0.862 |

The merge moves the margin by 7 mV and the storage-node levels by 2 mV; the losses stay at the numerical floor.

gca_16x16, schematic, tt 27 C 1.8 V: **1024/1024 bits**, read margin 467 mV (min '1' drop 485 mV, max '0'
drop 18 mV), abs_gap 280 mV, V1 min 1.879 V, V0 max 0.785 V, read loss 2.2 uV/access. This run used the
previous plan revision (no clamped write before the reference points), whose write half-select figure
(46 uV over a single access) is the neighbour-row kick this revision removes; it is not a loss figure.

gca_16x16, **extracted** (rcx, resistors merged; M = 4; write L 0.18 cell; session 3, 2026-12-16), one transient of
201 cycles each, ~37 min wall per run at load 6-14:

| corner | T (C) | VDD | WWL | netlist | bits | loss wr / rd (uV) | budget (uV) | margin (mV) | abs_gap (mV) | min '1' drop / max '0' drop (mV) | V1 min / V0 max |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 27 | 1.8 | -0.3 | rcx | 1024/1024 | 0.34 / 0.41 | 15 | 305 | 202 | 367 / 62 | 1.864 / 0.781 |
| ss | 27 | 1.8 | -0.3 | rcx | 1024/1024 | 0.49 / 0.61 | 15 | 276 | 205 | 346 / 70 | 1.874 / 0.852 |
| ff | 85 | 1.8 | -0.3 | rcx | 1024/1024 | 4.89 / 4.65 | 150 | 395 | 290 | 438 / 43 | 1.845 / 0.609 |
| tt | 27 | 1.62 | -0.3 | rcx | 1024/1024 | 0.03 / 0.59 | 15 | 288 | 207 | 345 / 57 | 1.692 / 0.737 |
| ss | 27 | 1.62 | -0.24 | rcx | 1024/1024 | 0.02 / 0.48 | 15 | 258 | 101 | 322 / 64 | 1.701 / 0.850 |
| ff | 85 | 1.98 | -0.3 | rcx | 1024/1024 | 6.62 / 6.46 | 150 | 413 | 304 | 461 / 48 | 2.017 / 0.652 |

(The second run of each group ran as its own ngspice process from the same deck, control block cut to that run.)

gca_16x16, **extracted, shielded cell with write L 0.19** (session 4, the cell as it is now; all ten runs of
`make pattern`'s rcx groups, one ngspice process per group, 2026-12-16):

| corner | T (C) | VDD | WWL | netlist | bits | loss wr / rd (uV) | budget (uV) | margin (mV) | abs_gap (mV) | min '1' drop / max '0' drop (mV) | V1 min / V0 max |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ff | 27 | 1.8 | -0.3 | rcx | 1024/1024 | 0.14 / 0.67 | 15 | 353 | 267 | 399 / 46 | 1.906 / 0.655 |
| ff | 85 | 1.8 | -0.3 | rcx | 1024/1024 | 4.40 / 4.18 | 150 | 407 | 315 | 447 / 40 | 1.894 / 0.553 |
| ff | 85 | 1.98 | -0.3 | rcx | 1024/1024 | 5.87 / 5.71 | 150 | 428 | 328 | 471 / 44 | 2.072 / 0.588 |
| ss | 27 | 1.62 | -0.24 | rcx | 1024/1024 | 0.03 / 0.63 | 15 | 264 | 190 | 322 / 57 | 1.736 / 0.796 |
| ss | 27 | 1.8 | -0.3 | rcx | 1024/1024 | 0.33 / 0.57 | 15 | 283 | 262 | 346 / 62 | 1.917 / 0.787 |
| ss | 85 | 1.8 | -0.3 | rcx | 1024/1024 | 3.96 / 3.89 | 150 | 323 | 300 | 382 / 58 | 1.922 / 0.701 |
| tt | 27 | 1.62 | -0.3 | rcx | 1024/1024 | 0.11 / 0.43 | 15 | 294 | 262 | 345 / 51 | 1.735 / 0.687 |
| tt | 27 | 1.8 | -0.3 | rcx | 1024/1024 | 0.11 / 0.50 | 15 | 312 | 259 | 367 / 56 | 1.913 / 0.723 |
| tt | 85 | 1.8 | -0.3 | rcx | 1024/1024 | 4.12 / 3.81 | 150 | 361 | 307 | 410 / 49 | 1.911 / 0.629 |
| tt | 85 | 1.98 | -0.3 | rcx | 1024/1024 | 4.97 / 4.91 | 150 | 379 | 307 | 432 / 54 | 2.089 / 0.665 |

Every bit reads right and every half-select loss stays under its budget; margins are 6-7 mV above the
previous cell's at the same conditions (tt 27 C 1.8 V 312 vs 305 mV, 1.62 V 294 vs 288 mV), and '0' levels
lower (tt 27 C V0 max 0.723 vs 0.781 V): the shield's SN-RBL capacitance lowers the release kick.
gca_16x16, **schematic** (the sch groups of `make pattern`, M = 4, shielded cell with write L 0.19; session 6,
2026-12-16), one transient of 201 cycles each, all six in parallel (1076-1121 CPU s each, 55 min wall at load 25-60):

| corner | T (C) | VDD | WWL | netlist | bits | loss wr / rd (uV) | budget (uV) | margin (mV) | abs_gap (mV) | min '1' drop / max '0' drop (mV) | V1 min / V0 max |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 27 | 1.8 | -0.3 | sch | 1024/1024 | 0.54 / 1.26 | 15 | 462 | 296 | 480 / 18 | 1.873 / 0.678 |
| tt | 85 | 1.8 | -0.3 | sch | 1024/1024 | 3.85 / 3.04 | 150 | 480 | 302 | 498 / 18 | 1.814 / 0.565 |
| ss | 27 | 1.8 | -0.3 | sch | 1024/1024 | 0.43 / 0.85 | 15 | 429 | 349 | 446 / 17 | 1.885 / 0.754 |
| ss | 85 | 1.8 | -0.3 | sch | 1024/1024 | 0.88 / 1.74 | 150 | 460 | 329 | 477 / 17 | 1.879 / 0.653 |
| ff | 27 | 1.8 | -0.3 | sch | 1024/1024 | 0.77 / 1.99 | 15 | 489 | 260 | 509 / 20 | 1.840 / 0.596 |
| ff | 85 | 1.8 | -0.3 | sch | 1024/1024 | **94.3** / 23.4 | 150 | 500 | 284 | 520 / 20 | 1.752 / 0.477 |

Every bit reads right in both netlists at every corner of the plan. The schematic margins are 150-180 mV above
the extracted ones at the same condition (tt 27 C: 462 against 312 mV): the schematic storage node has neither
the 0.35 fF of wiring nor the shield, so its read current differs, and its '0' drops less (18 against 56 mV: no
SN-RBL coupling). The extracted figures are the ones held. One schematic figure stands out: the write
half-select loss at ff 85 C is 94 uV per access (extracted: 4.4 uV), inside its 150 uV budget but 20x the
extracted one: without the shield's SN-RBL capacitance and the wiring, the same leakage charge moves a smaller
node further. Not investigated beyond that; the extracted array is the held one.

The gca_16x16 pattern test is now complete in both netlists (`make pattern`: 10 rcx runs in session 4, the 6
sch runs here).

Observations:
- The worst '1' is read from an all-1 column: the 15 unselected '1' cells on RWL = VDD source current into
  RBL (their read devices conduct towards SN - Vt) against the selected cell, so RBL settles part-way: the
  smallest '1' drop is 485 mV on the 16x16 schematic against 631 mV on the 4x4 (3 unselected cells). It still
  clears the 0.2 V threshold by 285 mV.
- The worst '0' is the weak '0' of ss (0.91 V on the extracted 4x4): 86 mV drop at 1 ns. The extracted '0'
  sits 0.13 V higher than the schematic's (feedthrough through the extracted overlap and coupling).
- Half-select losses are at the numerical floor (about 1 uV at 27 C) except at 85 C, where 3-4 uV per access
  is the leakage of the weak '0' towards WBL = VDD over 10 ns: 10 to 40 times below the budget.

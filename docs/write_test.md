# Write test through the real write path (issue #8 item 3)

Regenerate: `make write-test-short` (CI form, `tests/t_86_write_test.sh`) -> `build/measured/write_test_short.tsv`;
`make write-test` (full form, gca_4x4) -> `build/measured/write_test.tsv`; `make write-test-16` (corner words of
the extracted 16x16) -> `build/measured/write_test_16x16.tsv`.
Code: `benches/pattern/pattern.tcl` (options `-plan write|write-short|write-cb|write-corners`,
`-path real|ref`, `-wwldrv`, `-wbldrv`, `-drows`, `-dcols`, `-we`), `benches/pattern/write_eval.tcl` (figures),
`benches/pattern/write_test.sh` (forms, parallel runs), `mk/write_test.mk`.

## What is simulated

The pattern test of docs/pattern_test.md (same array flattening, storage-node mapping, read phase and read
decision), with its write phase driven by the real blocks instead of ideal sources:

| element | real path (`-path real`) | reference (`-path ref`) |
|---|---|---|
| array | Magic extraction `build/extract/gca_4x4/gca_4x4_rcx.spice` (resistor-joined subnodes merged, as the pattern test's rcx) | the same |
| WWL of a written row | one extracted level shifter `wwl_ls` per row (`build/extract/wwl_ls/wwl_ls_rcx.spice`), WE per row, SEL = VDD | ideal source: VDD -> -0.24 V 0.2-0.4 ns, back 9.6-9.8 ns (the retention bench's write: 9.6 ns at the worst end of the band) |
| WBL of a column | one extracted WBL driver `wbl_drv` per column (`build/extract/wbl_drv/wbl_drv_rcx.spice`): write '1' = follower at VIN = VDD - 0.45 V through the pass switch, '0' and idle = pull-down | ideal source: VDD for '1' (as the retention bench), 0 V for '0' and idle |
| read phase | the pattern test's: ideal RWL and precharge-gate sources, a real nfet precharge device per column, the 0.2 V drop comparator (a measurement) | the same |

Block netlists: resistors below 10 ohm merged (`benches/wwl_ls/rmerge.tcl`, as the level-shifter bench), all
other extracted R and C kept. Merging every resistor of the WBL driver made ngspice stop with "timestep too
small" at the first write edge, so the R are kept.

**Ideal elements in the real-path bench** (bench supplies and stimuli only): VDD; the WE logic signal of each
level shifter (0/VDD, 0.1 ns edges); the SW0/SW1B logic signals of each WBL driver; VIN = VDD - 0.45 V (the
write-'1' reference that Release 3's reference generator is to supply); the 5 uA bias current into each driver's
IBIAS; the read-phase RWL, precharge-gate and the (unused here) RBL clamp sources. Everything between these and
the storage node is extracted layout.

Process models: corner models without mismatch (`tt`, `ss`, `ff`; not `_mm`), as the pattern test.

## Timing of a write cycle (10 ns)

| time in the cycle (ns) | real path | ref |
|---|---|---|
| 0.0-0.1 / 0.1-0.2 | '1' columns: SW0 falls (pull-down off), then SW1B falls (pass switch on): break before make | WBL to data 0.0-0.2 |
| 0.2-0.3 | WE of the row rises; the level shifter pulls WWL to VSS and kicks it to its underdrive level (~1 ns) | WWL to -0.24 V 0.2-0.4 |
| 8.9-9.0 | WE falls; WWL back above VDD - 0.1 V within 0.56-1.02 ns (wwl_restore of the level-shifter bench) | WWL back 9.6-9.8 |
| 9.7-9.8 / 9.8-9.9 | SW1B rises, then SW0 rises: WBL back to idle (0 V) after the word line is off | WBL to idle 9.85-9.95 |

WE falls at 8.9 ns (`-we {0.2 8.9}`) so that the word line is off (restore <= 1.02 ns at ss 27 C 1.62 V) before
the bit line returns to idle at 9.7 ns. The level shifter therefore holds the underdrive from ~1.1 ns to 8.9 ns
of the cycle, about 7.9 ns below -0.2 V against 9.0 ns for the ideal -0.24 V pulse of the retention bench
(column t_ud). This is the shortfall docs/wwl_ls.md announced ("8.5 ns of the 10 ns pulse"; in a 10 ns
cycle with the restore inside it, it is 7.9-8.1 ns).

## Plans (cycles of 10 ns)

- `write-short` (CI and full form): checkerboard written row by row, read back row by row; then the inverse
  checkerboard written and read. Every cell is written both values, the second write over a written level
  (1 -> 0 for half the cells, 0 -> 1 for the other half), and read back as both values. 17 cycles.
- `write` (all-0, all-1 written; checkerboard and inverse written and read; 25 cycles): available, not used by
  the make targets (CPU).
- `write-cb`: checkerboard written and read (9 cycles): the planted-fault run.
- `write-corners`: the two patterns on rows 0 and R-1 only (9 cycles): the corner words of a 16x16.

## Figures (write_eval.tcl)

- **bits**: every read compared with the data last written (RBL drop > 0.2 V at 1 ns = '1').
- **written levels**: each storage node at the end of its write cycle (t0 + 10 ns: word line back in hold,
  the next bit-line edge not started). On the real path only cells whose row and column are both driven by
  the real blocks are counted. v0_max = highest '0', v1_min = lowest '1'.
- **criteria**: '0' <= Vref - 0.2 V = VDD - 0.75 V (spec retention_voltage: a '0' written above this counts as
  retention 0); '1' >= Vref + 0.2 V = VDD - 0.35 V (this bench's own, symmetric criterion); and the real
  path's highest '0' no higher than the ref's highest '0' at the same corner, temperature and VDD (the
  write level the retention analysis assumed).
- **WWL**: at the array pin (the level-shifter output), its lowest level, its level just before WE falls
  (wwl_end_max, the least negative over the writes), and t_ud = the shortest time below -0.2 V in a write
  cycle (linear interpolation on the 0.25 ns output grid).
- **WBL**: the level under a written '1' just before WE falls (VIN = VDD - 0.45 V expected).
- **read margin**: smallest '1' drop - largest '0' drop (>= 50 mV).

Simulator: `.option gmin=1e-15 method=gear abstol=1e-12 chgtol=1e-16 reltol=1e-3`, plus `trtol=40` in the
CI form. Checked at tt 27 C 1.8 V, 25-cycle plan, against the pattern test's tolerances (abstol 1e-15,
chgtol 1e-18, reltol 1e-4): highest '0' 0.7890 / 0.7902 V (1.2 mV), lowest '1' 1.6309 / 1.6313 V; with
trtol 40 in addition: 0.7904 V (+0.2 mV) and 1.6449 V (+14 mV on the '1'). Cost (tt, 25 cycles, loaded
machine): 871 s (pattern-test tolerances), 305 s (abstol 1e-12 ...), 143 s (+ trtol 40).

## Results

Measured 2026-12-16 on a shared, loaded machine. Columns: bits read correctly (real path / ref); the highest
written '0' and lowest written '1' through the real path and in the ref write (the levels the retention benches
assume: WWL -0.24 V for 9.6 ns, '1' from WBL = VDD), and their difference; the '0' criterion Vref - 0.2 V;
the WWL at the array pin over the wwl_underdrive window (lowest .. level at WE fall, worst over the writes);
the time WWL spends below -0.2 V in a write cycle (real / ref); WBL under a written '1' at WE fall; the read
margin.

### Full form (`make write-test`): gca_4x4 extracted, every row and column through the real blocks, 18 conditions

**Final run, after the merge of main aa77178** (gain cell with write L 0.19 um, RBL-edge shield, pitch 1.020
um; array, level shifter and WBL driver re-generated, signed off and re-extracted: all DRC 0/0, LVS match),
2026-12-16, `make write-test WT_JOBS=1` (63.7 min wall, 52 core-minutes, load ~20):

| corner | T (C) | VDD (V) | bits real / ref | '0' max real (V) | '0' max ref (V) | real - ref (mV) | Vref-0.2 (V) | '1' min real (V) | '1' min ref (V) | real - ref (mV) | WWL at pin, min .. end (V) | t(WWL < -0.2 V) real / ref (ns) | WBL at '1' (V) | read margin (mV) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 27 | 1.62 | 32/32 / 32/32 | 0.696 | 0.728 | -32 | 0.870 | 1.371 | 1.772 | -402 | -0.292 .. -0.291 | 8.09 / 9.01 | 1.174 | 504 |
| tt | 27 | 1.8 | 32/32 / 32/32 | 0.704 | 0.762 | -57 | 1.050 | 1.574 | 1.949 | -375 | -0.323 .. -0.323 | 8.18 / 9.01 | 1.354 | 600 |
| tt | 27 | 1.98 | 32/32 / 32/32 | 0.712 | 0.795 | -83 | 1.230 | 1.777 | 2.132 | -356 | -0.354 .. -0.353 | 8.19 / 9.01 | 1.533 | 705 |
| tt | 85 | 1.62 | 32/32 / 32/32 | 0.595 | 0.626 | -31 | 0.870 | 1.381 | 1.774 | -393 | -0.292 .. -0.291 | 8.09 / 9.01 | 1.176 | 552 |
| tt | 85 | 1.8 | 32/32 / 32/32 | 0.604 | 0.660 | -56 | 1.050 | 1.584 | 1.954 | -370 | -0.322 .. -0.321 | 8.15 / 9.01 | 1.356 | 650 |
| tt | 85 | 1.98 | 32/32 / 32/32 | 0.613 | 0.693 | -80 | 1.230 | 1.786 | 2.136 | -351 | -0.352 .. -0.351 | 8.18 / 9.01 | 1.536 | 757 |
| ss | 27 | 1.62 | 32/32 / 32/32 | 0.773 | 0.802 | -29 | 0.870 | 1.368 | 1.778 | -411 | -0.291 .. -0.289 | 7.85 / 9.01 | 1.175 | 484 |
| ss | 27 | 1.8 | 32/32 / 32/32 | 0.783 | 0.837 | -54 | 1.050 | 1.573 | 1.962 | -389 | -0.320 .. -0.319 | 8.10 / 9.01 | 1.354 | 577 |
| ss | 27 | 1.98 | 32/32 / 32/32 | 0.791 | 0.871 | -80 | 1.230 | 1.776 | 2.144 | -369 | -0.351 .. -0.350 | 8.30 / 9.01 | 1.534 | 677 |
| ss | 85 | 1.62 | 32/32 / 32/32 | 0.679 | 0.707 | -28 | 0.870 | 1.380 | 1.786 | -406 | -0.289 .. -0.288 | 7.85 / 9.01 | 1.176 | 530 |
| ss | 85 | 1.8 | 32/32 / 32/32 | 0.689 | 0.742 | -53 | 1.050 | 1.583 | 1.966 | -383 | -0.319 .. -0.318 | 8.10 / 9.01 | 1.356 | 624 |
| ss | 85 | 1.98 | 32/32 / 32/32 | 0.698 | 0.776 | -77 | 1.230 | 1.786 | 2.151 | -364 | -0.349 .. -0.348 | 8.20 / 9.01 | 1.536 | 724 |
| ff | 27 | 1.62 | 32/32 / 32/32 | 0.617 | 0.651 | -35 | 0.870 | 1.373 | 1.763 | -390 | -0.295 .. -0.295 | 8.10 / 9.01 | 1.173 | 532 |
| ff | 27 | 1.8 | 32/32 / 32/32 | 0.624 | 0.684 | -60 | 1.050 | 1.577 | 1.947 | -371 | -0.327 .. -0.326 | 8.20 / 9.01 | 1.353 | 635 |
| ff | 27 | 1.98 | 32/32 / 32/32 | 0.631 | 0.716 | -85 | 1.230 | 1.778 | 2.128 | -350 | -0.357 .. -0.357 | 8.12 / 9.01 | 1.533 | 746 |
| ff | 85 | 1.62 | 32/32 / 32/32 | 0.511 | 0.545 | -33 | 0.870 | 1.383 | 1.765 | -382 | -0.294 .. -0.293 | 8.10 / 9.01 | 1.175 | 584 |
| ff | 85 | 1.8 | 32/32 / 32/32 | 0.520 | 0.578 | -58 | 1.050 | 1.585 | 1.948 | -364 | -0.325 .. -0.324 | 8.17 / 9.01 | 1.355 | 687 |
| ff | 85 | 1.98 | 32/32 / 32/32 | 0.528 | 0.610 | -82 | 1.230 | 1.785 | 2.128 | -343 | -0.355 .. -0.354 | 8.12 / 9.01 | 1.535 | 796 |

All 576 reads of the real path correct (32 per condition: every cell read back as '0' and as '1'), and all
576 of the ref write; every written level inside its criterion (36/36 rows pass).

Against the previous cell (main 46370a7, write L 0.18 um; the run of the previous session, kept for the
comparison): the written '0' is 56-117 mV lower at every condition through both paths (the new cell's '0'
levels: real 0.511-0.791 V, ref 0.545-0.871 V; before: real 0.618-0.856 V, ref 0.649-0.933 V), the '1' is
46-72 mV lower through the real path and 52-65 mV lower in the ref; the real-path advantage on the '0'
(real - ref) is unchanged at -28..-85 mV (before -26..-81 mV).

<details><summary>previous cell (main 46370a7), same bench</summary>

| corner | T (C) | VDD (V) | bits real / ref | '0' max real (V) | '0' max ref (V) | real - ref (mV) | Vref-0.2 (V) | '1' min real (V) | '1' min ref (V) | real - ref (mV) | WWL at pin, min .. end (V) | t(WWL < -0.2 V) real / ref (ns) | WBL at '1' (V) | read margin (mV) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 27 | 1.62 | 32/32 / 32/32 | 0.776 | 0.806 | -30 | 0.870 | 1.418 | 1.828 | -410 | -0.291 .. -0.290 | 8.09 / 9.01 | 1.174 | 427 |
| tt | 27 | 1.8 | 32/32 / 32/32 | 0.789 | 0.844 | -55 | 1.050 | 1.631 | 2.006 | -375 | -0.322 .. -0.321 | 8.18 / 9.01 | 1.354 | 528 |
| tt | 27 | 1.98 | 32/32 / 32/32 | 0.801 | 0.880 | -79 | 1.230 | 1.842 | 2.192 | -349 | -0.352 .. -0.352 | 8.19 / 9.01 | 1.533 | 642 |
| tt | 85 | 1.62 | 32/32 / 32/32 | 0.676 | 0.705 | -29 | 0.870 | 1.432 | 1.833 | -401 | -0.290 .. -0.290 | 8.08 / 9.01 | 1.176 | 487 |
| tt | 85 | 1.8 | 32/32 / 32/32 | 0.690 | 0.742 | -53 | 1.050 | 1.644 | 2.013 | -369 | -0.321 .. -0.320 | 8.15 / 9.01 | 1.356 | 594 |
| tt | 85 | 1.98 | 32/32 / 32/32 | 0.703 | 0.779 | -76 | 1.230 | 1.855 | 2.197 | -342 | -0.351 .. -0.349 | 8.18 / 9.01 | 1.536 | 713 |
| ss | 27 | 1.62 | 32/32 / 32/32 | 0.830 | 0.858 | -28 | 0.870 | 1.414 | 1.834 | -419 | -0.290 .. -0.288 | 7.85 / 9.01 | 1.175 | 414 |
| ss | 27 | 1.8 | 32/32 / 32/32 | 0.844 | 0.896 | -52 | 1.050 | 1.629 | 2.014 | -385 | -0.319 .. -0.318 | 8.10 / 9.01 | 1.354 | 507 |
| ss | 27 | 1.98 | 32/32 / 32/32 | 0.856 | 0.933 | -77 | 1.230 | 1.842 | 2.205 | -363 | -0.349 .. -0.349 | 8.30 / 9.01 | 1.534 | 614 |
| ss | 85 | 1.62 | 32/32 / 32/32 | 0.738 | 0.764 | -26 | 0.870 | 1.431 | 1.846 | -415 | -0.287 .. -0.287 | 7.85 / 9.01 | 1.176 | 464 |
| ss | 85 | 1.8 | 32/32 / 32/32 | 0.751 | 0.802 | -51 | 1.050 | 1.644 | 2.026 | -382 | -0.318 .. -0.317 | 8.10 / 9.01 | 1.356 | 562 |
| ss | 85 | 1.98 | 32/32 / 32/32 | 0.765 | 0.839 | -74 | 1.230 | 1.856 | 2.216 | -360 | -0.347 .. -0.346 | 8.20 / 9.01 | 1.536 | 673 |
| ff | 27 | 1.62 | 32/32 / 32/32 | 0.724 | 0.757 | -33 | 0.870 | 1.424 | 1.821 | -397 | -0.294 .. -0.293 | 8.10 / 9.01 | 1.173 | 452 |
| ff | 27 | 1.8 | 32/32 / 32/32 | 0.737 | 0.794 | -57 | 1.050 | 1.635 | 1.999 | -364 | -0.325 .. -0.324 | 8.20 / 9.01 | 1.353 | 560 |
| ff | 27 | 1.98 | 32/32 / 32/32 | 0.748 | 0.829 | -81 | 1.230 | 1.844 | 2.187 | -343 | -0.355 .. -0.355 | 8.12 / 9.01 | 1.533 | 681 |
| ff | 85 | 1.62 | 32/32 / 32/32 | 0.618 | 0.649 | -31 | 0.870 | 1.436 | 1.825 | -388 | -0.293 .. -0.292 | 8.09 / 9.01 | 1.175 | 521 |
| ff | 85 | 1.8 | 32/32 / 32/32 | 0.631 | 0.686 | -54 | 1.050 | 1.647 | 2.007 | -360 | -0.323 .. -0.323 | 8.17 / 9.01 | 1.355 | 636 |
| ff | 85 | 1.98 | 32/32 / 32/32 | 0.644 | 0.721 | -77 | 1.230 | 1.857 | 2.190 | -333 | -0.353 .. -0.352 | 8.12 / 9.01 | 1.535 | 762 |

</details>

### CI form (`make write-test-short`, t_86), trtol 40 (previous cell, main 46370a7; not re-run after the merge)

| corner | T (C) | VDD (V) | bits real / ref | '0' max real (V) | '0' max ref (V) | real - ref (mV) | Vref-0.2 (V) | '1' min real (V) | '1' min ref (V) | real - ref (mV) | WWL at pin, min .. end (V) | t(WWL < -0.2 V) real / ref (ns) | WBL at '1' (V) | read margin (mV) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 27 | 1.8 | 32/32 / 32/32 | 0.785 | 0.843 | -58 | 1.050 | 1.644 | 2.010 | -366 | -0.328 .. -0.320 | 8.13 / 9.01 | 1.354 | 532 |
| ss | 27 | 1.62 | 32/32 / 32/32 | 0.829 | 0.856 | -28 | 0.870 | 1.405 | 1.824 | -419 | -0.294 .. -0.285 | 7.86 / 9.01 | 1.175 | 408 |
| ff | 85 | 1.98 | 32/32 / 32/32 | 0.648 | 0.719 | -72 | 1.230 | 1.871 | 2.178 | -308 | -0.350 .. -0.347 | 8.13 / 9.01 | 1.535 | 789 |

### sf and fs corners (previous cell, main 46370a7; gca_4x4, the band-bounding conditions; `CORNERS="sf fs" RUNS_sf="{27 1.62} {85 1.98}" RUNS_fs=... benches/pattern/write_test.sh full`)

| corner | T (C) | VDD (V) | bits real / ref | '0' max real (V) | '0' max ref (V) | real - ref (mV) | Vref-0.2 (V) | '1' min real (V) | '1' min ref (V) | real - ref (mV) | WWL at pin, min .. end (V) | t(WWL < -0.2 V) real / ref (ns) | WBL at '1' (V) | read margin (mV) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sf | 27 | 1.62 | 22/32 / 25/32 | 0.858 | 0.891 | -33 | 0.870 | 1.404 | 1.824 | -420 | -0.299 .. -0.296 | 8.08 / 9.01 | 1.174 | 168 |
| sf | 85 | 1.98 | 31/32 / 24/32 | 0.784 | 0.865 | -81 | 1.230 | 1.842 | 2.195 | -353 | -0.356 .. -0.355 | 8.26 / 9.01 | 1.536 | 607 |
| fs | 27 | 1.62 | 32/32 / 32/32 | 0.682 | 0.709 | -26 | 0.870 | 1.435 | 1.828 | -394 | -0.287 .. -0.286 | 8.08 / 9.01 | 1.174 | 426 |
| fs | 85 | 1.98 | 32/32 / 32/32 | 0.608 | 0.679 | -72 | 1.230 | 1.868 | 2.196 | -328 | -0.345 .. -0.344 | 8.15 / 9.01 | 1.536 | 686 |

**At sf the read-back fails, with the ideal write as well as with the real one**: 22/32 (real) and 25/32
(ref) at 27 C 1.62 V, 31/32 and 24/32 at 85 C 1.98 V. Every wrong bit is a '0' read as '1': the RBL of a '0'
drops by 0.21-0.44 V within 1 ns, past the pattern bench's fixed 0.2 V comparator threshold (an ideal
measurement, docs/pattern_test.md). The read margin (smallest '1' drop - largest '0' drop) stays positive
(168 mV at 27 C 1.62 V), so a reference-based sense amplifier could still separate the values, but the fixed
threshold cannot. This is a read-phase finding (sense threshold/timing at sf), not one of the write path: the
write levels at sf are inside their criteria through the real path ('0' 0.858 V against 0.870 V at 27 C
1.62 V, 12 mV margin), while **the retention-assumed ideal write fails the '0' criterion there (0.891 V)**.
t_86 does not run sf (its corners are tt, ss, ff as the brief asks).

### Corner words of the extracted 16x16 (`make write-test-16`; previous cell, main 46370a7, not re-run)

| corner | T (C) | VDD (V) | bits real / ref | '0' max real (V) | '0' max ref (V) | real - ref (mV) | Vref-0.2 (V) | '1' min real (V) | '1' min ref (V) | real - ref (mV) | WWL at pin, min .. end (V) | t(WWL < -0.2 V) real / ref (ns) | WBL at '1' (V) | read margin (mV) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 27 | 1.8 | 64/64 / 64/64 | 0.801 | 0.845 | -44 | 1.050 | 1.605 | 2.010 | -405 | -0.302 .. -0.299 | 8.14 / 9.01 | 1.354 | 840 |
| ss | 27 | 1.62 | 64/64 / 64/64 | 0.836 | 0.859 | -23 | 0.870 | 1.403 | 1.837 | -434 | -0.273 .. -0.271 | 7.86 / 9.01 | 1.177 | 670 |
| ff | 85 | 1.98 | 64/64 / 64/64 | 0.659 | 0.723 | -64 | 1.230 | 1.812 | 2.189 | -377 | -0.328 .. -0.325 | 8.13 / 9.01 | 1.536 | 1083 |

Rows 0 and 15 through two extracted level shifters (each driving the real 16x16 row: 18 write gates and the
7 kohm poly line), columns 0 and 15 through two extracted WBL drivers, columns 1-14 by ideal sources; plan
write-corners (cb and icb on rows 0 and 15, written then read: 64 reads, all correct). Written levels and WBL
are of the four corner cells of each corner row that the real blocks drive (rows 0/15 x columns 0/15); WWL
at the row's pin. About 8 minutes of each run is the DC operating point of the extracted 16x16 with the
drivers (gmin stepping).


## Planted fault

The level shifter's coupling capacitor halved in a copy of its extracted netlist (cap_mim_m3_1 l 4.7 -> 2.35
um, w 4.65 um, wiring kept), tt 27 C 1.8 V, plan write-cb, run in the same batch as the CI form (t_86):

| run | bits | highest '0' (V) | ref '0' (V) | WWL at WE fall (V) | t(WWL < -0.2 V) | caught by |
|---|---|---|---|---|---|---|
| nominal (CI form, tt 27 C 1.8 V) | 32/32 | 0.785 | 0.843 | -0.320 | 8.13 ns | - (passes) |
| coupling capacitor halved, write-cb (t_86) | 15/16 (cell r0 c1 written '0', read '1') | 0.890 | 0.843 | -0.159 | 0 ns | bits, and the '0' level +48 mV above the retention-assumed write |
| coupling capacitor halved, write-short (first run) | 31/32 (the same cell: RBL drop 0.232 V > 0.2 V) | 0.914 | 0.843 | -0.159 | 0 ns | bits, '0' level +71 mV |

Halving C_CC halves the kick (docs/wwl_ls.md: C_CC' is ~20 % of NEG's capacitance): the word line only
reaches -0.16 V, the weak '0' stops 100-130 mV higher than through the intact block, and one '0' already
reads as '1' at 1 ns. (write-cb writes its '0's over the 0.9 V initial level, write-short over a written '1':
hence 0.890 against 0.914 V.)

CI cost: `TESTS=t_86 JOBS=2 bash tests/run.sh` 224 s wall, 23 passed, on the shared machine at load ~20
(7 min 20 s user CPU: 3 real runs 93-118 s wall each, the fault run 56 s, 3 ref runs 10-25 s).

## Findings

1. **Every bit is written correctly through the real path** at tt, ss, ff and fs: 576/576 reads in the full
   form (tt ss ff x 27/85 C x 1.62/1.8/1.98 V; new cell, and the previous cell before it), 96/96 in the CI form, 64/64 at fs (27 C 1.62 V, 85 C 1.98 V),
   and 192/192 on the 16x16 corner words (3 conditions). At sf, '0's read back as '1' with the ideal write
   too (table above): a read-phase problem at that corner.
2. **Written '0' against the retention assumption** (final run, new cell). The level shifter holds its
   underdrive for only 7.85-8.30 ns below -0.2 V per 10 ns cycle (WE falls at 8.9 ns so that WWL is back in
   hold before the bit line idles at 9.7 ns), against 9.0 ns for the retention bench's ideal pulse. It still
   writes a **lower** '0' than the retention bench assumes at every condition, by 28-85 mV, because its level
   at the end of the pulse is -0.29..-0.36 V, not the band's worst end -0.24 V. Per corner (4x4, worst over
   temperature): tt -31..-83 mV, ss -28..-80 mV, ff -33..-85 mV; the smallest gain is at 1.62 V (-28..-35 mV),
   where the kick is smallest (VDD-proportional). The highest '0' through the real path is 0.791 V (ss 27 C
   1.98 V); the closest to its criterion is ss 27 C 1.62 V: 0.773 V against Vref - 0.2 V = 0.870 V (97 mV
   margin; the ideal -0.24 V write leaves 68 mV). With the previous cell (write L 0.18 um) the same point was
   0.830 V (40 mV margin). This bench has no mismatch, and the 4x4 row is a lighter load than the 16x16 row
   the level shifter was centred on (~20 mV more negative WWL); on the previous cell's 16x16 corner words
   the '0' at ss 27 C 1.62 V was 0.836 V, 23 mV below the ref write (not re-run on the new cell).
3. **Written '1' is 0.34-0.41 V lower than the retention benches assume.** The WBL driver writes '1' from
   VIN = VDD - 0.45 V (docs/wbl_drv.md: the follower's range and the hold bias of a stored '0'); the WWL
   release then lifts it to VDD - 0.19..-0.25 V (1.368-1.383 V at 1.62 V, 1.573-1.585 V at 1.8 V,
   1.776-1.786 V at 1.98 V on the 4x4, new cell). The retention benches write '1' with WBL = VDD and start
   from VDD + 0.15..0.2 V. The '1' still clears Vref + 0.2 V by 0.10-0.16 V, but the read criterion of a '1'
   (Ird(SN) >= Iref + dI with Iref at VDD - 0.55 V) starts with roughly half the voltage headroom the
   retention figures were computed with: **the '1'-side retention figures of docs/retention.md are
   optimistic for the real write path and have to be re-run with WBL = VDD - 0.45 V for '1'** (not done here;
   it is the retention bench's owner's call).
4. **WBL under a written '1'** is within 7 mV of VIN at every condition (2-6 mV above it) when WE falls at 8.9 ns (settling
   <= 7.97 ns after the data edge, wbl_drv_settle).
5. **WWL** at the array pin over the wwl_underdrive window: -0.288..-0.357 V on the 4x4 (new cell; inside the band);
   the 4x4 row (6 write gates) is lighter than the 16x16 row (18), so it is ~20 mV more negative than on
   the row the block is centred on.
6. **Not covered**: mismatch (no `_mm` models in this bench: it shares the pattern test's deck), sf/fs
   beyond the two band-bounding conditions each, the schematic netlists of the blocks, and a full 16x16 write (every row and column through the
   real blocks: 16 WBL drivers of 97 extracted devices each).

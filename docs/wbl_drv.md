# WBL driver: two-stage op-amp follower, pass switch and pull-down (Release 3a, issue #8 item 2)

Generator `blocks/wbl_drv.tcl` (family `wbl_drv`), hand analysis `analysis/wbl_drv.tcl`, benches `benches/wbl_drv/`,
derived rows `spec/derived/wbl_drv.tsv`, make fragment `mk/wbl_drv.mk`, test `tests/t_85_wbl_drv.sh`, planted
faults `signoff/faults_wbl_drv.sh`, CACE datasheet `benches/wbl_drv/cace/` (`make datasheet-wbl-drv`).

## WBL levels (from the retention analysis)

| WBL state | level | driven by | why |
|---|---|---|---|
| write '0' | 0 V (VSS) | NMOS pull-down M9 | the pfet write device only passes a weak '0' (it stops near Vwwl + abs(Vtp), docs/hand_analysis.md); any WBL above 0 V makes that '0' worse, and the NMOS input pair of the follower cannot follow its input down to 0 V (its range starts near 0.3 V) |
| idle | 0 V | the same pull-down | the hold bias of docs/hand_analysis.md (a stored '1' held against WBL = 0); a stored '0' (0.6-0.8 V) with WBL below it leaks downwards, which helps it |
| write '1' | VDD - 0.45 V | follower through the pass switch MS | the worst hold case is a stored '0' while WBL carries the opposite data for a whole retention period (other rows written); with WBL at VDD - 0.45 V instead of VDD the off write device (gate at VDD) sees Vsg = -0.45 V instead of 0 V, i.e. about four decades less subthreshold current into the '0'; the written '1' is then VDD - 0.45 V plus the WWL release feedthrough (~+0.28 V), ~VDD - 0.17 V, 0.38 V above the read reference VDD - 0.55 V |

The level VDD - 0.45 V is an input (VIN, from the reference generator of Release 3; the benches drive it from an
ideal source). It sits 0.45 V below VDD because that is where the follower still works at every corner
(top of the usable range VDD - 0.16..0.38 V, rows `wbl_follow_headroom`) with the 30 mV offset budget to spare.

## Circuit

```
            VDD ──┬──────────┬────────────────┬──────────────┐
                 M3 ]──┬──[ M4               M6 ]─── X2     MS (pass, pfet, gate SW1B)
          X1 ────┘ |   |    └──── X2 ─────────┤             │
                   M1  M2                     VOUT ─────────┴──── WBL ──── 16 write devices + wire
   VOUT (fb) ─────┤|   |├────── VIN           │  Cc (MIM, X2-VOUT)  │
                   └─┬─┘                     M7 (sink)          M9 (pull-down, gate SW0)
                   TAIL── M5 (tail)            │                   │
   IBIAS ── M8 (diode) ── bias of M5, M7       VSS                 VSS
```

| device | type | size (per finger x fingers) | role |
|---|---|---|---|
| M1, M2 | nfet_01v8_lvt | 4 / 0.5 x 4 each, common centroid with 16 dummies, own p+ ring (lib/pair.tcl, style cc) | input pair (M1 gate = VOUT: unity-gain feedback) |
| M3, M4 | pfet_01v8 | 4 / 0.18 x 2 each | current-mirror load (matched-array engine, mirror pattern ABAB over BABA) |
| M6 | pfet_01v8 | 4 / 0.18 x 24 (both sides of M3/M4) | second stage, 60 uA |
| M8, M5, M7 | nfet_01v8 | 2 / 2 x 2, x 4, x 24 | bias mirror: diode, tail 10 uA, sink 60 uA (IBIAS = 5 uA) |
| M9 | nfet_01v8 | 2 / 0.15 x 1 | pull-down (write '0', idle) |
| MS | pfet_01v8 | 4 / 0.18 x 1 | pass switch (write '1') |
| Cc | cap_mim_m3_1 | 16 x 16 um (~0.52 pF) | Miller capacitor |

Why these sizes:
- NMOS input pair: the write-'1' level is near the top of the supply; an NMOS pair follows up to
  VDD - abs(Vtp3) + Vtn1(body) - ~0.1 V. The lvt flavour and a pfet load at L = 0.18 um (abs(Vtp) ~0.80 V; 0.9-1.0 V
  from L = 0.25 um up, measured) push that top to VDD - 0.16..0.38 V.
- Weak inversion everywhere (Vdsat 60-135 mV): maximum gm per uA and the lowest Vsg of M3/M6 (range).
- Systematic offset: (W/L)6/(W/L)4 = 24/2 = 2 I7/Itail = 2 x 60/10.
- Cc 16 x 16 um and M6 at 6x the tail current: the schematic alone gives PM ~80 degrees (hand analysis), but
  the extracted layout loses ~13 degrees to couplings between X1, X2, TAIL and VOUT (the matched-array engine's
  rails and columns run 0.14 um apart) and to junction capacitance. A first cut with Cc 12 x 12 um and M6 at
  3x gave 65 degrees on the schematic and 43 degrees extracted; that is why the block is sized on the
  extracted netlist (section "Design iterations").
- Pull-down at L = 0.15 um in its own array: a first cut put it in the bias array (unit 2/2 um); at turn-off
  its channel charge kicked WBL to -0.6 V and the follower then had to deliver that charge too.
- Quiescent current per column 75 uA (IBIAS 5 + tail 10 + sink 60), bias branch included.
- No ideal element in the block: every device is a kit device; the bias reference current (5 uA into IBIAS),
  VIN and the logic levels of SW0/SW1B are bench-side ideal sources (stated in every deck). The block's own
  mirrors are real. An on-block bias (beta multiplier) is an open item.

Switch sequencing (bench): break before make, 0.1 ns: write '1' = SW0 falls, then SW1B falls; write '0' =
SW1B rises, then SW0 rises.

## Hand analysis (`make wbl-drv-hand` -> build/reports/wbl_drv_hand.txt; tt, 27 C, 1.8 V)

From one operating point (gm, gds, capacitances of each device), then the two-stage formulas:

| quantity | hand | extracted tt 27 C 1.8 V | schematic | note |
|---|---|---|---|---|
| DC gain A1 A2 | 19.0 x 17.0 = 50.2 dB | see results | 50.1 dB | |
| fu = gm1/(2 pi Cc) | 35.4 MHz | see results | 31.7 MHz | gm1 116 uS (model), 128 uS weak-inversion guess |
| p2 / RHP zero / mirror pole | 1059 / 291 / 818 MHz | | | |
| phase margin | 79.9 deg | see results | 78.5 deg | the hand figure has no layout couplings |
| slew Itail/Cc | 19 V/us | | | the write is not slew-limited: VOUT dips by charge sharing and M6 turns on hard |
| write-'1' dip, settling | 131 mV, 11.6 ns (small-signal bound) | see results | | large-signal recovery is faster than the bound |
| pull-down tau | 3 ps (253 ohm x 12 fF) | | | |
| range top (VDD - abs(Vtp3) + Vtn1) | VDD - 0.18 V | see results | | |
| offset 3 sigma (Avt 5 mV um assumed) | 13.8 mV | see results | | MC uses the kit's mismatch models |
| Iq | 75.0 uA | | 77.6 uA (op) | |

## Layout (`blocks/wbl_drv.tcl`)

Stack from the bottom: N bias array (M8/M5/M7, 2 rows, dummies at the row ends), pull-down array, pass-switch
array (nwell), input pair (its own cell `NAME_inp` from `uct::pair::generate`, CC 4 x 6 slots with dummy rows
and columns and its own p+ ring, placed with getcell and flattened in place), P array (M3/M4/M6, 2 rows);
Miller capacitor to the right of the P array. Each net leaves its block's left metal1 column through a
via1/via2 stack in a row's device band (where the block has no metal2) and runs in metal3 to a vertical metal2
trunk in a channel left of the stack (order VIN SW0 SW1B WBL IBIAS TAIL X1 VDD VOUT VSS X2, pitch 1.2 um:
X2, the high-impedance node, innermost with VSS beside it). X2 and VOUT reach the capacitor's plates from the
P array's right columns (metal3 to the bottom plate, via3 + metal4 to the top plate). One p+ guard ring
(lib/guardring.tcl) closes round everything; the ports are the trunks' lower ends (metal2).

| check | result |
|---|---|
| KLayout sky130A_mr.drc (feol beol offgrid) | 0 |
| Magic drc(full) | 0 |
| netgen | match uniquely, no property errors |
| layout check (build/reports/layoutcheck_wbl_drv.tsv) | wbl_drv: ring present/closed/contacted/metal1, dummies at every row end; wbl_drv_inp: ring, dummies on all sides, common centroid (all 13 pass) |
| area | 5703 um^2 (capacitor 16 x 16 um = 256 um^2) |

## Benches (`benches/wbl_drv/bench.tcl`, one ngspice run per netlist and corner)

Load: WBL0 of `build/extract/gca_16x16/gca_16x16_rcx.spice` cut out by `benches/wbl_drv/load_netlist.tcl` (every
element touching WBL0 or a storage node reached through a device on WBL0: 16 write devices, their storage
nodes with R, the read devices, all coupling capacitances; other nets collapsed to their pins, which the
bench drives; the full 16x16 takes ~9 min per 22 ns transient, the cut ~4 s, same settling within 0.03 ns).
Figures: follower DC sweep 0..VDD (range where abs(VOUT - VIN) <= 10 mV), loop gain with the loop broken at M1's
gate (`benches/wbl_drv/prep.tcl` moves the gate to a pin FB in a copy of the netlist; DC through 1 Gohm, AC
through 1 F), a write '1' / write '0' transient with row 5 written through its write device (WWL -0.3 V), the
supply current, and the offset MC (CORNER_mm models, seeds 1..N, one deck per temperature/VDD because
mc_source re-reads the deck).

Extraction note: `signoff/extract_rc.sh` (extresist) adds ~25-30 fF per plate of the MIM capacitor to the
substrate, marked `**FLOATING`, that a plain `ext2spice` extraction of the same cell does not have (20 x 20 um
test cap: 37.7 fF top plate to substrate with extresist, 2.9 fF plain; the metal4 top plate is shielded by the
bottom plate). The figures here use the extract_rc.sh netlist as it is (pessimistic for VOUT).

## Results

**What ran (2026-12-16, reduced set):** the CI short form on the extracted netlist (`make wbl-drv-short`:
rcx, tt ss ff, 27/85 C, VDD 1.62/1.8/1.98, offset MC seeds 1..8 at 1.8 V; 23 min on one core at machine load
20+) and, beside it, the schematic netlist through the same bench (`benches/wbl_drv/bench.tcl -tag sch`, tt ss ff,
27/85 C, 3 VDDs, parts A B C; no schematic MC), and the extracted netlist at sf and fs through the same bench
(parts A B C, no MC). Not run: the MC at sf/fs, the 40-seed MC, the schematic at sf/fs, the schematic MC
(`make wbl-drv`, the full form: the short form alone took 23 min here). Collected with
`benches/wbl_drv/collect.tcl` into `build/wbl_drv/reduced/report.md`.

Worst case of every row over the corners, temperatures and VDDs run (rcx = held against the limit):

| row | limit | rcx worst (tt ss ff sf fs) | corner / T / VDD | sch worst (tt ss ff) | corner / T / VDD |
|---|---|---|---|---|---|
| wbl_follow_headroom | <= 0.42 V | 0.380 V | sf / 27 / 1.62 | 0.28 V | ss / 27 / 1.62 |
| wbl_drv_dc_gain | >= 40 dB | 46.11 dB | sf / 27 / 1.62 | 48.13 dB | ff / 27 / 1.62 |
| wbl_drv_pm | >= 60 deg | 66.73 deg | ss / 85 / 1.98 | 78.17 deg | ss / 85 / 1.98 |
| wbl_settle | <= 9.0 ns | 7.970 ns | ss / 85 / 1.62 | 1.19 ns | ss / 27 / 1.62 |
| wbl_drv_iq | <= 100 uA | 78.37 uA | sf / 27 / 1.98 | 78.48 uA | ff / 27 / 1.98 |
| wbl_drv_offset_3sigma | <= 30 mV | 13.62 mV (8 seeds; tt ss ff) | ss / 27 / 1.8 | not run | - |

At tt, ss and ff the extracted worst cases are: headroom 0.280 V (ss 27 C 1.62 V), DC gain 48.09 dB (ff 27 C
1.62 V), Iq 78.34 uA (ff 27 C 1.98 V); sf (slow n, fast p: the NMOS input pair's threshold against the PMOS
load's) is the worst corner for the follower's range, 40 mV inside its limit.

Every row meets its limit on the extracted netlist. Extracted against schematic:
- DC gain, headroom, Iq agree within 0.1 dB / 20 mV / 0.2 uA.
- Phase margin: 66.7-68.1 deg extracted against 78.2-78.6 deg schematic: the ~11 degrees lost to the layout's
  X1-X2, TAIL-X1 and VOUT-TAIL couplings and junctions (Design iterations below); the hand figure 79.9 deg
  matches the schematic.
- Settling of a '1': 5.9-8.0 ns extracted against 0.85-1.19 ns schematic. The extracted netlist has ~25-30 fF
  per MIM plate to substrate (extraction note above) and the couplings that cost phase margin; the write '1'
  edge then recovers on the slow closed-loop pole instead of the schematic's fast large-signal recovery. It
  is inside the 9 ns limit with 1.0 ns to spare at ss 85 C 1.62 V, and the write test through the real path
  (docs/write_test.md, WE falls at 8.9 ns) finds WBL within 7 mV of VIN at every condition.
- The write '0' (pull-down) settles in 0.29-0.37 ns extracted, 0.21-0.25 ns schematic.
- The written storage-node levels of the bench's row-5 write agree within 5 mV between the two netlists.

Hand analysis against the extracted tt 27 C 1.8 V figures: DC gain 50.2 dB hand / 50.05 dB rcx; fu 35.4 MHz /
30.4 MHz; PM 79.9 / 67.6 deg; range top VDD - 0.18 V / VDD - 0.24 V; offset 3 sigma 13.8 mV (assumed Avt) /
13.5 mV (kit mismatch, 8 seeds).

Per corner, temperature and VDD (rcx / sch):

| corner | T | VDD | range_lo_V | range_hi_V | headroom_V | err_at_vw1_mV | dc_gain_dB | fu_MHz | pm_deg | settle1_ns | settle0_ns | err1_at_release_mV | err0_at_release_mV | sn_written1_V | sn_written0_V | iq_uA | vout_op |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 27 | 1.62 | 0.34 / 0.34 | 1.36 / 1.36 | 0.26 / 0.26 | -1.79 / -1.14 | 49.81 / 49.86 | 29.88 / 31.13 | 67.68 / 78.52 | 6.85 / 0.99 | 0.33 / 0.23 | 5.67 / 0.64 | 0.15 / 0.0 | 1.4565 / 1.4537 | 0.7475 / 0.7472 | 76.646 / 76.774 | 1.1683 / 1.1689 |
| tt | 27 | 1.8 | 0.34 / 0.32 | 1.56 / 1.56 | 0.24 / 0.24 | -1.77 / -1.12 | 50.05 / 50.1 | 30.37 / 31.65 | 67.6 / 78.49 | 6.269 / 0.77 | 0.31 / 0.214 | 4.78 / 0.61 | 0.16 / 0.0 | 1.6594 / 1.6585 | 0.7836 / 0.7834 | 77.43 / 77.561 | 1.3483 / 1.3489 |
| tt | 27 | 1.98 | 0.32 / 0.32 | 1.74 / 1.76 | 0.24 / 0.22 | -1.75 / -1.1 | 50.24 / 50.28 | 30.82 / 32.12 | 67.55 / 78.47 | 6.148 / 0.71 | 0.29 / 0.206 | 4.5 / 0.6 | 0.16 / 0.0 | 1.855 / 1.855 | 0.8184 / 0.8182 | 78.194 / 78.328 | 1.5283 / 1.5289 |
| tt | 85 | 1.62 | 0.3 / 0.3 | 1.44 / 1.44 | 0.18 / 0.18 | -1.44 / -0.8 | 49.94 / 49.97 | 26.2 / 27.32 | 67.37 / 78.4 | 7.29 / 0.91 | 0.35 / 0.25 | 6.97 / 0.83 | 0.15 / 0.0 | 1.4695 / 1.4659 | 0.6461 / 0.6459 | 76.632 / 76.746 | 1.1686 / 1.1692 |
| tt | 85 | 1.8 | 0.3 / 0.28 | 1.64 / 1.64 | 0.16 / 0.16 | -1.43 / -0.78 | 50.1 / 50.13 | 26.63 / 27.77 | 67.29 / 78.35 | 7.249 / 0.81 | 0.33 / 0.214 | 6.66 / 0.83 | 0.16 / 0.0 | 1.6702 / 1.668 | 0.6822 / 0.6819 | 77.329 / 77.446 | 1.3486 / 1.3493 |
| tt | 85 | 1.98 | 0.28 / 0.28 | 1.84 / 1.84 | 0.14 / 0.14 | -1.43 / -0.77 | 50.22 / 50.25 | 27.01 / 28.17 | 67.21 / 78.32 | 7.348 / 0.79 | 0.31 / 0.214 | 6.6 / 0.85 | 0.16 / 0.0 | 1.8654 / 1.8638 | 0.7171 / 0.7168 | 78.006 / 78.125 | 1.5286 / 1.5293 |
| ss | 27 | 1.62 | 0.36 / 0.36 | 1.34 / 1.34 | 0.28 / 0.28 | -1.68 / -1.03 | 51.57 / 51.64 | 30.04 / 31.28 | 67.18 / 78.36 | 7.67 / 1.19 | 0.35 / 0.25 | 6.75 / 0.7 | 0.15 / 0.0 | 1.4534 / 1.4487 | 0.799 / 0.7987 | 76.516 / 76.642 | 1.1684 / 1.169 |
| ss | 27 | 1.8 | 0.36 / 0.34 | 1.54 / 1.54 | 0.26 / 0.26 | -1.65 / -1.0 | 51.9 / 51.96 | 30.55 / 31.81 | 67.1 / 78.33 | 6.83 / 0.83 | 0.33 / 0.23 | 5.27 / 0.64 | 0.16 / 0.0 | 1.6614 / 1.6596 | 0.8357 / 0.8355 | 77.291 / 77.42 | 1.3484 / 1.349 |
| ss | 27 | 1.98 | 0.34 / 0.34 | 1.74 / 1.74 | 0.24 / 0.24 | -1.63 / -0.97 | 52.14 / 52.19 | 31.0 / 32.29 | 67.05 / 78.3 | 6.568 / 0.75 | 0.31 / 0.214 | 4.82 / 0.62 | 0.16 / 0.0 | 1.861 / 1.8605 | 0.8712 / 0.871 | 78.046 / 78.178 | 1.5284 / 1.5291 |
| ss | 85 | 1.62 | 0.32 / 0.32 | 1.42 / 1.42 | 0.2 / 0.2 | -1.39 / -0.75 | 51.82 / 51.86 | 26.41 / 27.51 | 66.88 / 78.26 | 7.97 / 1.01 | 0.37 / 0.25 | 7.68 / 0.88 | 0.16 / 0.0 | 1.469 / 1.464 | 0.7051 / 0.7048 | 76.51 / 76.622 | 1.1686 / 1.1693 |
| ss | 85 | 1.8 | 0.32 / 0.3 | 1.62 / 1.62 | 0.18 / 0.18 | -1.38 / -0.73 | 52.01 / 52.05 | 26.84 / 27.96 | 66.79 / 78.21 | 7.71 / 0.87 | 0.35 / 0.25 | 7.13 / 0.86 | 0.16 / 0.0 | 1.6755 / 1.6722 | 0.7418 / 0.7415 | 77.2 / 77.315 | 1.3486 / 1.3493 |
| ss | 85 | 1.98 | 0.3 / 0.3 | 1.82 / 1.82 | 0.16 / 0.16 | -1.37 / -0.72 | 52.16 / 52.2 | 27.22 / 28.37 | 66.73 / 78.17 | 7.688 / 0.81 | 0.33 / 0.214 | 6.98 / 0.87 | 0.16 / 0.0 | 1.8753 / 1.8728 | 0.7773 / 0.7771 | 77.87 / 77.986 | 1.5287 / 1.5293 |
| ff | 27 | 1.62 | 0.32 / 0.32 | 1.38 / 1.38 | 0.24 / 0.24 | -1.88 / -1.23 | 48.09 / 48.13 | 29.69 / 30.95 | 68.2 / 78.69 | 5.87 / 0.85 | 0.31 / 0.206 | 4.9 / 0.6 | 0.15 / 0.0 | 1.4595 / 1.458 | 0.6982 / 0.698 | 76.78 / 76.909 | 1.1682 / 1.1688 |
| ff | 27 | 1.8 | 0.32 / 0.3 | 1.58 / 1.58 | 0.22 / 0.22 | -1.87 / -1.21 | 48.28 / 48.31 | 30.17 / 31.46 | 68.13 / 78.66 | 5.569 / 0.73 | 0.29 / 0.206 | 4.39 / 0.58 | 0.16 / 0.0 | 1.6576 / 1.6576 | 0.7334 / 0.7333 | 77.571 / 77.704 | 1.3482 / 1.3488 |
| ff | 27 | 1.98 | 0.3 / 0.3 | 1.76 / 1.78 | 0.22 / 0.2 | -1.86 / -1.19 | 48.42 / 48.45 | 30.6 / 31.92 | 68.07 / 78.64 | 5.648 / 0.69 | 0.29 / 0.206 | 4.22 / 0.58 | 0.16 / 0.0 | 1.8506 / 1.8509 | 0.7675 / 0.7674 | 78.344 / 78.48 | 1.5282 / 1.5289 |
| ff | 85 | 1.62 | 0.28 / 0.28 | 1.46 / 1.46 | 0.16 / 0.16 | -1.46 / -0.81 | 48.15 / 48.18 | 25.98 / 27.11 | 67.89 / 78.56 | 6.43 / 0.85 | 0.33 / 0.214 | 6.38 / 0.8 | 0.15 / 0.0 | 1.4695 / 1.4672 | 0.5905 / 0.5902 | 76.757 / 76.873 | 1.1686 / 1.1692 |
| ff | 85 | 1.8 | 0.28 / 0.26 | 1.66 / 1.66 | 0.14 / 0.14 | -1.45 / -0.8 | 48.28 / 48.31 | 26.39 / 27.54 | 67.8 / 78.51 | 6.729 / 0.79 | 0.31 / 0.214 | 6.25 / 0.81 | 0.16 / 0.0 | 1.666 / 1.6645 | 0.6257 / 0.6254 | 77.461 / 77.579 | 1.3486 / 1.3492 |
| ff | 85 | 1.98 | 0.26 / 0.26 | 1.86 / 1.86 | 0.12 / 0.12 | -1.45 / -0.79 | 48.39 / 48.42 | 26.77 / 27.94 | 67.74 / 78.47 | 6.948 / 0.75 | 0.29 / 0.206 | 6.25 / 0.83 | 0.16 / 0.0 | 1.858 / 1.8568 | 0.6598 / 0.6596 | 78.145 / 78.266 | 1.5286 / 1.5292 |
| sf | 27 | 1.62 | 0.32 / - | 1.24 / - | 0.38 / - | -2.66 / - | 46.11 / - | 29.56 / - | 68.0 / - | 7.55 / - | 0.31 / - | 6.93 / - | 0.15 / - | 1.4428 / - | 0.8324 / - | 76.823 / - | 1.1676 / - |
| sf | 27 | 1.8 | 0.3 / - | 1.44 / - | 0.36 / - | -2.36 / - | 47.6 / - | 30.21 / - | 67.82 / - | 6.61 / - | 0.29 / - | 5.18 / - | 0.16 / - | 1.6524 / - | 0.8698 / - | 77.607 / - | 1.3478 / - |
| sf | 27 | 1.98 | 0.3 / - | 1.64 / - | 0.34 / - | -2.21 / - | 48.48 / - | 30.74 / - | 67.72 / - | 6.308 / - | 0.29 / - | 4.67 / - | 0.16 / - | 1.8532 / - | 0.9059 / - | 78.372 / - | 1.5279 / - |
| sf | 85 | 1.62 | 0.28 / - | 1.34 / - | 0.28 / - | -1.74 / - | 48.98 / - | 26.25 / - | 67.51 / - | 7.81 / - | 0.33 / - | 7.55 / - | 0.15 / - | 1.4576 / - | 0.7303 / - | 76.8 / - | 1.1683 / - |
| sf | 85 | 1.8 | 0.26 / - | 1.52 / - | 0.28 / - | -1.71 / - | 49.32 / - | 26.69 / - | 67.41 / - | 7.449 / - | 0.31 / - | 6.87 / - | 0.16 / - | 1.6639 / - | 0.7675 / - | 77.497 / - | 1.3483 / - |
| sf | 85 | 1.98 | 0.26 / - | 1.72 / - | 0.26 / - | -1.68 / - | 49.57 / - | 27.08 / - | 67.32 / - | 7.428 / - | 0.31 / - | 6.68 / - | 0.16 / - | 1.8628 / - | 0.8035 / - | 78.174 / - | 1.5284 / - |
| fs | 27 | 1.62 | 0.38 / - | 1.46 / - | 0.16 / - | -1.53 / - | 50.53 / - | 29.77 / - | 67.56 / - | 6.21 / - | 0.33 / - | 5.06 / - | 0.15 / - | 1.4678 / - | 0.6492 / - | 76.469 / - | 1.1685 / - |
| fs | 27 | 1.8 | 0.36 / - | 1.66 / - | 0.14 / - | -1.52 / - | 50.66 / - | 30.25 / - | 67.5 / - | 5.989 / - | 0.31 / - | 4.6 / - | 0.15 / - | 1.6646 / - | 0.6839 / - | 77.253 / - | 1.3485 / - |
| fs | 27 | 1.98 | 0.36 / - | 1.86 / - | 0.12 / - | -1.52 / - | 50.76 / - | 30.69 / - | 67.46 / - | 6.028 / - | 0.31 / - | 4.43 / - | 0.16 / - | 1.8567 / - | 0.7175 / - | 78.016 / - | 1.5285 / - |
| fs | 85 | 1.62 | 0.34 / - | 1.54 / - | 0.08 / - | -1.23 / - | 50.31 / - | 26.07 / - | 67.28 / - | 6.89 / - | 0.35 / - | 6.65 / - | 0.15 / - | 1.4796 / - | 0.5486 / - | 76.467 / - | 1.1688 / - |
| fs | 85 | 1.8 | 0.34 / - | 1.72 / - | 0.08 / - | -1.23 / - | 50.43 / - | 26.49 / - | 67.21 / - | 7.089 / - | 0.33 / - | 6.55 / - | 0.16 / - | 1.676 / - | 0.5834 / - | 77.164 / - | 1.3488 / - |
| fs | 85 | 1.98 | 0.32 / - | 1.92 / - | 0.06 / - | -1.23 / - | 50.53 / - | 26.87 / - | 67.14 / - | 7.288 / - | 0.33 / - | 6.57 / - | 0.16 / - | 1.8685 / - | 0.6172 / - | 77.841 / - | 1.5288 / - |

## Offset MC (VOUT - VIN at VIN = VDD - 0.45 V)

| netlist | corner | T | mean mV | sigma mV | 3 sigma mV | seeds |


## Planted faults (`make faults` -> build/reports/faults.tsv, rows wbl_*)

Run 2026-12-16 with `signoff/faults_wbl_drv.sh build/faults_wbl` (the wbl_* rows of `make faults`).

| fault | catcher | result |
|---|---|---|
| control: block as generated (DRC 0/0, LVS match, extracted PM meets its row) | none | caught (expected pass): DRC 0/0, LVS match, PM 67.60 deg >= 60 (tt 27 C 1.8 V) |
| Miller capacitor removed from the extracted netlist | spec check (wbl_drv_pm) | caught: PM -24.78 deg without Cc (clean 67.60 deg); spec_check wbl_drv_pm FAIL |
| one M1 finger narrowed 4 -> 3 um in the layout (diffusion cut, gate kept) | LVS | caught: M1 finger W 4 -> 3 um at (4080,49185); netgen: no clean match, 3 property/mismatch lines |

## CI short form (`make wbl-drv-short`, in tests/t_85_wbl_drv.sh)

Extracted netlist only, tt ss ff x 27/85 C x VDD 1.62/1.98 (parts A, B, C; the supply extremes, where every
row of the full form has its worst VDD), offset MC seeds 1..8 at VDD 1.8 V; 36 rows held against
spec/derived/wbl_drv.tsv by signoff/spec_check.tcl. (Until this session the short form also ran VDD 1.8 V in
parts A-C: a third of its ~15 core-minutes; t_85 was the largest test of `make test`.)

## Design iterations (extracted netlist, tt 27 C 1.8 V unless noted)

| step | PM | settle | why changed |
|---|---|---|---|
| Cc 12 x 12, M6/M7 x12, input L 1, pull-down in the bias array | 43 deg | 8.3 ns | schematic said 65 deg: couplings X1-X2 (30 fF), TAIL-X1, VOUT-TAIL cost ~13 deg, junctions 4 deg |
| trunk order and pitch 1.2 um, smaller switches | 45 deg | 8.4 ns | small gain |
| Cc 16 x 16, M6/M7 x24 | 66 deg | 7.8 ns | PM met |
| input L 0.5 (less TAIL capacitance), pull-down 2/0.15 um in its own array, 1-finger pass switch | 67.6 deg | 6.3 ns | the 2/2 um pull-down's channel charge kicked WBL to -0.6 V |

## Open problems

- Area 5703 um^2 per column against 784 um^2 for the whole 16x16 array: a column-pitch layout (or one driver
  per several columns with a per-column mux) is needed for a real macro.
- 75 uA per column while enabled: the bias should be gated between write bursts (no enable pin yet).
- On-block bias reference (beta multiplier) instead of the bench's 5 uA source.
- (resolved) `make spec-check` builds build/measured/wbl_drv.tsv, the full form (it is in SPEC_MEASURED, as
  `make` should); tests/t_53 runs `make spec-short` (SPEC_SHORT, mk/zz_spec.mk), which holds no full-form
  file, so a clean clone's `make test` does not pay for it (`make -n spec-short` names no wbl_drv/wwl_ls
  target). The block's CI figures are held by t_85 itself.

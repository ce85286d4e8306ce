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

**Full form (`make wbl-drv`), final run 2026-12-16 after the merge of main aa77178** (the WBL0 load cut from
the re-extracted 16x16 of the new cell, write L 0.19 um): extracted ("rcx") and schematic ("sch") netlists,
corners tt ss ff sf fs, 27/85 C, VDD 1.62/1.8/1.98 (parts A B C), and the offset MC with seeds 1..40 at VDD
1.8 V, 27/85 C, on both netlists at all five corners: 20 bench jobs, 60 min wall in one ngspice process at a
time (machine load ~20), 57 core-minutes. `build/measured/wbl_drv.tsv` holds 60 rows (6 rows x 5 corners x 2
temperatures, each the worst VDD), `build/reports/wbl_drv.md` every figure per VDD, and
`build/reports/wbl_drv_follower.png` the follower range (copied to `docs/wbl_drv_follower.png` by
`make datasheet-wbl-drv`). Every row meets its limit on the extracted netlist.

Worst case of every row (rcx = held against the limit; sch beside it):

| row | limit | rcx worst | corner / T / VDD | sch worst | corner / T / VDD |
|---|---|---|---|---|---|
| wbl_follow_headroom | <= 0.42 V | 0.380 V | sf / 27 / 1.62 | 0.38 V | sf / 27 / 1.62 |
| wbl_drv_dc_gain | >= 40 dB | 46.11 dB | sf / 27 / 1.62 | 46.47 dB | sf / 27 / 1.62 |
| wbl_drv_pm | >= 60 deg | 66.73 deg | ss / 85 / 1.98 | 78.17 deg | ss / 85 / 1.98 |
| wbl_settle | <= 9.0 ns | 7.950 ns | ss / 85 / 1.62 | 1.31 ns | sf / 27 / 1.62 |
| wbl_drv_iq | <= 100 uA | 78.37 uA | sf / 27 / 1.98 | 78.51 uA | sf / 27 / 1.98 |
| wbl_drv_offset_3sigma | <= 30 mV | 13.58 mV (40 seeds) | ss / 27 / 1.8 | 23.32 mV (40 seeds) | ss / 27 / 1.8 |

Every row's worst VDD is one of the supply extremes (headroom, gain, settle at 1.62 V; PM, Iq at 1.98 V),
which is why the CI short form runs parts A-C at 1.62 and 1.98 V only. sf (slow n, fast p: the NMOS input
pair's threshold against the PMOS load's) is the worst corner for the follower's range, 40 mV inside its
limit; fs 85 C the best (0.08 V).

Extracted against schematic:
- DC gain, headroom, Iq agree within 0.4 dB / 20 mV / 0.2 uA.
- Phase margin: 66.7-68.1 deg extracted against 78.2-78.6 deg schematic: the ~11 degrees lost to the layout's
  X1-X2, TAIL-X1 and VOUT-TAIL couplings and junctions (Design iterations below); the hand figure 79.9 deg
  matches the schematic.
- Settling of a '1': 5.85-7.95 ns extracted against 0.83-1.31 ns schematic. The extracted netlist has ~25-30 fF
  per MIM plate to substrate (extraction note above) and the couplings that cost phase margin; the write '1'
  edge then recovers on the slow closed-loop pole instead of the schematic's fast large-signal recovery. It
  is inside the 9 ns limit with 1.05 ns to spare at ss 85 C 1.62 V, and the write test through the real path
  (docs/write_test.md, WE falls at 8.9 ns) finds WBL within 7 mV of VIN at every condition. A WBL that has
  not settled at the end of its window is now reported censored (">9.500"), never as the window length
  (benches/wbl_drv/bench.tcl; t_85 plants one): none was.
- **Offset: the schematic's 3 sigma (22.7-23.3 mV) is 1.7x the extracted one (13.0-13.6 mV).** The schematic
  writes each input device as one instance with m=4 (and the mirror/bias devices with m=2..24), the extraction
  as separate fingers. The likely cause (not isolated by a separate MC in this session): the kit's mismatch
  model draws one random value per instance and, under the instance multiplier, does not average it as four
  independent fingers do, so an m=4 instance carries the mismatch of a single finger (2x in sigma for the
  input pair alone; 1.7x seen with the other devices' share). The extracted figure (fingers averaging) is the
  physical one and the one held against the limit; the schematic figure is printed beside it and is also
  inside 30 mV.
- The write '0' (pull-down) settles in 0.29-0.37 ns extracted, 0.21-0.25 ns schematic.

Hand analysis against the extracted tt 27 C 1.8 V figures: DC gain 50.2 dB hand / 50.05 dB rcx / 50.10 dB sch;
fu 35.4 / 30.4 / 31.7 MHz; PM 79.9 / 67.6 / 78.5 deg; range top VDD - 0.18 V / VDD - 0.24 V / VDD - 0.24 V;
offset 3 sigma 13.8 mV (assumed Avt) / 13.5 mV / 23.2 mV (kit mismatch, 40 seeds); Iq 75.0 / 77.4 / 77.6 uA.

Per corner, temperature and VDD (rcx / sch; `build/reports/wbl_drv.md`):

| corner | T | VDD | range_lo_V | range_hi_V | headroom_V | err_at_vw1_mV | dc_gain_dB | fu_MHz | pm_deg | settle1_ns | settle0_ns | err1_at_release_mV | err0_at_release_mV | sn_written1_V | sn_written0_V | iq_uA | vout_op |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 27 | 1.62 | 0.34 / 0.34 | 1.36 / 1.36 | 0.26 / 0.26 | -1.79 / -1.14 | 49.81 / 49.86 | 29.88 / 31.13 | 67.68 / 78.52 | 6.83 / 0.97 | 0.33 / 0.23 | 5.65 / 0.64 | 0.15 / 0.0 | 1.4046 / 1.4021 | 0.6747 / 0.6745 | 76.646 / 76.774 | 1.1683 / 1.1689 |
| tt | 27 | 1.8 | 0.34 / 0.32 | 1.56 / 1.56 | 0.24 / 0.24 | -1.77 / -1.12 | 50.05 / 50.1 | 30.37 / 31.65 | 67.6 / 78.49 | 6.269 / 0.77 | 0.31 / 0.214 | 4.77 / 0.6 | 0.16 / 0.0 | 1.5987 / 1.5978 | 0.7079 / 0.7077 | 77.43 / 77.561 | 1.3483 / 1.3489 |
| tt | 27 | 1.98 | 0.32 / 0.32 | 1.74 / 1.76 | 0.24 / 0.22 | -1.75 / -1.1 | 50.24 / 50.28 | 30.82 / 32.12 | 67.55 / 78.47 | 6.148 / 0.71 | 0.29 / 0.206 | 4.49 / 0.59 | 0.16 / 0.0 | 1.7887 / 1.7885 | 0.7401 / 0.7399 | 78.194 / 78.328 | 1.5283 / 1.5289 |
| tt | 85 | 1.62 | 0.3 / 0.3 | 1.44 / 1.44 | 0.18 / 0.18 | -1.44 / -0.8 | 49.94 / 49.97 | 26.2 / 27.32 | 67.37 / 78.4 | 7.27 / 0.91 | 0.35 / 0.25 | 6.95 / 0.83 | 0.15 / 0.0 | 1.4126 / 1.4093 | 0.5728 / 0.5725 | 76.632 / 76.746 | 1.1686 / 1.1692 |
| tt | 85 | 1.8 | 0.3 / 0.28 | 1.64 / 1.64 | 0.16 / 0.16 | -1.43 / -0.78 | 50.1 / 50.13 | 26.63 / 27.77 | 67.29 / 78.35 | 7.229 / 0.81 | 0.33 / 0.214 | 6.64 / 0.83 | 0.16 / 0.0 | 1.606 / 1.6037 | 0.6061 / 0.6058 | 77.329 / 77.446 | 1.3486 / 1.3493 |
| tt | 85 | 1.98 | 0.28 / 0.28 | 1.84 / 1.84 | 0.14 / 0.14 | -1.43 / -0.77 | 50.22 / 50.25 | 27.01 / 28.17 | 67.21 / 78.32 | 7.328 / 0.77 | 0.31 / 0.214 | 6.58 / 0.84 | 0.16 / 0.0 | 1.7958 / 1.7939 | 0.6385 / 0.6382 | 78.006 / 78.125 | 1.5286 / 1.5293 |
| ss | 27 | 1.62 | 0.36 / 0.36 | 1.34 / 1.34 | 0.28 / 0.28 | -1.68 / -1.03 | 51.57 / 51.64 | 30.04 / 31.28 | 67.18 / 78.36 | 7.67 / 1.17 | 0.35 / 0.25 | 6.73 / 0.69 | 0.15 / 0.0 | 1.4021 / 1.3977 | 0.7493 / 0.749 | 76.516 / 76.642 | 1.1684 / 1.169 |
| ss | 27 | 1.8 | 0.36 / 0.34 | 1.54 / 1.54 | 0.26 / 0.26 | -1.65 / -1.0 | 51.9 / 51.96 | 30.55 / 31.81 | 67.1 / 78.33 | 6.81 / 0.83 | 0.33 / 0.23 | 5.25 / 0.63 | 0.16 / 0.0 | 1.6011 / 1.5993 | 0.7837 / 0.7834 | 77.291 / 77.42 | 1.3484 / 1.349 |
| ss | 27 | 1.98 | 0.34 / 0.34 | 1.74 / 1.74 | 0.24 / 0.24 | -1.63 / -0.97 | 52.14 / 52.19 | 31.0 / 32.29 | 67.05 / 78.3 | 6.568 / 0.75 | 0.31 / 0.214 | 4.81 / 0.62 | 0.16 / 0.0 | 1.7942 / 1.7933 | 0.8168 / 0.8166 | 78.046 / 78.178 | 1.5284 / 1.5291 |
| ss | 85 | 1.62 | 0.32 / 0.32 | 1.42 / 1.42 | 0.2 / 0.2 | -1.39 / -0.75 | 51.82 / 51.86 | 26.41 / 27.51 | 66.88 / 78.26 | 7.95 / 1.01 | 0.37 / 0.25 | 7.66 / 0.87 | 0.16 / 0.0 | 1.4127 / 1.4079 | 0.6537 / 0.6534 | 76.51 / 76.622 | 1.1686 / 1.1693 |
| ss | 85 | 1.8 | 0.32 / 0.3 | 1.62 / 1.62 | 0.18 / 0.18 | -1.38 / -0.73 | 52.01 / 52.05 | 26.84 / 27.96 | 66.79 / 78.21 | 7.69 / 0.85 | 0.35 / 0.25 | 7.11 / 0.86 | 0.16 / 0.0 | 1.6109 / 1.6076 | 0.688 / 0.6878 | 77.2 / 77.315 | 1.3486 / 1.3493 |
| ss | 85 | 1.98 | 0.3 / 0.3 | 1.82 / 1.82 | 0.16 / 0.16 | -1.37 / -0.72 | 52.16 / 52.2 | 27.22 / 28.37 | 66.73 / 78.17 | 7.688 / 0.81 | 0.33 / 0.214 | 6.96 / 0.86 | 0.16 / 0.0 | 1.8044 / 1.8018 | 0.7213 / 0.7211 | 77.87 / 77.986 | 1.5287 / 1.5293 |
| ff | 27 | 1.62 | 0.32 / 0.32 | 1.38 / 1.38 | 0.24 / 0.24 | -1.88 / -1.23 | 48.09 / 48.13 | 29.69 / 30.95 | 68.2 / 78.69 | 5.85 / 0.85 | 0.31 / 0.206 | 4.89 / 0.59 | 0.15 / 0.0 | 1.4052 / 1.4042 | 0.5983 / 0.5981 | 76.78 / 76.909 | 1.1682 / 1.1688 |
| ff | 27 | 1.8 | 0.32 / 0.3 | 1.58 / 1.58 | 0.22 / 0.22 | -1.87 / -1.21 | 48.28 / 48.31 | 30.17 / 31.46 | 68.13 / 78.66 | 5.549 / 0.71 | 0.29 / 0.206 | 4.38 / 0.57 | 0.15 / 0.0 | 1.5957 / 1.5956 | 0.6304 / 0.6303 | 77.571 / 77.704 | 1.3482 / 1.3488 |
| ff | 27 | 1.98 | 0.3 / 0.3 | 1.76 / 1.78 | 0.22 / 0.2 | -1.86 / -1.19 | 48.42 / 48.45 | 30.6 / 31.92 | 68.07 / 78.64 | 5.628 / 0.67 | 0.29 / 0.206 | 4.21 / 0.57 | 0.16 / 0.0 | 1.7833 / 1.7834 | 0.6617 / 0.6615 | 78.344 / 78.48 | 1.5282 / 1.5289 |
| ff | 85 | 1.62 | 0.28 / 0.28 | 1.46 / 1.46 | 0.16 / 0.16 | -1.46 / -0.81 | 48.15 / 48.18 | 25.98 / 27.11 | 67.89 / 78.56 | 6.39 / 0.85 | 0.33 / 0.214 | 6.37 / 0.79 | 0.15 / 0.0 | 1.4105 / 1.4085 | 0.4914 / 0.4912 | 76.757 / 76.873 | 1.1686 / 1.1692 |
| ff | 85 | 1.8 | 0.28 / 0.26 | 1.66 / 1.66 | 0.14 / 0.14 | -1.45 / -0.8 | 48.28 / 48.31 | 26.39 / 27.54 | 67.8 / 78.51 | 6.709 / 0.77 | 0.31 / 0.214 | 6.23 / 0.8 | 0.16 / 0.0 | 1.6004 / 1.5989 | 0.5238 / 0.5236 | 77.461 / 77.579 | 1.3486 / 1.3492 |
| ff | 85 | 1.98 | 0.26 / 0.26 | 1.86 / 1.86 | 0.12 / 0.12 | -1.45 / -0.79 | 48.39 / 48.42 | 26.77 / 27.94 | 67.74 / 78.47 | 6.928 / 0.75 | 0.29 / 0.206 | 6.24 / 0.82 | 0.16 / 0.0 | 1.7883 / 1.7867 | 0.5553 / 0.5551 | 78.145 / 78.266 | 1.5286 / 1.5292 |
| sf | 27 | 1.62 | 0.32 / 0.3 | 1.24 / 1.24 | 0.38 / 0.38 | -2.66 / -1.94 | 46.11 / 46.47 | 29.56 / 30.92 | 68.0 / 78.45 | 7.55 / 1.31 | 0.31 / 0.214 | 6.91 / 0.71 | 0.15 / 0.0 | 1.3948 / 1.3901 | 0.7777 / 0.7775 | 76.823 / 76.952 | 1.1676 / 1.1683 |
| sf | 27 | 1.8 | 0.3 / 0.3 | 1.44 / 1.44 | 0.36 / 0.36 | -2.36 / -1.67 | 47.6 / 47.82 | 30.21 / 31.56 | 67.82 / 78.43 | 6.61 / 0.85 | 0.29 / 0.206 | 5.17 / 0.63 | 0.16 / 0.0 | 1.5948 / 1.593 | 0.8124 / 0.8122 | 77.607 / 77.739 | 1.3478 / 1.3484 |
| sf | 27 | 1.98 | 0.3 / 0.28 | 1.64 / 1.64 | 0.34 / 0.34 | -2.21 / -1.53 | 48.48 / 48.63 | 30.74 / 32.1 | 67.72 / 78.42 | 6.288 / 0.75 | 0.29 / 0.206 | 4.66 / 0.61 | 0.16 / 0.0 | 1.7886 / 1.7878 | 0.8458 / 0.8456 | 78.372 / 78.507 | 1.5279 / 1.5286 |
| sf | 85 | 1.62 | 0.28 / 0.26 | 1.34 / 1.34 | 0.28 / 0.28 | -1.74 / -1.09 | 48.98 / 49.05 | 26.25 / 27.4 | 67.51 / 78.37 | 7.79 / 1.03 | 0.33 / 0.214 | 7.53 / 0.87 | 0.15 / 0.0 | 1.4043 / 1.3996 | 0.6749 / 0.6746 | 76.8 / 76.914 | 1.1683 / 1.169 |
| sf | 85 | 1.8 | 0.26 / 0.26 | 1.52 / 1.54 | 0.28 / 0.26 | -1.71 / -1.05 | 49.32 / 49.38 | 26.69 / 27.86 | 67.41 / 78.33 | 7.449 / 0.85 | 0.31 / 0.214 | 6.86 / 0.85 | 0.16 / 0.0 | 1.6022 / 1.5991 | 0.7094 / 0.7092 | 77.497 / 77.614 | 1.3483 / 1.349 |
| sf | 85 | 1.98 | 0.26 / 0.24 | 1.72 / 1.74 | 0.26 / 0.24 | -1.68 / -1.02 | 49.57 / 49.62 | 27.08 / 28.28 | 67.32 / 78.3 | 7.428 / 0.79 | 0.31 / 0.214 | 6.67 / 0.85 | 0.16 / 0.0 | 1.795 / 1.7927 | 0.743 / 0.7427 | 78.174 / 78.293 | 1.5284 / 1.529 |
| fs | 27 | 1.62 | 0.38 / 0.36 | 1.46 / 1.46 | 0.16 / 0.16 | -1.53 / -0.89 | 50.53 / 50.55 | 29.77 / 30.99 | 67.56 / 78.54 | 6.19 / 0.83 | 0.33 / 0.25 | 5.05 / 0.6 | 0.15 / 0.0 | 1.4114 / 1.4106 | 0.5559 / 0.5556 | 76.469 / 76.597 | 1.1685 / 1.1691 |
| fs | 27 | 1.8 | 0.36 / 0.36 | 1.66 / 1.66 | 0.14 / 0.14 | -1.52 / -0.87 | 50.66 / 50.68 | 30.25 / 31.5 | 67.5 / 78.51 | 5.969 / 0.73 | 0.31 / 0.23 | 4.59 / 0.58 | 0.15 / 0.0 | 1.6017 / 1.6015 | 0.5878 / 0.5875 | 77.253 / 77.383 | 1.3485 / 1.3492 |
| fs | 27 | 1.98 | 0.36 / 0.34 | 1.86 / 1.86 | 0.12 / 0.12 | -1.52 / -0.87 | 50.76 / 50.79 | 30.69 / 31.95 | 67.46 / 78.48 | 6.008 / 0.69 | 0.31 / 0.206 | 4.42 / 0.58 | 0.16 / 0.0 | 1.7891 / 1.7891 | 0.6187 / 0.6185 | 78.016 / 78.15 | 1.5285 / 1.5292 |
| fs | 85 | 1.62 | 0.34 / 0.34 | 1.54 / 1.54 | 0.08 / 0.08 | -1.23 / -0.59 | 50.31 / 50.34 | 26.07 / 27.15 | 67.29 / 78.42 | 6.85 / 0.85 | 0.35 / 0.25 | 6.64 / 0.8 | 0.15 / 0.0 | 1.4192 / 1.4171 | 0.4548 / 0.4545 | 76.467 / 76.581 | 1.1688 / 1.1694 |
| fs | 85 | 1.8 | 0.34 / 0.32 | 1.72 / 1.72 | 0.08 / 0.08 | -1.23 / -0.58 | 50.43 / 50.46 | 26.49 / 27.6 | 67.21 / 78.37 | 7.089 / 0.79 | 0.33 / 0.214 | 6.54 / 0.81 | 0.16 / 0.0 | 1.6095 / 1.6077 | 0.4869 / 0.4866 | 77.164 / 77.28 | 1.3488 / 1.3495 |
| fs | 85 | 1.98 | 0.32 / 0.32 | 1.92 / 1.92 | 0.06 / 0.06 | -1.23 / -0.57 | 50.53 / 50.56 | 26.87 / 28.01 | 67.14 / 78.33 | 7.268 / 0.77 | 0.33 / 0.214 | 6.55 / 0.83 | 0.16 / 0.0 | 1.7979 / 1.7961 | 0.5181 / 0.5179 | 77.841 / 77.959 | 1.5288 / 1.5294 |

## Offset MC (VOUT - VIN at VIN = VDD - 0.45 V)

| netlist | corner | T | mean mV | sigma mV | 3 sigma mV | seeds |
|---|---|---|---|---|---|---|
| rcx | tt | 27 | -1.929 | 4.492 | 13.476 | 40 |
| rcx | tt | 85 | -1.600 | 4.379 | 13.137 | 40 |
| rcx | ss | 27 | -1.814 | 4.526 | 13.577 | 40 |
| rcx | ss | 85 | -1.549 | 4.419 | 13.258 | 40 |
| rcx | ff | 27 | -2.022 | 4.456 | 13.367 | 40 |
| rcx | ff | 85 | -1.613 | 4.334 | 13.002 | 40 |
| rcx | sf | 27 | -2.432 | 4.499 | 13.496 | 40 |
| rcx | sf | 85 | -1.859 | 4.393 | 13.178 | 40 |
| rcx | fs | 27 | -1.693 | 4.478 | 13.433 | 40 |
| rcx | fs | 85 | -1.397 | 4.366 | 13.099 | 40 |
| sch | tt | 27 | -1.382 | 7.729 | 23.186 | 40 |
| sch | tt | 85 | -1.083 | 7.624 | 22.873 | 40 |
| sch | ss | 27 | -1.257 | 7.773 | 23.320 | 40 |
| sch | ss | 85 | -1.020 | 7.674 | 23.023 | 40 |
| sch | ff | 27 | -1.484 | 7.683 | 23.048 | 40 |
| sch | ff | 85 | -1.108 | 7.572 | 22.717 | 40 |
| sch | sf | 27 | -1.884 | 7.712 | 23.136 | 40 |
| sch | sf | 85 | -1.339 | 7.627 | 22.881 | 40 |
| sch | fs | 27 | -1.150 | 7.727 | 23.180 | 40 |
| sch | fs | 85 | -0.886 | 7.620 | 22.859 | 40 |

## CACE datasheet (`make datasheet-wbl-drv`)

`benches/wbl_drv/cace/run_cace.sh docs rcx` (setup shared with the level shifter's: `benches/cace_common.sh`)
writes `docs/wbl_drv_datasheet.md`, its plots in `docs/wbl_drv_cace/` and the project's follower-range plot
`docs/wbl_drv_follower.png` (VOUT vs VIN at 1.62/1.8/1.98 V, usable range marked, from `make wbl-drv`). Run
2026-12-16 after the merge of main aa77178 (160 simulations, 21 min at two processes): every row passes -
headroom 0.369 V, DC gain 46.11 dB, PM 66.70 deg, settle 7.82 ns, offset 3 sigma 15.2 mV (40 seeds per
condition), Iq 78.37 uA. The first run failed settle, offset and Iq because the templates wrote ns, mV and uA
while CACE reads SI values and scales them to the row's unit; the templates now write s, V, A. The CACE offset
(15.2 mV) and headroom (0.369 V) differ from the project bench's (13.6 mV, 0.380 V): CACE runs its own templates (the cause of the
difference was not traced in this session); both are inside the limits, and the project's bench (`make wbl-drv`, spec
check) is the gate. Limits equal spec/derived/wbl_drv.tsv (`benches/wbl_drv/cace/limits.tcl`, asserted in t_85
with a planted limit change).

## Planted faults (`make faults` -> build/reports/faults.tsv, rows wbl_*)

Run 2026-12-16 with `signoff/faults_wbl_drv.sh build/faults_wbl` (the wbl_* rows of `make faults`); re-run in `make faults` after the merge of main aa77178 with the same figures (all three caught; t_85 asserts them).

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

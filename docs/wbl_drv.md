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

RESULTS

## Planted faults (`make faults` -> build/reports/faults.tsv, rows wbl_*)

| fault | catcher | result |
|---|---|---|
| control: block as generated (DRC 0/0, LVS match, extracted PM meets its row) | none | FAULTS_CTL |
| Miller capacitor removed from the extracted netlist | spec check (wbl_drv_pm) | FAULTS_CC |
| one M1 finger narrowed 4 -> 3 um in the layout (diffusion cut, gate kept) | LVS | FAULTS_LVS |

## CI short form (`make wbl-drv-short`, in tests/t_85_wbl_drv.sh)

Extracted netlist only, tt ss ff x 27/85 C x VDD 1.62/1.8/1.98, MC seeds 1..8; 36 rows held against
spec/derived/wbl_drv.tsv by signoff/spec_check.tcl.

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
- `make spec-check` builds build/measured/wbl_drv.tsv (it is in SPEC_MEASURED), i.e. the full form: in a clean
  clone, tests/t_53 pays for it.

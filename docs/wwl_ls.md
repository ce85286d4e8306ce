# Capacitive WWL level shifter and row driver (issue #8 item 1)

Generator `blocks/wwl_ls.tcl` (family `wwl_ls`), hand analysis `analysis/wwl_ls.tcl`, bench `benches/wwl_ls/`,
spec rows `spec/spec.tsv` (`wwl_underdrive`, frozen) and `spec/derived/wwl_ls.tsv`, make fragment
`mk/wwl_ls.mk`, test `tests/t_80_wwl_ls.sh`, planted fault `signoff/faults_wwl_ls.sh`, CACE datasheet
`benches/wwl_ls/cace/` (`make datasheet-wwl-ls` -> `docs/wwl_ls_datasheet.md`, `docs/wwl_ls_cace/`).

## What it does

Inputs WE (write enable) and SEL (row select), logic levels; output WWL, one write word line of the array.
Hold: WWL = VDD. While WE and SEL are high: WWL is pulled to VSS and then kicked to about -300 mV by a real
capacitor; when WE falls, WWL returns to VDD.

```
 WE ─┐ NAND ─ nb ─ INV ─ en ─┬──────────────────────────── MPU (pfet 3/0.3, VDD -> WWL, gate en)
SEL ─┘                       ├──────────────────────────── MPD (nfet 2/0.15, WWL -> NEG, gate en)
                             └ d1 ─ d2 ─┬ MP3/MN3 ─ g2 ─── MSW (nfet 4/0.15, NEG -> VSS, gate g2)
                               (delay)  │   (MN3 pulls g2 to NEG, not VSS)
                                        └ k0 ─ k1 ─ K ──── CC  cap_mim_m3_1 4.65 x 4.70 um: K (metal3) - NEG (metal4)
                                                           CX  pfet_01v8 4 x 4 um: gate NEG, S/D/well VDD
```

Sequence (extracted, tt 27 C, 1.8 V): WE rises at t = 0; en rises after ~0.25 ns and MPD + MSW pull WWL to 0
(the far end of the 7 kohm poly line follows within ~0.3 ns); at ~0.6 ns d2 rises: g2 falls (MSW opens) and one
inverter pair later K falls from VDD to 0, which couples NEG, and through MPD the whole word line, to the
underdrive level by ~0.95 ns. WE falls: en falls, MPU pulls WWL back to VDD within ~0.75 ns, then MSW grounds
NEG and K is recharged.

## Architecture and why

The level is set by charge sharing on the isolated node NEG (hand analysis, `make wwl-ls-hand`):

    dV_NEG = -VDD * C_CC' / (C_CC' + C_CX + C_WWL(data) + C_DRV + C_WIRE)

| capacitance | value (fF) | what it is |
|---|---|---|
| C_CC  | 43.7 (+3.2 K-NEG wiring) | cap_mim_m3_1 4.65 x 4.70 um, 2.00 fF/um^2 (kit, typical in tt ss ff sf fs) |
| C_CX  | 120-123 | pfet_01v8 4 x 4 um in inversion (gate on NEG, channel on VDD) |
| C_WWL | 14.4 (WBL = 0) / 24.8 (WBL = VDD) | WWL0 row of the extracted 16x16: 18 write gates + poly wire, incremental over 0 -> -0.3 V |
| C_DRV | 14.5-15.6 | MPD (on, its channel rides with NEG), MSW drain and gate (g2 follows NEG), MN3, MP3, MPU drains |
| C_WIRE | 26.7 | NEG, g2, WWL wiring of the block's extraction (to every net but K) |

Capacitances are measured on each device at its bias over the kick swing (`analysis/wwl_ls.tcl -table`,
`analysis/wwl_ls_caps.tsv`); the equation is hand arithmetic.

How the level moves and how the design holds it inside -360..-240 mV:

- **VDD**: the kick is VDD times a capacitor ratio, so 1.62..1.98 V moves the level by +/-10 % (+/-30 mV at
  -300 mV). This alone fills the goal band (+/-30 mV) and half the specification band.
- **Data**: a write device with WBL = VDD has a channel under its gate (full Cox), one with WBL = 0 has only
  its overlaps: the row's load is 14.4 fF for all-0 and 24.8 fF for all-1. Without CX that moves the ratio by
  10 %; CX (a 16 um^2 pfet gate, ~121 fF) dilutes it to 4.6 %. The dynamic part (a '1' written over a '0'
  pushes WWL up through the write device) is kept out of the kick by the delay d1/d2: the kick comes after
  the storage nodes have switched.
- **Corner/temperature**: only MOS capacitances move (C_CX, C_WWL, C_DRV: < 1 % between corners); the MIM is
  typical in all five corners (the kit's hh/ll rescap corners, +/-11 % MIM, are outside the brief's corner
  list; see Open problems).
- **Leakage during the 10 ns pulse**: the pfets that hold VDD against the negative node (MPU, MP3) are
  L = 0.3 um (rule `wwl.lleak`: pfet_01v8 at L = 0.15 leaks 186 nA at ff 85 C, 1.98 V with 2.3 V across;
  0.3 pA at L = 0.3); MSW sees Vgs = 0 because MN3 pulls its gate g2 to NEG, not VSS. Droop <= 2 mV.

Alternatives rejected, with the numbers of `make wwl-ls-hand`:
- a **threshold-referenced kick** (kick amplitude from a diode): the diode's Vgs at 1 uA moves 0.593..0.700 V
  over corners and 27/85 C, +/-8.3 %, barely better than VDD's +/-10 %, before the bias-current error, and
  needs a static bias and a buffer per write;
- a **clamp on NEG**: a subthreshold device whose current changes only x3.7..x5.6 over +/-30 mV (slope
  81..105 mV/dec): a clamp strong enough to absorb the high-VDD excess within 1 ns leaks a third of the kick
  away within the 10 ns pulse;
- chosen: the **VDD-proportional kick with a diluted, process-insensitive ratio**, centred in the band. The
  goal (+/-30 mV) is not reachable with it: VDD alone uses +/-30 mV.

Hand analysis against simulation: the equation predicts -323..-413 mV over corners, VDD and data; the
extracted simulation gives -255..-352 mV (seed 1). The schematic simulation (no wiring) agrees with the
equation without C_WIRE within 2-4 %; the extracted run loses a further ~15 % at the kick: when MSW turns
off, the rest of g2's charge (MSW gate + MN3/MP3 drains + wiring, ~12 fF x ~0.5 V) goes into NEG (+25 mV),
WWL's far end is still some 20-50 mV above 0 when K falls, and K's edge overlaps MSW's turn-off. C_CC was
therefore centred on the extracted corner sweep, not on the equation (`Centring` line of the hand report).

## Layout

`blocks/wwl_ls.tcl` paints every device with lib/mos.tcl's own draw (flat, at an offset) and the capacitor
with lib/mimcap.tcl's draw. One row of nfets (diffusion at y = 0, a continuous p+ tap strip and metal1 VSS
strip below), a routing channel of packed metal1 tracks (one net per track, nets with disjoint spans share a
row), one row of pfets (continuous n+ tap strip and metal1 VDD strip at its bottom, one nwell). Devices sit
in columns of an nfet and a pfet sharing the x origin, so an inverter's gate and drain verticals coincide
(metal2 vertical + via1 from each port to its track; the generator refuses two verticals of different nets
closer than metal2 spacing). The MIM capacitor sits right of the rows: its bottom-plate strip lies on the K
track (via1 + via2), the NEG track ends in a via stack to metal4 bridged onto the top plate, with the NEG
metal3 island 1.34 um from the capm (Magic capm.11) and 1.2 um from the bottom plate (KLayout capm.2b).
Ports WE, SEL (left ends of their tracks), WWL (right end), VDD, VSS (strips).

Sign-off (`signoff/cellsets/wwl_ls.tsv`): `wwl_ls` (default) and `wwl_ls_c3` (smaller capacitors, other
sizes) are DRC 0/0 (KLayout sky130A_mr.drc feol/beol/offgrid, Magic drc(full)) and LVS "match uniquely"
without property errors; 23 devices. Block area 408 um^2 (bounding box); capacitors: MIM 21.9 um^2
(4.65 x 4.70), pfet capacitor 16.0 um^2 of gate (4 x 4).

## Bench (`benches/wwl_ls/`, `make wwl-ls`)

- Load: WWL0 of the extracted 16x16 array (`build/extract/gca_16x16/gca_16x16_rcx.spice`, pins from its
  .subckt line), cut by `wwl_load.tcl`: the line's poly resistors, the 18 write devices (16 + 2 dummy
  columns), their storage nodes and read devices, every capacitor touching them; other array nets tied to
  their hold bias. Checked against the whole array: the WWL0 charge for VDD -> 0 and 0 -> -0.3 V agrees to
  0.02 %, at 1/150 of the simulation time. The far end of the line (largest resistance from the pin, 6.96
  kohm) is the node measured. Extraction resistors below 10 ohm are merged (`rmerge.tcl`; 67 in the block).
- Stimulus: WE high 1..7 ns writing the opposite data (preconditions the storage nodes), WE high 10..20 ns
  writing the measured data: data 1 = all 16 WBL at VDD over stored '0' (the heavier, least negative case),
  data 0 = all WBL at 0 over stored '1'. SEL = VDD. Separate supplies for the block (energy) and the array.
- Figures: the WWL far-end level over the window WE + 1.5 ns .. WE fall (8.5 ns of the 10 ns pulse),
  `wwl_underdrive` = the window extreme farther from -300 mV over all seeds and both data patterns; droop =
  end - start of the window; settle = WE rise to within 15 mV of the end level; restore = WE fall to VDD -
  0.1 V; energy = the block's supply over 9.5..22.5 ns. Unreached crossings are censored (">10"), never
  numbers.
- Mismatch: CORNER_mm models, `setseed k; mc_source` for k = 1..40 (never 0) inside one ngspice process.
- Time step: 40 ps maximum (against 5 ps the levels move < 1 mV).
- Full form (`make wwl-ls`): extracted block + extracted load ("rcx", 40 seeds) and schematic block +
  schematic array load ("sch", seeds 1..5, printed beside), corners tt ss ff sf fs, 27/85 C, VDD
  1.62/1.8/1.98 -> `build/measured/wwl_ls.tsv` (in SPEC_MEASURED). CI short form (`make wwl-ls-short`,
  t_80): rcx, tt ss ff, 27/85 C, the two runs that bound the band (1.62 V writing '1', 1.98 V writing '0'),
  seeds 1..3.

## Results

**Full form (`make wwl-ls`), run 2026-12-16 on the array as of main 46370a7 (gain cell pitch 0.965 um, write
L 0.18 um): complete.** Extracted block + extracted WWL0 load of the 16x16 ("rcx": 5 corners x 27/85 C x VDD
1.62/1.8/1.98 x both data patterns x mismatch seeds 1..40 = 2400 transients) and schematic block + schematic
array load ("sch", seeds 1..5: 300 transients), in 150 ngspice processes of 10 seeds each (models loaded once
per process, every temperature/VDD/data point looped inside; 58 min wall with 2 processes on the shared
machine, load 15-100, 116 core-minutes). `build/measured/wwl_ls.tsv` holds 150 rows (5 rows x 5 corners x
2 temperatures x 3 VDD), each the worst of 80 runs (40 seeds x 2 data patterns); `make spec-check` holds them
against spec/spec.tsv and spec/derived/wwl_ls.tsv: every row passes.

**After the merge of main aa77178** (gain cell: write L 0.19 um, RBL-edge shield, pitch 1.020 um: the WWL0
row's load changes slightly) the full form was restarted but could not finish inside this session's CPU share
(one process at load 20-25: ~4.5 min per 40-transient deck, 58 decks to go); what ran on the new array is
given below ("after the merge"). `RESUME=1 make wwl-ls` finishes it.

Worst case of every row (rcx = the figure held against the limit; sch beside it):

| row | limit | rcx worst | corner / T / VDD | sch worst | corner / T / VDD |
|---|---|---|---|---|---|
| wwl_underdrive, most negative end | -360..-240 mV | **-354.2 mV** (5.8 mV inside) | sf / 85 / 1.98 | -436.7 mV (outside) | sf / 85 / 1.98 |
| wwl_underdrive, least negative end | -360..-240 mV | **-258.9 mV** (18.9 mV inside) | fs / 85 / 1.62 | -335.5 mV | (1.62 V) |
| wwl_droop | <= 15 mV | 3.9 mV | ss / 27 / 1.62 | 1.6 mV | ss / 85 / 1.62 |
| wwl_settle | <= 1.5 ns | 1.327 ns | ss / 27 / 1.62 | 0.584 ns | ss / 85 / 1.62 |
| wwl_restore | <= 1.5 ns | 0.988 ns | ss / 27 / 1.62 | 0.389 ns | ss / 27 / 1.62 |
| wwl_energy | <= 1200 fJ | 954 fJ | ff / 85 / 1.98 | 510 fJ | ff / 85 / 1.98 |

Against the goal (+/-30 mV, -330..-270 mV): met at VDD 1.8 V only (-283.5..-324.7 mV over corners,
temperatures, data and seeds); at 1.62 V the least negative runs are at -258.9..-273.9 mV and at 1.98 V the
most negative at -339.8..-354.2 mV: the VDD term alone, as the hand analysis says.

Mismatch: over the 40 seeds the level of one condition and data pattern spreads by 2.2-10.1 mV (largest at
sf 85 C 1.98 V writing '1'); the band-setting seeds are not the first ones (fs 85 C 1.62 V writing '1': seeds
1..3 give -260.9..-262.4 mV, seed 30 gives the worst -258.9 mV). The previous session's reduced set (3 seeds,
an older array and block revision) gave -252.8 mV there; seed 1 now gives -260.9 mV, so the difference is the
revision, not the seeds.

The schematic runs 70-85 mV more negative and is outside the band at every one of the 30 conditions (at 1.62 V
by 0.7-4.7 mV, at 1.98 V by ~75 mV): no wiring capacitance on NEG and no g2 charge injection into NEG ("Hand
analysis against simulation" above). The block is centred on its extraction, as intended, and only the
extracted figure is a sign-off figure; the schematic figure is printed beside it as the rules ask.

Per corner, temperature and VDD (`build/wwl_ls/full/report.md`; worst of 80 rcx runs, sch of 10):

| corner | T (C) | VDD (V) | wwl_underdrive rcx (mV) | rcx window (mV) | sch (mV) | droop (mV) | settle (ns) | restore (ns) | energy (fJ) | runs rcx/sch |
|---|---|---|---|---|---|---|---|---|---|---|
| ff | 27 | 1.62 | -269.5 | -293.1..-269.5 | -364.2 | -0.7 | 1.014 | 0.794 | 599 | 80/10 |
| ff | 27 | 1.8 | -323.1 | -323.1..-292.3 | -399.8 | -0.8 | 0.858 | 0.672 | 752 | 80/10 |
| ff | 27 | 1.98 | -353.1 | -353.1..-318.4 | -434.2 | -0.9 | 0.762 | 0.602 | 923 | 80/10 |
| ff | 85 | 1.62 | -265.4 | -291.6..-265.4 | -363.6 | -0.4 | 1.018 | 0.769 | 613 | 80/10 |
| ff | 85 | 1.8 | -321.9 | -321.9..-287.4 | -398.9 | -0.3 | 0.881 | 0.669 | 773 | 80/10 |
| ff | 85 | 1.98 | -350.0 | -350.0..-313.0 | -433.0 | 0.5 | 0.789 | 0.61 | 954 | 80/10 |
| fs | 27 | 1.62 | -261.5 | -286.1..-261.5 | -360.9 | -0.3 | 1.157 | 0.818 | 601 | 80/10 |
| fs | 27 | 1.8 | -316.2 | -316.2..-286.2 | -395.9 | -0.7 | 0.969 | 0.696 | 753 | 80/10 |
| fs | 27 | 1.98 | -344.6 | -344.6..-309.9 | -430.6 | -0.8 | 0.85 | 0.621 | 921 | 80/10 |
| fs | 85 | 1.62 | -258.9 | -284.8..-258.9 | -360.7 | 0.5 | 1.173 | 0.798 | 612 | 80/10 |
| fs | 85 | 1.8 | -283.5 | -313.1..-283.5 | -396.4 | 0.2 | 0.999 | 0.698 | 767 | 80/10 |
| fs | 85 | 1.98 | -339.8 | -339.8..-304.9 | -431.0 | 0.4 | 0.886 | 0.635 | 943 | 80/10 |
| sf | 27 | 1.62 | -273.9 | -294.9..-273.9 | -363.2 | -0.2 | 1.177 | 0.973 | 591 | 80/10 |
| sf | 27 | 1.8 | -324.7 | -324.7..-299.6 | -400.0 | -0.7 | 0.975 | 0.787 | 737 | 80/10 |
| sf | 27 | 1.98 | -353.5 | -353.5..-322.0 | -436.2 | -0.9 | 0.847 | 0.685 | 910 | 80/10 |
| sf | 85 | 1.62 | -272.2 | -294.2..-272.2 | -364.7 | 0.4 | 1.157 | 0.908 | 600 | 80/10 |
| sf | 85 | 1.8 | -322.7 | -322.7..-296.7 | -401.2 | 0.3 | 0.984 | 0.77 | 751 | 80/10 |
| sf | 85 | 1.98 | -354.2 | -354.2..-317.4 | -436.7 | 0.7 | 0.875 | 0.686 | 928 | 80/10 |
| ss | 27 | 1.62 | -266.8 | -290.6..-266.8 | -362.0 | 3.9 | 1.327 | 0.988 | 595 | 80/10 |
| ss | 27 | 1.8 | -317.8 | -317.8..-290.1 | -397.0 | -0.4 | 1.091 | 0.81 | 739 | 80/10 |
| ss | 27 | 1.98 | -346.4 | -346.4..-313.2 | -432.5 | -0.7 | 0.945 | 0.705 | 908 | 80/10 |
| ss | 85 | 1.62 | -263.8 | -289.4..-263.8 | -360.7 | 3.7 | 1.322 | 0.937 | 602 | 80/10 |
| ss | 85 | 1.8 | -315.6 | -315.6..-288.6 | -397.7 | 0.4 | 1.111 | 0.795 | 750 | 80/10 |
| ss | 85 | 1.98 | -344.8 | -344.8..-312.8 | -432.6 | 0.5 | 0.976 | 0.709 | 925 | 80/10 |
| tt | 27 | 1.62 | -269.1 | -289.9..-269.1 | -363.8 | -0.3 | 1.153 | 0.879 | 597 | 80/10 |
| tt | 27 | 1.8 | -320.4 | -320.4..-292.1 | -398.6 | -0.7 | 0.967 | 0.733 | 745 | 80/10 |
| tt | 27 | 1.98 | -349.4 | -349.4..-315.7 | -432.4 | -0.8 | 0.844 | 0.647 | 917 | 80/10 |
| tt | 85 | 1.62 | -265.4 | -289.0..-265.4 | -363.0 | 0.3 | 1.155 | 0.843 | 606 | 80/10 |
| tt | 85 | 1.8 | -317.8 | -317.8..-290.2 | -398.5 | 0.2 | 0.984 | 0.726 | 760 | 80/10 |
| tt | 85 | 1.98 | -346.4 | -346.4..-311.6 | -433.8 | 0.5 | 0.876 | 0.655 | 936 | 80/10 |

After the merge (array of main aa77178): the two runs that bound the band, extracted,
40 seeds each (`NETLIST=rcx CORNERS=fs TEMPS=85 VDDS=1.62 PAIRS=1.62:1 SEEDS="1..40" benches/wwl_ls/run.sh full`,
and sf 85 C 1.98 V writing '0'):

| run | before the merge (40 seeds) | after the merge (40 seeds) | change |
|---|---|---|---|
| fs 85 C 1.62 V writing '1' (least negative end) | -263.9..-258.9 mV | -262.6..-257.5 mV | +1.4 mV |
| sf 85 C 1.98 V writing '0' (most negative end) | -354.2..-346.6 mV | -354.0..-346.5 mV | +0.2 mV |

The heavier write gates (L 0.18 -> 0.19 um) make the row slightly less negative, as the equation says (C_WWL up
by ~0.5 fF in ~230 fF). Both ends stay inside the band (17.5 and 6.0 mV); the schematic decks of the full form
also finished on the new array (all 30 conditions, 5 seeds: `build/wwl_ls/full_postmerge_partial`), giving
-334.2..-436.6 mV against -335.5..-436.7 mV before the merge.

## CACE datasheet (`make datasheet-wwl-ls`)

`benches/wwl_ls/cace/run_cace.sh docs` (shared setup with the WBL driver's: `benches/cace_common.sh`) builds a
CACE 2.5.6 project (format 5.2 yaml, `benches/wwl_ls/cace/wwl_ls.yaml`) from the block's extraction, its
sign-off netlist and the WWL0 load of the extracted 16x16, and writes `docs/wwl_ls_datasheet.md` with its plots
in `docs/wwl_ls_cace/`. Run 2026-12-16 after the merge of main aa77178 (84 simulations, seeds 1..2, 22 min at
one process): every row passes - wwl_underdrive -353.3..-261.3 mV (limits -360/-240), droop 3.5 mV, settle
1.317 ns, restore 0.984 ns, energy 954 fJ; inside the full form's 40-seed extremes, as expected of 2 seeds.
The datasheet's limits equal the project's tables (`benches/wwl_ls/cace/limits.py`, asserted in t_80 with a
planted limit change). The underdrive plot is a histogram: each run returns two values (the window's lowest and
highest level), which CACE cannot pair with an x-y plot over VDD (that plot made CACE stop without a
datasheet); CACE labels its axis mV but plots the values in V. `make test` keeps the project's spec check as
the gate; CACE is not in it.

## Planted fault

`signoff/faults_wwl_ls.sh` (in `make faults`): the block regenerated with the MIM's area halved (4.65 x 2.35
um) is still DRC/LVS clean, and the bench (tt ss ff, 27 C, both bounding runs) makes spec_check fail
`wwl_underdrive`; the unmodified block passes the same runs (control row).

| fault | catcher | caught | detail (tt ss ff, 27 C; 1.62 V writing '1' / 1.98 V writing '0', mV) |
|---|---|---|---|
| wwl_control_clean | none | yes | DRC 0/0, LVS match; -271.3 / -350.0 (ff), -268.6 / -342.9 (ss), -268.6 / -346.3 (tt): pass |
| wwl_cc_halved | spec | yes | DRC 0/0, LVS match; -127.3 / -169.3 (ff), -125.6 / -163.5 (ss), -124.9 / -166.3 (tt): FAIL |

(`make faults` of 2026-12-16 after the merge of main aa77178, seed 1; the same fault is also caught through
the write test, docs/write_test.md, and in the same report the WBL driver's Miller-capacitor and input-device
faults, docs/wbl_drv.md.)

Halving C_CC roughly halves the kick (C_CC' is ~20 % of the node's total capacitance), so the level lands
70-115 mV above the band's upper limit; t_80 asserts both rows from `build/reports/faults.tsv`.

## Open problems

- Goal +/-30 mV not met: the VDD term alone is +/-30 mV. A VDD-independent kick needs a reference (a
  bandgap-class circuit shared by all rows) that this release does not have.
- Pitch: the block is 408 um^2, one per row, against a 1.035 um row pitch. For an array, NEG, K, CC, CX, MSW
  and the delay chain should be shared by all rows (only one row is written at a time) and only NAND, MPU,
  MPD stay per row; the unselected rows' MPD then sees Vgs = +0.3 V from its source on the negative NEG and
  needs its gate taken to NEG too (or an isolation device). Not done here.
- Oxide stress: during a write the write devices and CX see up to VDD + 0.36 V = 2.34 V across the gate
  oxide (WBL or well at 1.98 V, gate at -0.36 V), above the 1.8 V devices' nominal rating; inherent in the
  brief's underdrive scheme.
- MIM corner: the five brief corners all use the kit's typical MIM; hh/ll (+/-11 % MIM) would move the ratio
  by ~+/-9 % and are not simulated.
- The settle window (WE + 1.5 ns) shortens the underdrive to 8.5 ns of the 10 ns pulse; the retention
  analysis assumed 9.6 ns at -0.24 V. The write test through the real path (docs/write_test.md) measured it:
  in a 10 ns cycle with the restore inside it WWL is below -0.2 V for 7.85-8.30 ns (9.0 ns ideal), but at
  -0.27..-0.36 V instead of -0.24 V, and the written '0' is 23-81 mV lower than the retention bench's at every
  corner, temperature and VDD run (closest: ss 1.62 V, 16x16 corner words, -23 mV).

# Latch sense amplifier (issue #9 item 4)

Generator `blocks/sa.tcl` (family `sa`, cell `sa_strongarm` in `signoff/cellsets/sa.tsv`), bench
`benches/sa/` (xschem bench `sa_bench.sch` + control template `sa_mc.ctl`), drivers `analysis/sa_mc.tcl` and
`analysis/sa_netlist.tcl`, make fragment `mk/sa.mk`, tests `tests/t_90_sa_layout.sh`, `t_91_sa_mc.sh`,
`t_92_sa_faults.sh`, planted faults `signoff/faults_sa.sh`. The figures quoted here are in
`build/reports/sa_mc.tsv` / `build/measured/sa.tsv` after `make sa-mc`; the CI figures in
`build/test-sa/mc_*.tsv` after `make test`.

## Session 8 (2026-12-16): the offset at the common mode the latch sees

**The rows were benched at the wrong common mode.** The sense amplifier was characterised at Vcm = VDD - 0.6 V
(offset) and VDD - 0.6 / VDD - 0.85 V (resolve), the input levels behind the NMOS precharge of session 5 (section
"Topology and why"). Since session 6 the lines precharge to VDD through pfets; on the extracted read bench
(docs/read_path.md "Session 8", 120 runs) the latch inputs' common mode at SAE spans **VDD - 0.15 V** (a '0' at ss
85 C 1.62 V: INP 1.641, INN 1.303 V) to **VDD - 0.72 V** (a '1' at ss 27 C 1.98 V). The NMOS input pair has more
overdrive at the top of that range, and the offset grows with it:

**Extracted cell, N = 200 fixed seeds (1..200), kit mismatch + the layout shifts, bisection at Vcm = VDD - 0.15 V,
resolve at VDD - 0.15 and VDD - 0.72 V** (`analysis/sa_mc.tcl -views ext -cmhi 0.15 -cmlo 0.72`, run of 2026-12-16):

| corner | T (C) | offset (|mean| + 3 sigma), mV at 1.62 / 1.8 / 1.98 V | sigma, mV (1.98 V) | max |Vos|, mV | t_resolve worst, ns |
|---|---|---|---|---|---|
| tt | 27 | 12.592 / 13.450 / 14.235 | 4.709 | 17.625 | 0.745 |
| tt | 85 | 13.184 / 14.107 / 14.777 | 4.886 | 18.375 | 0.797 |
| ss | 27 | 12.208 / 13.166 / 14.001 | 4.638 | 17.625 | 0.890 |
| ss | 85 | 12.666 / 13.615 / 14.506 | 4.794 | 18.375 | 0.898 |
| ff | 27 | 13.104 / 13.885 / 14.573 | 4.814 | 18.375 | 0.634 |
| ff | 85 | 13.508 / 14.301 / 14.951 | 4.950 | 18.375 | 0.697 |
| sf | 27 | 13.007 / 13.946 / 14.532 | 4.802 | 18.375 | 0.736 |
| sf | 85 | 13.563 / 14.387 / 15.134 | 5.008 | 19.125 | 0.743 |
| fs | 27 | 12.227 / 13.233 / 13.992 | 4.634 | 17.625 | 0.788 |
| fs | 85 | 12.750 / 13.673 / 14.536 | 4.805 | 18.375 | 0.845 |

- **sa_offset_3sigma: worst 15.134 mV (sf 85 C 1.98 V)**, 12.2-15.1 mV over the 30 conditions: below the brief's 30 mV,
  **above the 10 mV goal**; at VDD - 0.6 V the same cell gave 8.6 mV. Mean within 0.13 mV of zero: the layout's
  systematic part stays small; the rise is sigma (4.0-5.0 mV against ~2.9 mV).
- sa_resolve (max |Vos| of the 200 samples, the extreme samples then resolving +/-50 mV at both common modes): 15.4-19.1
  mV, every condition resolved; t_resolve <= 0.898 ns (ss 85 C 1.62 V; limit 1.5 ns).
- The benches now use the measured range: `analysis/sa_mc.tcl` defaults `-cmhi 0.15 -cmlo 0.72` (so `make sa-mc`,
  `tests/t_91_sa_mc.sh` and the rows in build/measured/sa.tsv hold the offset at the top of the range), the CACE
  templates (benches/sa/cace/templates/*.sch) bisect at VDD - 0.15 V and time the resolve at VDD - 0.15 / VDD - 0.72 V,
  and the read margin over time (docs/read_path.md) is crossed with 15.1 mV instead of 8.6 mV.
- `make sa-mc` re-run with these defaults (both views, N = 200, 60 conditions; build/measured/sa.tsv, held by `make`'s
  specification check): extracted 14.0-15.1 mV (above), **schematic 16.4-17.2 mV** (kit mismatch only, printed beside;
  the schematic's per-finger draws against the extracted bench's merged fingers, docs below "Offset: method").
- **CACE datasheet re-run at the new common modes** (`make datasheet-sa`, 40 seeds on the full C + R per-finger netlist,
  docs/sa_datasheet.md): sa_offset_3sigma **12.7-15.8 mV** (sf 85 C 1.98 V; CACE now evaluates the row: session 7's
  "Error" was the YAML boolean), sa_resolve 8.5-11.5 mV, sa_resolve_time 0.432-**0.847 ns** (ss 85 C 1.62 V): all Pass.
  `benches/sa/cace/run_cace.sh` wrote the published datasheet under its run folder (a relative docs path after its
  `cd`), which is why session 7 published with PUBLISH_ONLY; the path is made absolute now.
- The sections below describe the session-5 bench at VDD - 0.6 V (history where their figures differ).

## Topology and why

The input is RBL from an NMOS-precharged bit line against RBL_ref. The precharge device (nfet_01v8, gate at
VDD) leaves RBL at VDD - Vtn(body): measured with a kit device at 100 nA, 0.83 to 1.38 V over the corners,
-40 to 85 C and 1.62 to 1.98 V, i.e. VDD - 0.60 V (sf, 85 C, 1.98 V) to VDD - 0.78 V (ss/fs, -40 C, 1.62 V).
The sense amplifier fires after tens of mV of development, so its input common mode lies between
**Vcm_hi = VDD - 0.60 V** and **Vcm_lo = VDD - 0.85 V** (the lowest precharge at 27/85 C, VDD - 0.72 V, less
~0.1 V of discharge). Both ends are benched.

* **StrongARM latch, NMOS input pair, one clock (the sense enable).** Reset (CLK low) pulls OUTP, OUTM and the
  input pair's drains XP, XM to VDD; CLK high turns on the tail, the pair discharges XP/XM at a rate set by the
  input difference, the NMOS/PMOS cross-coupled latch regenerates. No static current, one phase (a double-tail
  needs CLK and its complement), rail-to-rail outputs. Two output inverters give QP/QM: both low in reset,
  one rises on the decision (INP > INN + Vos -> QP = 1), and they load OUTP/OUTM equally.
* **NMOS rather than PMOS input**: at the high end of the common mode a PMOS pair sees VSG = 0.6 V, at or
  below |Vtp| at ss; the NMOS pair sees Vgs = Vcm >= 0.77 V everywhere.
* **nfet_01v8_lvt input pair**: with the regular nfet_01v8 the latch did not resolve at 1.62 V and
  Vcm = VDD - 1.0 V (tail + pair Vt too close to the common mode; first probe, schematic). The LVT pair resolves
  there in 0.45-0.84 ns (schematic) and gives the margin at Vcm_lo.
* **Sizes** (W/L per finger, um; fingers): chosen on schematic Monte Carlo (offset) and then on the extracted
  cell (speed: the matched array's wiring is 60-70 fF per internal node, so the drive was raised).

| device | letters | model | W / L | fingers | why |
|---|---|---|---|---|---|
| input pair | A (INP), B (INN) | nfet_01v8_lvt | 4 / 0.5 | 8 + 8 | offset: 16 um^2 per side; L 0.5 keeps the LOD-calibrated bin of docs/mismatch.md |
| latch NMOS | C, E | nfet_01v8 | 4 / 0.3 | 4 + 4 | offset sensitivity 0.26 of the input's (measured by gate shifts); L 0.3 |
| tail | T | nfet_01v8 | 4 / 0.15 | 4 | current for the wiring capacitance |
| latch PMOS | F, G | pfet_01v8 | 2 / 0.3 | 4 + 4 | offset sensitivity < 0.01 |
| reset (OUTM, OUTP, XP, XM) | H, I, J, K | pfet_01v8 | 1 / 0.15 | 4 each | |
| output inverters | L, M (n), N, O (p) | nfet/pfet_01v8 | 1, 1.5 / 0.15 | 4 each | |

Offset sensitivities (schematic, tt, 1.8 V, a 10 mV gate shift on one side of each pair): input pair 1.00,
latch NMOS 0.26, latch PMOS 0.003, reset 0.003 (X) / 0.001 (OUT). The input pair dominates.

## Layout

One matched array: every device of the block is a group of unit fingers (each finger its own diffusion
island S | gate | D, the finger, strap and rail geometry of lib/pair.tcl's matched-array engine), in six rows:

```
 P row   D N O J K H I F G G F I H K J O N D      (pfet: latch P, resets, output inverters P)
 LN row  D M L T E C C E T L M D                  (nfet: latch N, tail, output inverters N)
 IN row  D A B B A A B B A D                      (nfet_01v8_lvt: uct::pattern::common_centroid of the pair)
 ------------------------------------------------ mirror axis (p-tap strip)
 IN row  D B A A B B A A B D                      (the rows below: the rows above rotated by 180 degrees
 LN row  D L M T C E E C T M L D                   with every pair's letters swapped)
 P row   D O N K J I H G F F G H I J K N O D
```

* Every row is a palindrome with a dummy at each end (dummies D = G = S = body, the unit of their neighbour);
  the bottom half is the top half rotated by 180 degrees with A<->B, C<->E, F<->G, ... swapped, so every pair is
  cross-coupled (ABBA over BAAB) and **every group's centroid is the block centre** (layout check: 15 groups,
  0.0 nm apart).
* Rails: each row has metal2 rails for its source/drain nets on the diffusion side and its gate nets on the
  gate side, ordered so that no two partner nets are neighbours (OUTM, VDD/VSS, CLK, OUTP, XP, TAIL, XM, ...);
  every strap ends just past its own rail. Metal1 columns: VSS, VDD, CLK, TAIL on both sides; of each
  differential pair one net on the left (XP, OUTM, QP, INP) and its partner at the same place on the right.
  With the rotated bottom half **the whole cell is point-symmetric with P and M swapped**: every parasitic of a
  net equals its partner's. Extracted (C+R) total capacitance per net, partner nets equal to 0.000 % (t_90).
  The first draw, with the same column order on both sides, extracted a -61 mV systematic offset (C only);
  the symmetric routing removed it.
* p-tap strips between the n rows (li to the ring), an n-tap strip beyond each p row in its nwell (to the VDD
  columns), and one closed p+ guard ring (`uct::guardring::ring`) around the block, tied to VSS through the
  strips. Ports on the left columns: CLK INP INN QP QM OUTP OUTM VDD VSS; TAIL, XP, XM labelled.
* Intent in `.meta`: `ringed 1, pattern CC, dummies row_ends` (the top and bottom rows are active P rows, so
  `all_sides` does not apply; the input pair has active rows above and below it and dummies at its row ends).
* Sign-off: KLayout sky130A_mr.drc (feol beol offgrid) 0, Magic drc(full) 0, netgen match without property
  errors; layout check 7/7 pass (extract, ring_present, ring_closed, ring_contacted, ring_metal1,
  dummies_row_ends, centroid). Area 28.92 x 49.58 um = **1434 um^2** (bounding box incl. the ring).
* Extracted wiring capacitance (C only, to everything): OUTP/OUTM ~70 fF, XP/XM ~68 fF, TAIL 72 fF, QP/QM
  41 fF, INP/INN 17 fF. This is what the matched array costs: the resolve time is 3x the schematic's.
* Input capacitance (extracted, tt, 1.8 V, AC at 1 MHz): **62 fF per input with CLK low** (the bit line sees it
  while it develops), 157 fF while evaluating. The read column's owner must count it in the RBL load; a
  smaller pair (`in_w 2`) halves it at ~1.3x the offset.

Generator parameters (all optional): `in_model in_w in_l in_nf ln_w ln_l ln_nf tail_w tail_l tail_nf lp_w
lp_l lp_nf rst_w rst_l rst_nf invn_w invp_w inv_l inv_nf`; finger counts multiples of 4 (rule sa.nf4), W 0.42-10
um, L 0.15-4 um in 0.01 um steps (rules sa.l10, lib.sa_w, lib.sa_l); bad values are refused with the value and
the rule (tests/cases/illegal/sa.tsv).

## Offset: method

`analysis/sa_mc.tcl` (one ngspice process per view and corner; temperatures, supplies and samples loop inside
`benches/sa/sa_mc.ctl`, the models loaded once):

* **Processes.** One ngspice process per view, corner, temperature, supply and chunk of 25 samples (models
  loaded once per process, samples looped inside). On this shared machine ngspice processes were killed from
  outside (SIGKILL, every few minutes, by name); a process that dies or leaves fewer result lines than expected
  is rerun (up to 10 attempts), so a run completes or fails loudly, never with fewer samples.
* **Views.** `ext`: the extracted netlist of `signoff/extract_rc.sh` (C + R), reduced by
  `analysis/sa_netlist.tcl`: resistors merged (C only) and the identical parallel fingers of a device merged
  into one instance with `mult=N m=N` (the kit's mismatch formula `.../sqrt(l*w*mult)` scales the one draw as
  for N fingers). `sch`: the generator's schematic, netlisted by xschem (`mult=N m=N`). Cross-check of the
  reduction: `make sa-rcheck` runs the full C+R netlist with one instance per finger against the reduced one
  at tt, 27 C, 1.8 V without kit mismatch (same layout shifts): see below.
* **Sample k** (seeds 1..N, never 0): `setseed k`, `mc_source` (corner `CORNER_mm`: every instance its own kit
  mismatch draw), then on the extracted view the layout-induced shifts of sample k (below).
* **Input-referred offset by bisection**: Vcm = Vcm_hi = VDD - 0.6 V (the offset is largest there: higher
  overdrive of the pair, less gain before the latch), Vd = V(INP) - V(INN) bisected over +/-24 mV in 6 steps
  (0.75 mV; quantisation 0.22 mV rms against sigma ~2.7 mV). Each step is one transient from the reset state
  (CLK rises at 0.1 ns), the decision is the sign of V(OUTP) - V(OUTM) 1.5 ns later (settled, or regenerating
  from the sign of the input). Vos = centre of the last interval; a sample at the range edge is censored and
  its condition reported as ">X".
* **Figure**: sa_offset_3sigma = **|mean| + 3 sigma** (sample sigma, n-1) of the N offsets, so that a
  systematic (layout) part is counted, not assumed away; per corner and temperature the worst over VDD.

## Offset: the layout-induced part

Two parts, both from the extracted layout:

1. **Asymmetric parasitics** are in the extracted netlist itself. With the point-symmetric routing the
   extracted netlist with no mismatch at all gives Vos = -9 uV (tt, 1.98 V, 6 uV steps), the schematic +9 uV:
   zero within the step.
2. **Gradient and edge (LOD) shifts**, which the kit's models do not have, added per finger from the extracted
   channel positions exactly as docs/mismatch.md did (same model and magnitudes, the pessimistic 1x envelope):
   linear gradient gx (x - xc) + gy (y - yc) with gx, gy ~ N(0, 0.1 mV/um); an edge shift 10.6 mV x U(0,1) on
   every finger side along L without a device within saref = 2.75 um (none here: every row ends in dummies);
   5.3 mV x U(0,1) per row side without another row within 5 um (6 of 12 row sides), shared by the row. The
   shifts go into a 0 V source in series with each finger's gate (-dVth for n, +dVth for p). With the fingers
   merged the instance gets the mean of its fingers' shifts (exact to first order).

Result, extracted netlist without kit mismatch (parasitics + gradient/edge, `make sa-layout`, N = 100):
every sample at -9 uV at tt, 27 C, 1.98 V (N = 10, 6 uV bisection steps; the N = 100 table over tt ss ff
and 27/85 C is `build/reports/sa_layout.tsv`). Common centroid cancels the gradient; every row holds both members of every pair in equal
numbers and equal units, so the row-side edge shifts are common mode. **The layout-induced offset is below
the 6 uV resolution, i.e. negligible against the kit's random mismatch (sigma ~2.7 mV).** The total offset
figure is therefore the random part; the systematic part shows up only as the sample mean (|mean| <= 0.5 mV
at N = 40, consistent with zero).

## Resolve

sa_resolve (brief: resolves 50 mV at every corner, temperature and supply, both polarities). A sample resolves
+50 mV when its offset is below 50 mV, and its decision time is set by its effective input 50 mV - Vos. So per
condition, after the offset Monte Carlo, the two extreme samples (largest and smallest Vos) are represented by
the nominal circuit (no kit mismatch) with Vd = +(50 mV - max Vos) and -(50 mV + min Vos), each at Vcm_hi and
Vcm_lo; one full cycle each (evaluate 2 ns, reset 1 ns). The extracted view runs this on the **full C+R netlist**
(one instance per finger, resistors >= 50 ohm): the bench's C-only netlist gives the same offsets but decides
~7 % faster (contact and via resistors, `make sa-rcheck`). The correct output (QP for +, QM for -) must cross
VDD/2 while CLK is high and the other must stay below VDD/2 throughout. Reported: **sa_resolve = max |Vos|**
(the smallest difference every sample resolves, mV; ">50" if a 50 mV check failed), **sa_resolve_time**
(derived row, `spec/derived/sa.tsv`, <= 1.5 ns: CLK at VDD/2 to the correct output at VDD/2, worst of the four),
and the energy per decision (VDD x supply charge over the cycle, reported, no row).

## Results

RESULTS_TABLE

## Planted faults (signoff/faults_sa.sh, t_92)

| fault | what | caught by |
|---|---|---|
| sa_control_clean | the reference: DRC 0/0, LVS, layout check, offset 8.6 mV (tt 27 C 1.98 V, N = 40) | (control) |
| sa_pair_halved | INP device at half W (extracted netlist, `sa_netlist.tcl -fault halfA`) | sa_offset_3sigma: all samples beyond the +/-24 mV range, ">23.6 mV" |
| sa_ring_removed | guard ring band erased (tap, contacts, li, mcon, metal1) | layout check ring_closed, ring_contacted, ring_metal1 |
| sa_dummy_removed | top row's left dummy erased | layout check dummies_row_ends |
| sa_finger_removed | one INP finger erased | layout check centroid |

t_90 also plants 2 fF on XP in a copy of the extracted netlist: the parasitic symmetry check fails (1.5 %).
t_91 plants a 0.5 mV resolve request: sa_resolve fails.

## Traps found on the way (worth knowing for other benches)

* `m=N` on a kit device instance does **not** scale its mismatch: the kit's formula uses `mult`. A hand
  netlist with `m=4` alone has the mismatch of one finger (sigma 7.2 mV vs 3.5 mV with `mult=4 m=4`, nfet 1/0.5,
  100 samples). xschem's kit symbols write both, so xschem netlists are right; hand-written decks must too.
* ngspice `compose v values -0.004 -0.007` reads "-0.004 -0.007" as one expression (a difference) and makes a
  scalar; index errors follow and the alters that use them silently do nothing. Write each value in
  parentheses. (analysis/mismatch_mc.tcl writes its shift vectors the same unprotected way.)
* `<` inside a `let` in an ngspice control block is an input redirection; use `lt`.

## CACE datasheet ([sa_datasheet.md](sa_datasheet.md), `make datasheet-sa`)

`benches/sa/cace/run_cace.sh docs rcx` (sa.yaml; limits = sa_offset_3sigma and sa_resolve of spec/spec.tsv,
sa_resolve_time of spec/derived/sa.tsv, checked by `benches/sa/cace/limits.tcl` in t_90) on the extracted C + R
netlist (one instance per finger, resistors >= 50 ohm), tt ss ff sf fs x 27/85 C x 1.62/1.8/1.98 V, 40 fixed-seed
Monte Carlo samples (seeds 1..40) for the offset and the resolve rows. First published in this session; three
template faults fixed first: (1) the templates wrote mV and ns, while CACE scales the LIMIT by the unit and reads
the result as SI (30 mV -> 0.03): every figure would have failed (or passed) for the wrong reason; they now write
V and s; (2) the bisections (+/-24 mV) could not see a sample beyond their range: such a sample is now censored
(written 1 V, a failure), and the resolve range is +/-64 mV (7 steps), beyond the 50 mV limit; (3) the result
named `off` was read by YAML 1.1 as the boolean false (quoted now). CACE's own plots are replaced by the project's
(rp_plot.py, in the datasheet units) and the per-condition table is appended (build/reports/sa_datasheet.tsv).
Note: the common modes benched (VDD - 0.6 and VDD - 0.85 V) are the table's, chosen for the NMOS precharge of
session 5; with the PMOS precharge (docs/read_path.md, session 6) the latch inputs sit near VDD at SAE. The latch
in that place is measured in the read path's datasheet (docs/rp_sense_datasheet.md: read_margin, read_cycle, the
losing output's peak); the table's sa_* conditions are not revised here.

**Result (run of 2026-12-16, 19:13-20:55, one ngspice at a time; published from the run with
`PUBLISH_ONLY=1 benches/sa/cace/run_cace.sh docs`, build/reports/sa_datasheet.tsv):** sa_resolve 5.5 mV at every
condition (max |Vos| of the 40 samples, 1 mV bisection; limit 50 mV), sa_resolve_time 0.458-**1.301 ns** (ss 27 C
1.62 V; limit 1.5 ns), both Pass. **sa_offset_3sigma shows Error in CACE's table**: that run still read the result
name `off` as the boolean false (fault 3 above; quoted since) and CACE 2.5.6 stopped evaluating it (TypeError), so
it printed neither value nor status. The 30 figures are in the same run's data files and in the datasheet's
per-condition table and plot: **7.2-9.0 mV** (ff 27 C 1.62 V lowest, sf 85 C 1.98 V highest; limit < 30 mV), none
censored, against 8.6 mV of the project's own Monte Carlo (above). A fresh `make datasheet-sa` (~1 h 40 min at one
ngspice on a loaded machine) lets CACE hold it too; not re-run in this session.

## Runs and cost

CI short form (t_91): tt ss ff x 27 85 C at 1.98 V with N = 40, and the resolve rows at 1.62 V with N = 8, on
the extracted netlist; ~650 transients per corner at ~40 ms each on an idle core plus ~4 s of model load per
process. The full form (`make sa-mc`, N = 200, 5 corners x 2 temperatures x 3 supplies x 2 views: ~78000
transients) takes ~15 min on 10 idle cores.

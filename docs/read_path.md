# Read path: precharge, reference generator, replica sense enable (issue #9 items 1-3, 5, 6)

Status (session 8): **the input isolation now stays closed from SAE through the precharge and the latch inputs are
precharged to VDD (section "Session 8"): on the extracted blocks every read right (60/60 at 27/85 C), read_margin >= 126.0
mV, read_cycle <= 5.616 ns, rbl_precharge_time <= 0.711 ns, rbl_eq_residual <= 0.52 mV, sae_delay <= 2.768 ns,
ref_line_gap >= 40.5 mV; all six rows held by `make`'s specification check.** Sections "Session 7" and "Session 6"
describe the circuit before this change (its figures are history where they differ); the sections marked "history"
describe the earlier NMOS-precharge circuit.

## Session 8 (2026-12-16): the isolation gates closed through the precharge; the precharge rows held

**What was wrong (session 7's datasheet).** rbl_precharge_time met 1.5 ns at 9 of 30 conditions and rbl_eq_residual
was 2.1-11.8 mV: rp_sae reopened rp_iso's transmission gates as soon as PC rose, during the latch's reset, and the
latch inputs - precharged by NMOS devices to VDD - Vt only - were kicked above VDD by the reset and carried the lines
with them (up to 144 mV above VDD, unequally).

**Change (two blocks, same ports; layouts regenerated and signed off: rp_sae 338.7 um^2, rp_iso 480.9 um^2, DRC 0/0,
LVS match, rp_iso's per-row centroid kept):**
- rp_sae: SAE = NOT NX, NX = NOT N1 (was SAE = NOT ISO), and the isolation control **ISO = NOR(N1, PC)**, ISOB = NOT
  ISO (was ISO = NOT N1). The gates are open only while PC is low and the sense has not begun: they close with SAE
  (the nfet one gate delay before it, as before), stay closed through the precharge and the latch reset, and reopen
  when PC falls, 0.1 ns before the word line. Sizes: ISO NOR N1 pfet 2 in series with PC pfet 4, nfets 1 and 0.42;
  NX 2/1 (the old ISO inverter's size).
- rp_iso: the inputs' precharge is a **pfet to VDD** (W 4, two fingers) gated by PCBI = NOT PC from the block's own
  inverter (2/1, one column on the centre line of the palindrome), in place of the nfet from PC.

**Two variants measured and rejected on the way** (extracted blocks, same bench):
- The session-7 control (gates reopened by PC) with only the pfet input precharge: rbl_precharge_time >1.60 ns at ss and
  sf 1.62 V, rbl_eq_residual up to 7.66 mV, and the ss 27 C 1.62 V '0' read did not decide (t_sa > 6.65 ns).
- ISO = NOR(N1, PC) with a weak NOR (N1 pfet 1, PC pfet 2 in series): a waveform probe (sf 85 C 1.62 V, a 0.93 V '0')
  showed ISO rising 1.4 ns after PC fell, so the inputs, still ~80 mV above VDD from the reset, joined the lines
  halfway through the development and lifted RBL_ref by 130 mV. The NOR was widened (above).

**Extracted blocks (held) / schematic blocks (beside)**, extracted 16-row column and sense amplifier, worst over VDD
1.62/1.8/1.98 V and the two held states (`make rp-ext-bench`, build/measured/read_path_ext.tsv):

| corner | T (C) | read_margin mV | read_cycle ns | rbl_precharge_time ns | rbl_eq_residual mV | sae_delay ns | ref_line_gap mV |
|---|---|---|---|---|---|---|---|
| tt | 27 | 262.7 / 193.3 | 4.902 / 5.256 | 0.630 / 0.458 | 0.41 / 0.0 | 2.169 / 2.084 | 200.2 / 293.0 |
| tt | 85 | 268.0 / 159.2 | 4.823 / 5.122 | 0.620 / 0.439 | 0.41 / 0.0 | 2.164 / 2.081 | 229.1 / 234.1 |
| ss | 27 | 321.0 / 259.5 | 5.616 / 6.524 | 0.711 / 0.504 | 0.48 / 0.0 | 2.768 / 2.778 | 259.6 / 372.9 |
| ss | 85 | 333.4 / 218.0 | 5.528 / 6.227 | 0.679 / 0.497 | 0.52 / 0.0 | 2.764 / 2.763 | 295.8 / 304.5 |
| ff | 27 | 204.7 / 141.4 | 4.306 / 4.474 | 0.570 / 0.398 | 0.18 / 0.0 | 1.742 / 1.637 | 146.3 / 229.5 |
| ff | 85 | 207.1 / 114.4 | 4.27 / 4.421 | 0.553 / 0.392 | 0.18 / 0.0 | 1.747 / 1.646 | 170.6 / 180.5 |
| sf | 27 | 126.0 / 77.8 | 4.977 / 5.051 | 0.690 / 0.502 | 0.42 / 0.0 | 2.274 / 2.0 | 40.5 / 145.1 |
| sf | 85 | 138.9 / 60.0 | 4.865 / 4.976 | 0.656 / 0.468 | 0.48 / 0.0 | 2.224 / 2.002 | 86.6 / 107.3 |
| fs | 27 | 339.0 / 241.0 | 4.96 / 5.598 | 0.591 / 0.413 | 0.31 / 0.0 | 2.172 / 2.258 | 336.0 / 331.3 |
| fs | 85 | 320.4 / 210.2 | 4.891 / 5.428 | 0.583 / 0.402 | 0.33 / 0.01 | 2.188 / 2.242 | 343.1 / 284.8 |

- Limits: read_margin >= 50 mV, read_cycle <= 10 ns (brief), rbl_precharge_time <= 1.5 ns, rbl_eq_residual <= 5 mV,
  sae_delay <= 6.85 ns, ref_line_gap > 0 mV. **All 60 rows pass.**
- Worst cases: read_margin 126.0 mV (sf 27 C 1.98 V, the '1'); read_cycle 5.616 ns (ss 27 C 1.62 V); precharge 0.711 ns
  (ss 27 C 1.62 V); residual 0.52 mV (ss 85 C 1.8 V); sae_delay 2.768 ns (ss 27 C 1.62 V); ref_line_gap 40.5 mV (sf
  27 C 1.98 V, the '1' side; session 7: 5.8 mV). Energy per read <= 13.43 pJ (ff 27 C 1.98 V).
- The lag of the latch inputs behind the lines is gone: in session 7 the '1' at sf 27 C 1.98 V was read with 188 mV at
  the latch while RBL_ref was only 6 mV from the line; now the latch sees 126 mV with the lines 40.5 mV apart on that
  side, and the '0' keeps 233-444 mV.
- Precharge now takes 0.55-0.71 ns (the 1.5 ns budget of read_cycle holds with 0.8 ns to spare); the residual
  0.18-0.52 mV.

**Architecture and sizes as signed off (session 8; signoff/cellsets/read_path.tsv, array_read.tsv; W / L in um):**

| block | device | model | W / L | why |
|---|---|---|---|---|
| rp_pre (one per line: RBL, RBL_ref, RBL_rep) | precharge, gate PCB | pfet_01v8 | 4 / 0.15 | RBL precharges to **VDD**: above the level where unselected fresh '1's (SN = VDD + 0.25 V) clamp a line; an NMOS precharge (VDD - Vt) left a 67 mV read window at ss 1.62 V (session 6) |
| rp_bleq | 2 equalizers, gate EQB | pfet_01v8 | 2 / 0.15 (2 fingers) | RBL, RBL_ref, RBL_rep start every read from one level |
| rp_ref | 4 equalizing units | pfet / nfet_01v8 | 2 / 0.5, 0.42 / 2 | the seed thesis's equalizer, duplicated four times (customer); the pull-up / pull-down ratio sets E, and the reference cell's storage node sits at 1.11-1.43 V at SAE (rp_sense datasheet): above the weak '0' (0.6-0.9 V written, ~1.2 V at the retention criterion), below a '1' (VDD + 0.25 V) |
| | reference cell write | pfet_01v8_hvt | 0.42 / 0.25 | the cell's own write device, released like a cell (same kick) |
| | reference cell read | nfet_01v8_lvt | 0.42 (pair: 0.84) / 0.45 | RBL_ref falls slower than a '1' line and faster than a '0' line; W scales with the columns on the line |
| rp_rep | 16-row replica column, row 5 a strong '1' | the cell | - | RBL_rep falls like a fresh '1' line: SAE tracks the cell current over PVT |
| rp_sae | NOR2(RBLREP, PC) | pfet / nfet_01v8 | 0.42 / 0.15 in series with 2; 1 and 0.42 | trips at ~0.6-0.7 V of RBL_rep; PC resets the path |
| | NX, SAE inverters | pfet / nfet_01v8 | 2 / 1, 4 / 2 | SAE = the latch clock |
| | ISO = NOR2(N1, PC), ISOB | pfet / nfet_01v8 | 2 in series with 4; 1 and 0.42; 2 / 1 | input gates open only from PC's fall to the sense (session 8) |
| | CREP | nfet_01v8 gate | 4 / 3 | the latch-side load the other lines carry |
| rp_iso (per column) | transmission gates | nfet_01v8_lvt + pfet_01v8 | 8 / 0.15 (2 fingers), CC row | the latch's kickback stays off the lines; lvt: conducts at the ~1 V line level at 1.62 V |
| | input precharge to VDD, PC inverter | pfet_01v8; pfet / nfet | 4 / 0.15; 2 / 1 | inputs at the lines' level when the gates reopen (session 8) |
| | kick-compensation capacitors | nfet_01v8 gate to SAE | 0.84 / 0.15 | keep the inputs' common mode up as the latch starts |
| sa_strongarm (per column) | StrongARM latch, lvt NMOS input pair | docs/sa.md | 4 / 0.5 x 8 fingers per side, CC with dummies in a guard ring | offset 12.2-15.1 mV 3-sigma at the operating common mode |

Areas (um^2): per column rp_pre 42.4 + rp_bleq 55.5 + rp_iso 480.9 + sa_strongarm 1433.9 = 2012.7; shared per reference
line rp_ref 344.7 (rp_ref_pair 355.8) + rp_rep 187.3 + rp_sae 338.7 + 2 x rp_pre 84.9 (+ the reference line's 16-cell
load column).

**Replica delay (RWL to SAE, ns; item 3), extracted blocks**, against VDD 1.62 / 1.8 / 1.98 V (build/rp/ext_bench/ext/summary.tsv):

| corner | 27 C | 85 C |
|---|---|---|
| tt | 2.169 / 1.861 / 1.660 | 2.164 / 1.889 / 1.707 |
| ss | 2.768 / 2.327 / 2.044 | 2.764 / 2.368 / 2.111 |
| ff | 1.742 / 1.522 / 1.378 | 1.747 / 1.549 / 1.417 |
| sf | 2.274 / 1.924 / 1.705 | 2.224 / 1.927 / 1.735 |
| fs | 2.172 / 1.865 / 1.663 | 2.188 / 1.909 / 1.724 |

It tracks the cell current: slowest at ss and sf (slow nfet, the replica cell's read device), 24-26 % shorter at 1.98 V
than at 1.62 V, nearly flat in temperature (the lvt read device's current barely changes from 27 to 85 C at this
overdrive). The differential available at SAE is the read_margin column above (>= 126.0 mV).

**Read cycle phases (item 5)** at the worst case, ss 27 C 1.62 V, the '1': t_wl 0.150 ns (2.7 %), replica delay t_dev
2.766 ns (49.3 %), latch t_sa 1.200 ns (21.4 %), precharge 1.5 ns budget (26.7 %; measured 0.711 ns) = 5.616 ns. The
goal of 3 ns at ss 85 C 1.62 V is missed (5.528 ns there): the replica delay alone is 2.76 ns. Energy per read (one
read and its precharge, VDD source): <= 13.43 pJ (ff 27 C 1.98 V), 5.88 pJ at ss 27 C 1.62 V.

**The new rows are held.** `rp_deck.tcl` measures the precharge after cycle 1 (the last moment, from the restore
start, at which RBL, RBL_ref or RBL_rep is more than 50 mV off VDD; censored ">1.60" when a line is still out at PC's
fall), `rp_run.tcl` evaluates it with the residual |RBL - RBL_ref| at release, the replica delay and the reference gap
(new columns t_pre_meas, eq_res_mV, ref_gap_mV), and `rp_ext.tcl` writes rbl_precharge_time, rbl_eq_residual,
sae_delay and ref_line_gap rows per corner and temperature beside read_cycle and read_margin in
build/measured/read_path_ext.tsv, which `make`'s specification check holds (spec/derived/rp_pre.tsv, rp_bleq.tsv,
rp_sae.tsv, rp_ref.tsv now name this bench; the CACE datasheets run the same bench). The CI form (t_93) asserts
both precharge rows on every run and catches a new planted fault, **pre_weak** (the precharge pfets at W 0.42): tt 85
C 1.62 V '0' gives rbl_precharge_time >1.60 ns and rbl_eq_residual 19.47 mV. (A weak precharge on RBL alone is not a
fault this catches: rp_bleq precharges RBL from RBL_ref's device, 0.455 ns.)

**Read margin over time since the write (item 6), session 8** (`make read-path-time`: the worst retention cell of
the Release 2 figure, fs 85 C, seed 31, its storage node from the retention transient on the extracted column, read
through the extracted blocks at each time; build/reports/read_path_time.tsv, plot docs/read_path_time.png):

| VDD | stored | read-limited retention (margin = SA 3-sigma offset 15.1 mV, docs/sa.md session 8), extracted / schematic blocks | voltage criterion (Release 2) | read-current criterion |
|---|---|---|---|---|
| 1.62 V | '0' | **108.4 us** / 83.1 us | 29.8 us | 75.9 us |
| 1.98 V | '0' | **105.6 us** / 78.5 us | 24.3 us | 107.3 us |
| 1.62 / 1.98 V | '1' | >500 us / >500 us (censored: the window) | >500 us | >500 us |

The '0' keeps 319-381 mV at the latch up to 50 us, 74.8 / 52.8 mV at 100 us (1.62 / 1.98 V; storage node 1.23 / 1.40 V), and fails
before 150 us; the '1' keeps >= 289 mV to 500 us. **The storage node's voltage criterion
(24.3 us), not the read, limits retention**: the read fails 4.3x later (session 7: 102.8 / 106.3 us with the 8.6 mV
offset; with 8.6 mV this run gives 109.3 / 106.5 us). The 50 mV read_margin limit is crossed just after 100 us at 1.98 V.

**Reference spread (item 2), re-run on the session-8 blocks** (`rp_mc.tcl`, 40 fixed seeds (1..40) per corner, 27 C
1.8 V, extracted column; the five corners run side by side with the `make read-path-mc` arguments, then
`rp_mc_sum.tcl` -> build/reports/read_path_mc.tsv). Sigma of SNREF / of RBL_ref 2.0 ns after the word line, mV:

| corner | 1 equalizer (sch) | 2 (sch) | 4 (sch) | 4, extracted rp_pre + rp_ref + rp_iso |
|---|---|---|---|---|
| tt | 6.64 / 6.27 | 8.06 / 7.99 | 6.59 / 6.19 | 4.81 / 9.86 |
| ss | 6.55 / 5.38 | 7.97 / 6.91 | 6.51 / 5.39 | 4.65 / 8.21 |
| ff | 6.71 / 7.11 | 8.13 / 8.92 | 6.70 / 6.79 | 4.95 / 10.98 |
| sf | 6.68 / 6.43 | 7.96 / 8.28 | 6.53 / 6.37 | 4.86 / 10.28 |
| fs | 6.60 / 6.17 | 8.19 / 7.48 | 6.70 / 5.96 | 4.83 / 9.49 |

- Duplicating the equalizer still does not reduce the spread: 1, 2 and 4 units give 6.5-8.2 mV on SNREF. (Session 7
  printed 6.4 / 8.2 / 8.5 mV; the 4-unit figure is 6.5-6.7 mV on this run, within the +/-11 % of a 40-sample sigma
  plus the new draws.)
- The spread is set downstream of E: by the reference cell's own write-device release and read-device coupling.
  Averaging E cannot reach those.
- Worst RBL_ref 3-sigma: 32.9 mV (ff, extracted, 2.0 ns). That is below every '1' gap of the rp_sense datasheet
  except sf 27 C 1.98 V (40.7 mV gap against 33 mV), and far below the '0' gaps (>= 278 mV).

**Cold read, -40 C (item 6), session 8** (`rp_ext.tcl -temps -40`, every block extracted, tt ss ff sf fs x 1.62 /
1.98 V x the two held states): **20/20 right**; extracted-block margin >= **117.7 mV** (sf 1.98 V, the '1'; session 7:
185.6 mV), schematic blocks >= 80.3 mV (sf 1.62 V); read_cycle <= 5.686 ns (ss 1.62 V). On the lines RBL_ref is 34 mV
below the '1' line at SAE at sf 1.98 V (session 7: 77 mV): the '1' line stops falling where the unselected fresh '1's
start to conduct, RBL_ref does not, and the two cross between the closing of the isolation nfet (one gate delay before
SAE, when the latch's inputs are frozen) and SAE's mid-swing, where ref_line_gap is measured; the latch decides on the
frozen inputs. Every other cold condition keeps the reference between the lines (>= 102.0 mV, ff 1.98 V).

**Left open after session 8:**
- The reference sits nearer the '1' line than the '0' line at sf / high VDD (40.5 mV against >= 278 mV on the
  bench), and the lines cross at -40 C sf 1.98 V between the latch's sampling and SAE's mid-swing.
  - The array (rp_ref_pair, two columns per line) is more balanced: '1' >= 229.6 mV, '0' after the hold >= 89.4 mV.
  - A weaker bench reference would centre the bench, but the array is what the chip uses.
- The 3 ns read-cycle goal (ss 85 C 1.62 V) is missed at 5.53 ns; the replica delay alone is 2.76 ns.
- The SA's offset at the operating common mode, 15.1 mV, is above its 10 mV goal (docs/sa.md session 8).

## Datasheets (CACE, issue #9 item 9)

**[rp_precharge_datasheet.md](rp_precharge_datasheet.md)** (rp_pre + rp_bleq), **[rp_sense_datasheet.md](rp_sense_datasheet.md)**
(rp_ref + rp_rep + rp_sae + rp_iso with the latch in place) and the latch's own **[sa_datasheet.md](sa_datasheet.md)**
(sa_strongarm, `make datasheet-sa`; never published before: resolve 5.5 mV, resolve time <= 1.301 ns pass; the
offset row shows Error in CACE's table - a YAML boolean in that run, fixed - and 7.2-9.0 mV in its per-condition
table, docs/sa.md "CACE datasheet"). `make datasheet-read-path` (or `datasheet-rp_precharge`,
`datasheet-rp_sense`; not part of `make` or `make test`: ~35 and ~60 min with one ngspice at a time on this machine)
runs the pinned CACE (2.5.6, `make setup`; `PDK_ROOT` set) through `benches/read_path/cace/run_cace.sh`; the limits
are checked against the tables first (`benches/read_path/cace/limits.py`) and by `tests/t_95_rp_datasheet.sh`.

**Grouped, and why.** None of the read-path blocks has a figure of its own: the three rp_pre and the rp_bleq bring
the three lines back to VDD together in one phase; the reference's position exists only against the '0' and '1'
lines at the moment SAE rises, SAE's delay only on the replica line, and the read margin only at the latch inputs
behind rp_iso at that moment. So there are two datasheets on ONE bench, the held read bench of `make rp-ext-bench`
(rp_deck.tcl with every block extracted C + R, the extracted 16-row columns and the extracted sense amplifier;
`rp_ext.tcl -deckonly` writes it, `benches/read_path/cace/mk_bench.tcl` turns it into the CACE templates' include
without the DUT's own netlist, which CACE includes from its `netlist/rcx`): rp_precharge (CACE DUT rp_pre,
`templates/precharge.sch`: the read bench's cycle 1 - a stored '1' read for 7 ns - and the precharge that follows)
and rp_sense (CACE DUT rp_iso, `templates/read.sch`: the two held reads, a weak '0' 0.9 V over 0.8 V '0's and a '1'
at VDD over fresh '1's, cycle 2; one simulation per condition gives every figure - three separate datasheets would
run the same bench three times). Conditions: tt ss ff sf fs x 27/85 C x 1.62/1.8/1.98 V (30 per datasheet); figures
are the worst of the two states (or backgrounds). Only the rcx source: the bench around the DUT is extracted.
Cross-check: the template run by hand (ngspice in a folder with the kit's spinit) gives `rp_ext.tcl`'s figures to the
last digit at ss 27 C 1.62 V ('0' 335.7 mV, '1' 396.9 mV, read_cycle 5.279 ns, SAE delay 2.683 ns); CACE's own run
gives the session-6 extracted table's worst figures (below) exactly at 7 of the 10 corner/temperature pairs and within
2.2 mV / 7 ps at the other 3 (ff 27 C 246.9 against 244.7 mV; cause not isolated - one difference: CACE starts
ngspice in its run folder, where the kit's spinit, ngbehavior=hsa, is not read).

**Limits** are the project's rows, equal in the YAMLs (t_95 asserts it and shows six planted changes rejected):
read_margin >= 50 mV (spec/derived/read_path.tsv), read_cycle <= 10 ns (brief, spec/spec.tsv) and four rows added
with this work, each with its reason in its table (limits set from the budget before any run, none moved after):

| row | table | limit | reason (short) |
|---|---|---|---|
| rbl_precharge_time | spec/derived/rp_pre.tsv | <= 1.5 ns | read_cycle counts the precharge as TPRE = 1.5 ns (rp_run.tcl); back within rp_run's 50 mV of the precharge level (VDD) |
| rbl_eq_residual | spec/derived/rp_bleq.tsv | <= 5 mV | a RBL-RBL_ref difference at release is a differential offset at the latch: at most a tenth of the 50 mV read_margin |
| ref_line_gap | spec/derived/rp_ref.tsv | > 0 mV | RBL_ref between the '0' and '1' LINES at SAE (right sign on the lines themselves; the 50 mV the latch needs is read_margin's) |
| sae_delay | spec/derived/rp_sae.tsv | <= 6.85 ns | 10 ns read cycle - 1.5 (sa_resolve_time) - 1.5 (precharge) - 0.15 (word-line edge); the early side is read_margin's (fault rp_sae_short) |

Censored times (not reached inside the simulated window) are written by the templates as 1 s and published as
">1.6 ns" / ">8.5 ns (censored)" (`publish_fix.py`), never as a number. The plots are the project's (`rp_plot.py`,
from the run's per-condition table `summary.py` -> build/reports/<datasheet>_datasheet.tsv, appended to each
datasheet): CACE 2.5.6 draws the raw SI values under the display unit's label (a time in s marked ns). CACE also
writes no documentation for a datasheet that fails unless run with `--nofail`: run_cace.sh passes it, publishes,
and exits 1 when a held limit fails (`--publish-only` republishes the last run without simulating).

**rp_precharge (session 8): both held figures pass** at all 30 conditions (build/reports/rp_precharge_datasheet.tsv):
rbl_precharge_time <= **0.710 ns** (ss 27 C 1.62 V; limit 1.5 ns), rbl_eq_residual <= **0.517 mV** (limit 5 mV); reported:
RBL_rep - RBL_ref at release <= 1.564 mV, the lines' largest excursion above VDD during the phase 9.9 mV (session 7:
62-144 mV), their deviation from VDD at its end <= 2.8 mV. These equal `rp_ext.tcl`'s held rows (0.711 ns, 0.52 mV)
to the last digit of rounding. Cause of session 7's failure and the fix: docs/read_path.md "Session 8" (the
isolation gates were reopened by PC during the latch reset; the inputs were precharged to VDD - Vt only).
[history, session 7: rbl_precharge_time met 1.5 ns at 9 of 30 conditions and was censored (>1.6 ns) at 13;
rbl_eq_residual 2.1-11.8 mV; a probe isolated the reopened isolation gates as the path of the latch reset's kick.]

**rp_sense (session 8): every held figure passes** (all 30 conditions, both reads right at each; build/reports/rp_sense_datasheet.tsv):

| figure | limit | worst (condition) | best | what it tells the user of the block |
|---|---|---|---|---|
| read_margin (rp_iso + latch) | >= 50 mV | **126.7 mV** (sf 27 C 1.98 V, the '1') | 375.6 mV (fs 85 C 1.98 V) | differential the latch sees at SAE |
| read_cycle | <= 10 ns | **5.620 ns** (ss 27 C 1.62 V) | 3.596 ns (ff 27 C 1.98 V) | t_wl + t_dev + t_sa + the 1.5 ns precharge budget |
| sae_delay (rp_rep + rp_sae) | <= 6.85 ns | **2.765 ns** (ss 27 C 1.62 V) | 1.378 ns (ff 27 C 1.98 V) | RWL to SAE; follows the cell current (ss/sf slow), falls with VDD |
| ref_line_gap (rp_ref) | > 0 mV | **40.7 mV** (sf 27 C 1.98 V) | 373.7 mV | RBL_ref between the lines at SAE |
| ref_gap_0 (reported) | - | 278.3 mV (sf 85 C 1.62 V) | 498.5 mV | reference below the '0' line |
| ref_gap_1 (reported) | - | 40.7 mV (sf 27 C 1.98 V) | 383.7 mV | reference above the '1' line |
| SNREF at SAE (reported) | - | 1.111 V (sf 27 C 1.62 V) | 1.425 V (ss 85 C 1.98 V) | reference storage node |
| RBL_ref at SAE (reported) | - | 1.131 V (sf 27 C 1.62 V) | 1.486 V (fs 85 C 1.98 V) | reference line level at the decision |
| losing output peak (reported) | - | 0.029 V (fs 85 C 1.98 V; VDD/2 = 0.81-0.99 V) | 0.015 V | how close a right read came to a glitch |

CACE's figures equal `rp_ext.tcl`'s held rows within 0.7 mV and 4 ps (read_margin 126.7 against 126.0 mV; CACE's
ngspice runs without the project's .spiceinit). The reference still sits nearer the '1' line (40.7 mV) than the
'0' line (>= 278 mV) at sf and high VDD, where the unselected fresh '1's clamp the '1' line; at -40 C, sf 1.98 V, the
lines cross by 34 mV at SAE (the latch, which samples when the isolation gates close one gate delay earlier, reads the
'1' right with 117.7 mV; section "Session 8", cold read). [history, session 7: read_margin 188.3 mV, read_cycle
5.281 ns, ref_line_gap 5.8 mV.]

Earlier status (history): **bench-level design on the extracted column (gc2t with the SN shield, pitch 1.950 x 1.020, write L
0.19, main 88485ee; re-merged with main 444c439, whose column extraction is the same within 0.01 fF on two supply
caps, so the figures stand); block layouts: docs/read_path_layout.md (from `benches/read_path/rp_blocks.spice`,
unchanged since 5725492)**. Figures below as measured on 2026-12-16, session 4.

Regenerate: `make read-path` (full form, part of `make`; rows `read_cycle` and `read_margin` of
`build/measured/read_path.tsv` held in `build/reports/spec.tsv`, the schematic figure in its `schematic` column),
`build/reports/read_path.tsv` (per condition), `build/reports/read_path_runs.tsv` (every run);
`tests/t_93_read_path.sh` (CI short form, in `make test`); `make read-path-time` (margin over time since the write),
`make read-path-cold` (-40 C), `make read-path-mc` (reference spread), `make faults` (row `rp_sae_short`,
`signoff/faults_read_path.sh`). Code: `benches/read_path/rp_blocks.spice` (the blocks: the single source of the
netlists; sizes are the `@NAME@` placeholders, their values from `signoff/cellsets/read_path.tsv` via rp_deck.tcl),
`rp_deck.tcl` (deck generator), `rp_run.tcl` (runs and evaluation), `rp_margin_time.sh` + `rp_time_png.tcl`,
`rp_mc.tcl` + `rp_mc_sum.tcl`, `mk/read_path.mk`.

## Session 7 (2026-12-16, branch rp-char): the session-6 circuit re-measured (issue #9 items 2, 3, 5, 6)

Circuit: main d29dbc6 = the session-6 read path (PMOS precharge W 4 to VDD, reference pull-up EQPW 2, reference read
L 0.45, rp_iso kick capacitor 0.84/0.15), every size from `signoff/cellsets/read_path.tsv`; nothing retuned here.
Every figure below is on the **extracted 16-row column and extracted sense amplifier**; "ext" = every read-path
block extracted (C + R, `rp_ext.tcl`, the figure held against a limit), "sch" = the same bench with the
`rp_blocks.spice` schematic blocks (printed beside, not held). Benches unchanged except where said
(`rp_margin_time.sh` and `rp_mc.tcl` were brought to the session-6 circuit, below). Machine loaded (load 10-20 from
other helpers), 2 ngspice processes at a time on cores 2-7.

**Worst cases (session 7)**, extracted blocks held, schematic blocks beside:

| item | figure | worst, extracted blocks | condition | schematic blocks | limit / reference |
|---|---|---|---|---|---|
| 6 | read-limited retention (margin at the latch = SA 3-sigma 8.6 mV), worst retention cell | **102.8 us** | fs 85 C 1.98 V, '0', seed 31 | 77.2 us | voltage criterion of the same cell 24.3 us = Release 2 figure (>= 20 us); '1' >500 us (censored) |
| 1 | RBL_ref spread, 4 equalizers, 40 seeds | sigma **11.9 mV** (3 sigma 35.6 mV) | ff 27 C 1.8 V, 2.0 ns | 9.0 mV | SNref sigma 5.0-5.3 mV ext; 1 / 2 / 4 sch units 6.4 / 8.2 / 8.5 mV: no reduction |
| 1 | RBL_ref to the '1' line at SAE | **6 mV** (27/85 C); **-77 mV** (wrong side) at -40 C | sf 27 C 1.98 V; sf -40 C 1.98 V | '0' side the thin one: 96 mV | the latch still >= 163 mV in every mismatch draw (7.3b) |
| 2 | replica delay (RWL -> SAE) | **2.70 ns** longest, 1.33 ns shortest | ss 85 C 1.62 V; ff 27 C 1.98 V | 2.62 / 1.20 ns | -20 to -26 % from 1.62 to 1.98 V |
| 2 | differential at the latch inputs at SAE (read_margin) | **188.4 mV** | sf 27 C 1.98 V, '1' | 44.3 mV (sf 85 C 1.62 V, '0') | >= 50 mV: pass |
| 3 | read_cycle | **5.279 ns** (3 / 51 / 18 / 28 % wl / replica / latch / precharge) | ss 27 C 1.62 V, '1' | 5.926 ns | <= 10 ns: pass; goal 3 ns at ss 85 C 1.62 V: 5.251 ns, missed |
| 3 | energy per read (VDD, one read + its precharge, 7 ns word line) | **13.03 pJ** | ff 27 C 1.98 V | 17.24 pJ | 42-54 % of it after SAE (word lines held low to 7 ns) |
| 5 | cold read -40 C | 20/20 right, margin **185.6 mV**, losing output **0.577 V** | sf 1.98 V '1'; ss 1.62 V | 20/20, 66.6 mV | VDD/2 = 0.81 V |

Design problems the measurements show (numbers in the sections): (a) the sense point is late for the '1' at sf and
high VDD: on the lines RBL_ref is 6 mV above the '1' at sf 27 C 1.98 V and 77 mV below it at -40 C; those '1's are read
right (>= 163 mV at the latch in every mismatch draw) only because the latch inputs lag the lines (7.3, 7.3b); (b) the losing output rises to 0.577 V (71 % of VDD/2) at ss
-40 C 1.62 V (7.6); (c) half the energy per read is static current drawn after the decision while the word lines stay
low (7.5). Nothing retuned in this session (no fix is clear-cut without re-centring every corner).

### 7.1 Read margin over time since the write, worst retention cell (item 6)

`make read-path-time` (`rp_margin_time.sh`, changed this session: the read now runs through `rp_ext.tcl`, extracted
blocks and schematic blocks beside; the default seed is the worst extracted seed of the condition in
`docs/retention_seeds.tsv`; window 500 us). Condition fs 85 C (Release 2's worst), VDD 1.62 and 1.98 V, **seed 31**:
the worst of the 40 extracted seeds at fs 85 C 1.98 V (Release 2's 24.3 us cell; this run reproduces it: voltage
retention of its '0' 24.3 us at 1.98 V). Retention bench of docs/retention.md unchanged (active hold, neighbours
written the adverse data, WWL -0.24 V, max step 1 us); the worst-bias cells' storage nodes ('0' with WBL at VDD,
'1' with WBL at 0) at t = 0 ... 500 us after their own t0 are set as the selected cell's level in the full read bench
('0' over a '0' background at 0.8 V, '1' over fresh '1's at VDD + 0.25 V). Margin = differential at the latch inputs
at SAE, signed towards the right answer; the crossing with the SA's 3-sigma offset (8.6 mV, docs/sa.md) is the
read-limited retention (linear between the sampled times). Refinement (extracted blocks only, the same seed and
  bench, t = 100 104 108 112 116 us, `KINDS=ext HOLD=120 TIMES=...`): '0' margin 53.2 / 25.1 / -3.6 (wrong) / -31.7 /
  -59.9 mV at 1.62 V, 29.8 / 3.5 (wrong) / -23.1 / -49.1 / -75.0 mV at 1.98 V: crossings 106.3 and 102.8 us.

![read margin over time](read_path_time.png)

| VDD | t (us) | SN '0' (V) | margin '0' ext (mV) | sch | SN '1' (V) | margin '1' ext (mV) | sch |
|---|---|---|---|---|---|---|---|
| 1.62 | 0 | 0.4590 | 293.3 | 193.9 | 1.8108 | 490.8 | 630.2 |
| 1.62 | 2 | 0.5384 | 293.3 | 194.1 | 1.6525 | 408.9 | 600.0 |
| 1.62 | 5 | 0.5632 | 293.3 | 194.1 | 1.6249 | 388.5 | 594.0 |
| 1.62 | 10 | 0.6040 | 293.4 | 193.9 | 1.6045 | 372.1 | 587.5 |
| 1.62 | 15 | 0.6442 | 293.2 | 194.1 | 1.5929 | 362.0 | 584.4 |
| 1.62 | 20 | 0.6837 | 293.1 | 193.9 | 1.5847 | 354.1 | 581.6 |
| 1.62 | 25 | 0.7225 | 293.0 | 193.5 | 1.5786 | 348.9 | 579.6 |
| 1.62 | 30 | 0.7607 | 292.2 | 192.7 | 1.5736 | 344.4 | 578.2 |
| 1.62 | 40 | 0.8352 | 289.6 | 188.8 | 1.5661 | 337.2 | 575.6 |
| 1.62 | 50 | 0.9073 | 282.0 | 178.1 | 1.5605 | 331.6 | 573.0 |
| 1.62 | 75 | 1.0774 | 207.9 | 71.9 | 1.5512 | 322.4 | 569.0 |
| 1.62 | 100 | 1.2340 | 53.2 | **-163.8 (wrong)** | 1.5455 | 316.3 | 567.3 |
| 1.62 | 150 | 1.5096 | **-284.0 (wrong)** | **-640.7 (wrong)** | 1.5387 | 309.4 | 563.7 |
| 1.62 | 200 | 1.6196 | **-405.6 (wrong)** | **-795.6 (wrong)** | 1.5352 | 306.0 | 562.6 |
| 1.62 | 300 | 1.6200 | **-406.0 (wrong)** | **-795.9 (wrong)** | 1.5319 | 302.3 | 560.4 |
| 1.62 | 500 | 1.6200 | **-406.0 (wrong)** | **-795.9 (wrong)** | 1.5303 | 300.7 | 560.5 |
| 1.98 | 0 | 0.5195 | 327.6 | 233.1 | 2.1860 | 475.0 | 615.2 |
| 1.98 | 2 | 0.6185 | 327.6 | 233.1 | 2.0084 | 432.3 | 593.0 |
| 1.98 | 5 | 0.6465 | 327.6 | 233.1 | 1.9808 | 424.1 | 589.6 |
| 1.98 | 10 | 0.6925 | 327.5 | 233.0 | 1.9605 | 417.4 | 586.4 |
| 1.98 | 15 | 0.7376 | 327.3 | 232.7 | 1.9488 | 412.9 | 584.8 |
| 1.98 | 20 | 0.7820 | 326.5 | 232.1 | 1.9407 | 409.7 | 583.8 |
| 1.98 | 25 | 0.8255 | 326.1 | 230.9 | 1.9345 | 407.0 | 581.7 |
| 1.98 | 30 | 0.8683 | 325.0 | 228.9 | 1.9296 | 405.4 | 581.4 |
| 1.98 | 40 | 0.9518 | 318.7 | 219.2 | 1.9220 | 402.3 | 580.2 |
| 1.98 | 50 | 1.0324 | 300.5 | 194.1 | 1.9165 | 399.8 | 579.6 |
| 1.98 | 75 | 1.2223 | 190.2 | 30.5 | 1.9072 | 395.6 | 578.6 |
| 1.98 | 100 | 1.3970 | 29.8 | **-222.4 (wrong)** | 1.9014 | 393.7 | 577.4 |
| 1.98 | 150 | 1.7052 | **-283.2 (wrong)** | **-683.2 (wrong)** | 1.8948 | 390.6 | 576.0 |
| 1.98 | 200 | 1.9532 | **-508.8 (wrong)** | **-943.0 (wrong)** | 1.8913 | 388.3 | 575.6 |
| 1.98 | 300 | 1.9800 | **-529.4 (wrong)** | **-969.2 (wrong)** | 1.8881 | 387.3 | 574.7 |
| 1.98 | 500 | 1.9800 | **-529.4 (wrong)** | **-969.2 (wrong)** | 1.8865 | 386.4 | 574.4 |

| VDD | read-limited retention '0' ext (us) | sch blocks | '1' ext / sch | voltage criterion, same cell ('0' / '1') | read-current criterion, same cell ('0' / '1', retention bench) | Release 2 figure |
|---|---|---|---|---|---|---|
| 1.62 | **106.3** (106.6 on the coarse grid) | 81.7 | >500 / >500 | 29.8 / >500 us | 75.9 / >500 us | - |
| 1.98 | **102.8** (103.4 on the coarse grid) | 77.2 | >500 / >500 | **24.3** / >500 us | 107.3 / >500 us | **24.3 us** (fs 85 C 1.98 V, worst of 40, '0') |

- **The read does not limit retention: the storage-node (voltage) criterion does, by 4x.** The worst cell's '0'
  fails its voltage criterion (V0w + 0.3 V) at 24.3 us (1.98 V) and 29.8 us (1.62 V); the real read path still
  reads it right with >= 289 mV (1.62 V) / >= 318 mV (1.98 V) at 40 us, and with 53.2 / 29.8 mV at 100 us; it reads
  it wrong from 104 us (1.98 V, SN 1.42 V: +3.5 mV at the latch, the losing output rises) and 108 us (1.62 V, SN
  1.28 V). Worst: **1.98 V, 102.8 us** extracted (77.2 us with the schematic blocks, whose reference sits lower; 7.3).
- The '0' margin is flat (293 / 328 mV) until SN reaches ~0.9 V (50 us), then falls ~1 mV per mV of SN.
- The '1' margin falls from 491 to 301 mV (1.62 V) over 500 us, 119 of the 190 mV in the first 10 us (the release
  kick lost), and is censored: **>500 us** at both supplies; the '1' also never fails its voltage criterion in the window.
- Session 5 (NMOS precharge, seed 33): '1' margin 52-114 mV at 1.62 V; now 300-491 mV.
- The retention bench's read-current criterion (quasi-static DC read current against Iref) gives 75.9 us (1.62 V) and
  107.3 us (1.98 V) for the same cell: the real read (103-107 us) agrees at 1.98 V and is later at 1.62 V.

### 7.2 Reference spread, fixed-seed Monte Carlo with 1, 2 and 4 equalizers (item 1)

`make read-path-mc` (`rp_mc.tcl`, changed this session: it took its sizes from a `set S [dict create ...]` list that
rp_deck.tcl no longer has, so the old script would have run with every `@NAME@` unfilled; it now takes the block text
from rp_deck.tcl, i.e. from `signoff/cellsets/read_path.tsv`, samples at several times, and adds a fourth path with
the **extracted** rp_pre, rp_ref and rp_iso). Models CORNER_mm (every device its own mismatch draw, the global corner
fixed), **seeds 1..40** (`setseed k; mc_source`), 27 C, 1.8 V; each path has its own extracted reference column (16
weak '0's), PMOS precharge, rp_ref with 1 / 2 / 4 equalizers (schematic blocks; only the 4-unit block is drawn, so
only it has an extracted path), and the latch side (TG on, kick capacitors, latch in reset). One read from idle;
SNref and RBL_ref sampled 1.25 / 1.5 / 2.0 ns after the reference word line (the replica delay at 27 C 1.8 V is
1.48-2.27 ns over the corners, 7.4). All five corners, N = 40 each (`build/reports/read_path_mc.tsv`):

| corner | reference path | n | SNref mean (V) | SNref sigma (mV) | RBL_ref at 1.25 ns: mean (V) / sigma (mV) | at 1.5 ns | at 2.0 ns |
|---|---|---|---|---|---|---|---|
| tt | 1 equalizer, sch | 40 | 0.9566 | 6.53 | 1.5499 / 4.05 | 1.5000 / 4.80 | 1.4027 / 6.24 |
| tt | 2 equalizers, sch | 40 | 0.9447 | 8.21 | 1.5563 / 4.95 | 1.5076 / 5.86 | 1.4126 / 7.58 |
| tt | 4 equalizers, sch | 40 | 0.9440 | 8.56 | 1.5628 / 5.19 | 1.5153 / 6.15 | 1.4226 / 7.99 |
| tt | **4 equalizers, extracted** | 40 | 1.2743 | 5.22 | 1.4251 / 7.18 | 1.3561 / 8.54 | 1.2202 / 11.27 |
| ss | 1 equalizer, sch | 40 | 0.9917 | 6.51 | 1.5864 / 3.41 | 1.5433 / 4.06 | 1.4587 / 5.30 |
| ss | 2 equalizers, sch | 40 | 0.9803 | 8.29 | 1.5912 / 4.13 | 1.5489 / 4.89 | 1.4661 / 6.38 |
| ss | 4 equalizers, sch | 40 | 0.9799 | 8.35 | 1.5963 / 4.56 | 1.5551 / 5.42 | 1.4742 / 7.08 |
| ss | **4 equalizers, extracted** | 40 | 1.3105 | 5.04 | 1.4847 / 6.00 | 1.4270 / 7.14 | 1.3129 / 9.45 |
| ff | 1 equalizer, sch | 40 | 0.9206 | 6.65 | 1.5076 / 4.62 | 1.4501 / 5.45 | 1.3390 / 7.02 |
| ff | 2 equalizers, sch | 40 | 0.9082 | 8.32 | 1.5160 / 5.49 | 1.4600 / 6.47 | 1.3517 / 8.31 |
| ff | 4 equalizers, sch | 40 | 0.9073 | 8.50 | 1.5238 / 5.93 | 1.4692 / 7.00 | 1.3636 / 9.00 |
| ff | **4 equalizers, extracted** | 40 | 1.2375 | 5.33 | 1.3604 / 8.26 | 1.2796 / 9.78 | 1.1253 / 11.85 |
| sf | 1 equalizer, sch | 40 | 0.9155 | 6.58 | 1.5306 / 4.11 | 1.4773 / 4.87 | 1.3735 / 6.33 |
| sf | 2 equalizers, sch | 40 | 0.9050 | 8.25 | 1.5359 / 4.97 | 1.4837 / 5.87 | 1.3817 / 7.61 |
| sf | 4 equalizers, sch | 40 | 0.9049 | 8.33 | 1.5420 / 5.44 | 1.4908 / 6.44 | 1.3911 / 8.36 |
| sf | **4 equalizers, extracted** | 40 | 1.2365 | 5.20 | 1.4012 / 7.46 | 1.3275 / 8.92 | 1.1822 / 11.59 |
| fs | 1 equalizer, sch | 40 | 0.9940 | 6.44 | 1.5729 / 4.00 | 1.5270 / 4.74 | 1.4372 / 6.16 |
| fs | 2 equalizers, sch | 40 | 0.9808 | 8.21 | 1.5804 / 4.90 | 1.5358 / 5.78 | 1.4486 / 7.45 |
| fs | 4 equalizers, sch | 40 | 0.9795 | 8.43 | 1.5876 / 5.06 | 1.5443 / 6.01 | 1.4595 / 7.85 |
| fs | **4 equalizers, extracted** | 40 | 1.3084 | 5.22 | 1.4503 / 6.95 | 1.3860 / 8.26 | 1.2597 / 10.82 |

- **Duplicating the equalizer does not reduce the reference spread in this topology.** SNref sigma is 6.4-6.6 mV with
  one unit, 8.1-8.3 mV with two, 8.3-8.6 mV with four at every corner (a 40-sample sigma is known to about +/-11 %,
  and the corners reuse the same seeds, so the five rows are not independent: the rise from 1 to 2 units is at the
  edge of significance, the absence of a fall is not). RBL_ref sigma follows SNref (schematic 4-8 mV from 1.25 to
  2.0 ns). The equalizers set node E, and SNref is written from E through the reference cell's own write device and
  read through its own read device: their mismatch (release kick, pass level; read current) is not averaged by
  paralleling equalizers, as session 4 found for the older circuit (not isolated device by device here). More units
  also lower the mean (SNref 0.957 -> 0.944 V at tt; cause not isolated).
- **Extracted reference (the one held): SNref sigma 5.0-5.3 mV, RBL_ref sigma 6.0-8.3 mV at 1.25 ns, 7.1-9.8 mV at
  1.5 ns, 9.5-11.9 mV at 2.0 ns (worst ff)**; 3 sigma at the sensing instant (1.4-2.0 ns) 25-36 mV. The extracted
  SNref sits 0.30-0.33 V above the schematic one (1.24-1.31 V against 0.90-0.99 V), as in session 6, and RBL_ref falls
  faster (1.36 V against 1.52 V at tt 1.5 ns).
- Worst: RBL_ref 3 sigma **35.6 mV** (ff, extracted, 2.0 ns); at the ff replica delay (1.48 ns at 27 C 1.8 V, 7.4) 29 mV.

### 7.3-7.5 Full read on the extracted blocks: method

`make rp-ext-bench` (`rp_ext.tcl`: every rp_* block extracted C + R, the extracted column and sense amplifier; the
schematic blocks on the same column beside), tt ss ff sf fs x 27/85 C x VDD 1.62/1.8/1.98 V x the two held states ('0'
= 0.9 V over a '0' background at 0.8 V, '1' = VDD over fresh '1's at VDD + 0.25 V), 60 two-cycle reads per view. Run
here as one `rp_ext.tcl` invocation per corner with the make target's arguments (`-corners C -jobs 1`, same decks,
build/rp/eb_C), to keep two ngspice processes on the shared machine. Figures per read from `rp_run.tcl -evalonly`
(unchanged): right decision, differential at the latch inputs at SAE (signed), line levels at SAE, phases, energy.

**Summary, per corner and temperature (worst over VDD and state; the rows `read_margin` and `read_cycle` of
`build/measured/read_path_ext.tsv`)**: every one of the 60 reads right with the extracted blocks and with the
schematic blocks (60/60 each).

| corner | T (C) | read_margin ext (mV) | at | sch blocks | read_cycle ext (ns) | at | sch blocks | energy/read ext max (pJ) | sch |
|---|---|---|---|---|---|---|---|---|---|
| tt | 27 | 297.0 | 1.62 V '0' | 166.2 | 4.642 | 1.62 V '1' | 4.871 | 11.75 | 15.31 |
| ss | 27 | 335.7 | 1.62 V '0' | 230.4 | 5.279 | 1.62 V '1' | 5.926 | 10.24 | 13.01 |
| ff | 27 | 244.7 | 1.98 V '1' | 117.0 | 4.132 | 1.62 V '1' | 4.189 | 13.03 | 17.24 |
| sf | 27 | 188.4 | 1.98 V '1' | 62.4 | 4.658 | 1.62 V '1' | 4.731 | 12.80 | 17.17 |
| fs | 27 | 313.2 | 1.62 V '0' | 205.8 | 4.716 | 1.62 V '1' | 5.070 | 10.42 | 12.90 |
| tt | 85 | 261.9 | 1.62 V '0' | 133.3 | 4.607 | 1.62 V '1' | 4.752 | 11.34 | 14.64 |
| ss | 85 | 300.4 | 1.62 V '0' | 191.1 | 5.251 | 1.62 V '1' | 5.687 | 9.86 | 12.40 |
| ff | 85 | 224.8 | 1.62 V '0' | 92.6 | 4.114 | 1.62 V '1' | 4.142 | 12.64 | 16.59 |
| sf | 85 | 198.2 | 1.98 V '1' | 44.3 | 4.612 | 1.62 V '1' | 4.651 | 12.26 | 16.28 |
| fs | 85 | 283.1 | 1.62 V '0' | 179.8 | 4.678 | 1.62 V '1' | 4.952 | 10.21 | 12.59 |

Worst: **read_margin 188.4 mV** (sf 27 C 1.98 V, the '1'; limit 50 mV) extracted, 44.3 mV schematic blocks (sf 85 C
1.62 V, '0'); **read_cycle 5.279 ns** (ss 27 C 1.62 V, '1'; limit 10 ns) extracted, 5.926 ns schematic blocks (same
read). The session-6 figures are reproduced to 0.1 mV / 1 ps (same circuit, same decks). Per condition:

| corner | T (C) | VDD | all right ext / sch | margin ext (mV) | sch | t_dev ext (ns) | sch | read_cycle ext (ns) | sch | energy/read ext (pJ) | sch |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 27 | 1.62 | yes / yes | 297.0 | 166.2 | 2.112 | 1.972 | 4.642 | 4.871 | 6.54 | 8.43 |
| tt | 27 | 1.8 | yes / yes | 330.8 | 188.9 | 1.808 | 1.657 | 4.182 | 4.213 | 9.04 | 11.63 |
| tt | 27 | 1.98 | yes / yes | 314.9 | 201.6 | 1.608 | 1.464 | 3.854 | 3.825 | 11.75 | 15.31 |
| ss | 27 | 1.62 | yes / yes | 335.7 | 230.4 | 2.684 | 2.644 | 5.279 | 5.926 | 5.38 | 6.96 |
| ss | 27 | 1.8 | yes / yes | 374.1 | 242.7 | 2.268 | 2.149 | 4.712 | 4.930 | 7.70 | 9.79 |
| ss | 27 | 1.98 | yes / yes | 388.3 | 247.3 | 1.986 | 1.851 | 4.303 | 4.354 | 10.24 | 13.01 |
| ff | 27 | 1.62 | yes / yes | 254.7 | 117.0 | 1.694 | 1.543 | 4.132 | 4.189 | 7.45 | 9.59 |
| ff | 27 | 1.8 | yes / yes | 281.9 | 145.9 | 1.476 | 1.333 | 3.762 | 3.734 | 10.08 | 13.16 |
| ff | 27 | 1.98 | yes / yes | 244.7 | 164.5 | 1.332 | 1.203 | 3.507 | 3.460 | 13.03 | 17.24 |
| sf | 27 | 1.62 | yes / yes | 223.6 | 62.4 | 2.188 | 1.909 | 4.658 | 4.731 | 7.24 | 9.83 |
| sf | 27 | 1.8 | yes / yes | 246.6 | 113.0 | 1.858 | 1.616 | 4.213 | 4.160 | 9.90 | 13.28 |
| sf | 27 | 1.98 | yes / yes | 188.4 | 142.2 | 1.645 | 1.430 | 3.887 | 3.790 | 12.80 | 17.17 |
| fs | 27 | 1.62 | yes / yes | 313.2 | 205.8 | 2.123 | 2.112 | 4.716 | 5.070 | 5.56 | 6.68 |
| fs | 27 | 1.8 | yes / yes | 340.8 | 212.4 | 1.815 | 1.751 | 4.207 | 4.316 | 7.90 | 9.53 |
| fs | 27 | 1.98 | yes / yes | 359.2 | 219.6 | 1.612 | 1.540 | 3.866 | 3.902 | 10.42 | 12.90 |
| tt | 85 | 1.62 | yes / yes | 261.9 | 133.3 | 2.118 | 1.966 | 4.607 | 4.752 | 6.42 | 8.19 |
| tt | 85 | 1.8 | yes / yes | 291.2 | 155.1 | 1.840 | 1.691 | 4.191 | 4.203 | 8.77 | 11.20 |
| tt | 85 | 1.98 | yes / yes | 309.0 | 170.6 | 1.655 | 1.522 | 3.897 | 3.871 | 11.34 | 14.64 |
| ss | 85 | 1.62 | yes / yes | 300.4 | 191.1 | 2.704 | 2.621 | 5.251 | 5.687 | 5.28 | 6.77 |
| ss | 85 | 1.8 | yes / yes | 331.6 | 202.6 | 2.320 | 2.186 | 4.733 | 4.878 | 7.46 | 9.39 |
| ss | 85 | 1.98 | yes / yes | 345.6 | 210.5 | 2.057 | 1.925 | 4.360 | 4.400 | 9.86 | 12.40 |
| ff | 85 | 1.62 | yes / yes | 224.8 | 92.6 | 1.700 | 1.553 | 4.114 | 4.142 | 7.32 | 9.38 |
| ff | 85 | 1.8 | yes / yes | 254.3 | 120.9 | 1.500 | 1.369 | 3.779 | 3.753 | 9.82 | 12.74 |
| ff | 85 | 1.98 | yes / yes | 248.3 | 141.2 | 1.368 | 1.253 | 3.550 | 3.512 | 12.64 | 16.59 |
| sf | 85 | 1.62 | yes / yes | 198.7 | 44.3 | 2.162 | 1.905 | 4.612 | 4.651 | 7.04 | 9.43 |
| sf | 85 | 1.8 | yes / yes | 243.5 | 89.2 | 1.870 | 1.642 | 4.205 | 4.149 | 9.53 | 12.64 |
| sf | 85 | 1.98 | yes / yes | 198.2 | 119.2 | 1.677 | 1.477 | 3.911 | 3.828 | 12.26 | 16.28 |
| fs | 85 | 1.62 | yes / yes | 283.1 | 179.8 | 2.143 | 2.105 | 4.678 | 4.952 | 5.58 | 6.68 |
| fs | 85 | 1.8 | yes / yes | 306.5 | 202.7 | 1.858 | 1.794 | 4.229 | 4.364 | 7.80 | 9.40 |
| fs | 85 | 1.98 | yes / yes | 323.3 | 226.7 | 1.670 | 1.607 | 3.923 | 4.012 | 10.21 | 12.59 |

### 7.3 Where RBL_ref sits between the '0' and '1' lines (item 1, continued)

Line levels at the moment of sensing (SAE at VDD/2), extracted blocks; "ext latch" = what the latch inputs see:

| corner | T (C) | VDD | RBL '0' (V) | RBL_ref at '0' read | RBL_ref at '1' read | RBL '1' | '0' line - ref (mV) | ref - '1' line (mV) | ext latch '0' / '1' (mV) | sch lines '0'-ref / ref-'1' (mV) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 27 | 1.62 | 1.642 | 1.214 | 1.176 | 0.917 | 428 | 259 | 297.0 / 362.3 | 289 / 378 |
| tt | 27 | 1.8 | 1.805 | 1.313 | 1.260 | 1.061 | 492 | 199 | 330.8 / 343.4 | 342 / 397 |
| tt | 27 | 1.98 | 1.974 | 1.429 | 1.371 | 1.208 | 546 | 163 | 346.6 / 314.9 | 389 / 413 |
| ss | 27 | 1.62 | 1.726 | 1.265 | 1.235 | 0.860 | 461 | 375 | 335.7 / 396.9 | 371 / 396 |
| ss | 27 | 1.8 | 1.876 | 1.353 | 1.300 | 1.001 | 523 | 299 | 374.1 / 402.8 | 404 / 420 |
| ss | 27 | 1.98 | 2.021 | 1.454 | 1.393 | 1.145 | 567 | 247 | 388.3 / 388.7 | 436 / 444 |
| ff | 27 | 1.62 | 1.581 | 1.191 | 1.150 | 0.971 | 390 | 179 | 254.7 / 312.4 | 222 / 353 |
| ff | 27 | 1.8 | 1.762 | 1.300 | 1.251 | 1.115 | 462 | 135 | 286.1 / 281.9 | 292 / 370 |
| ff | 27 | 1.98 | 1.944 | 1.418 | 1.365 | 1.262 | 525 | 103 | 301.5 / 244.7 | 352 / 381 |
| sf | 27 | 1.62 | 1.551 | 1.200 | 1.173 | 1.014 | 351 | 159 | 223.6 / 319.5 | 136 / 258 |
| sf | 27 | 1.8 | 1.722 | 1.262 | 1.222 | 1.160 | 460 | 62 | 278.1 / 246.6 | 241 / 255 |
| sf | 27 | 1.98 | 1.900 | 1.360 | 1.314 | 1.308 | 540 | 6 | 304.5 / 188.4 | 321 / 261 |
| fs | 27 | 1.62 | 1.665 | 1.238 | 1.188 | 0.823 | 427 | 365 | 313.2 / 367.4 | 327 / 499 |
| fs | 27 | 1.8 | 1.829 | 1.356 | 1.297 | 0.963 | 473 | 334 | 340.8 / 400.8 | 348 / 537 |
| fs | 27 | 1.98 | 1.998 | 1.482 | 1.417 | 1.107 | 516 | 310 | 359.2 / 411.7 | 380 / 560 |
| tt | 85 | 1.62 | 1.646 | 1.278 | 1.238 | 0.945 | 368 | 294 | 261.9 / 375.2 | 227 / 415 |
| tt | 85 | 1.8 | 1.812 | 1.387 | 1.335 | 1.087 | 425 | 248 | 291.2 / 349.9 | 274 / 445 |
| tt | 85 | 1.98 | 1.983 | 1.507 | 1.450 | 1.232 | 475 | 218 | 309.0 / 321.0 | 316 / 468 |
| ss | 85 | 1.62 | 1.740 | 1.340 | 1.303 | 0.886 | 399 | 417 | 300.4 / 435.6 | 302 / 445 |
| ss | 85 | 1.8 | 1.888 | 1.433 | 1.379 | 1.025 | 454 | 354 | 331.6 / 427.6 | 332 / 476 |
| ss | 85 | 1.98 | 2.036 | 1.539 | 1.480 | 1.169 | 497 | 311 | 345.6 / 405.8 | 363 / 502 |
| ff | 85 | 1.62 | 1.585 | 1.250 | 1.209 | 0.997 | 335 | 211 | 224.8 / 307.9 | 171 / 387 |
| ff | 85 | 1.8 | 1.768 | 1.369 | 1.321 | 1.140 | 399 | 181 | 254.3 / 280.9 | 230 / 413 |
| ff | 85 | 1.98 | 1.949 | 1.494 | 1.441 | 1.285 | 455 | 156 | 273.9 / 248.3 | 282 / 434 |
| sf | 85 | 1.62 | 1.555 | 1.253 | 1.225 | 1.040 | 302 | 185 | 198.7 / 310.0 | 96 / 292 |
| sf | 85 | 1.8 | 1.730 | 1.339 | 1.300 | 1.184 | 391 | 116 | 243.5 / 246.6 | 184 / 303 |
| sf | 85 | 1.98 | 1.910 | 1.448 | 1.404 | 1.331 | 462 | 73 | 269.8 / 198.2 | 254 / 315 |
| fs | 85 | 1.62 | 1.679 | 1.302 | 1.253 | 0.847 | 377 | 406 | 283.1 / 384.5 | 286 / 522 |
| fs | 85 | 1.8 | 1.842 | 1.424 | 1.366 | 0.984 | 418 | 382 | 306.5 / 415.1 | 335 / 531 |
| fs | 85 | 1.98 | 2.011 | 1.553 | 1.489 | 1.127 | 458 | 363 | 323.3 / 423.3 | 393 / 531 |

- **'0' side: wide everywhere**: the '0' line is 302-567 mV above RBL_ref (least sf 85 C 1.62 V), 8-23x the extracted
  reference's 3-sigma (25-36 mV, 7.2).
- **'1' side: thin at sf and high VDD**: RBL_ref is only **6 mV** above the '1' line at sf 27 C 1.98 V, 62 mV at sf 27 C
  1.8 V, 73 mV at sf 85 C 1.98 V (elsewhere >= 103 mV, ff 27 C 1.98 V). 6 mV is less than one sigma of the extracted
  RBL_ref (8.9-11.6 mV at 1.5-2.0 ns, sf, 7.2): **on the lines alone, a '1' at sf 27 C 1.98 V would sit on the wrong
  side of the reference for a sizeable fraction of reference mismatch draws.** The latch still sees +188.4 mV, because
  the isolated inputs follow the falling reference with a lag (the inputs' node capacitance behind the TG). The '1' is
  the one the unselected fresh '1's clamp highest (SN = VDD + 0.25 V, RWL at VDD) and the clamp rises with VDD faster
  than RBL_ref does. Whether the latch margin survives mismatch is checked in 7.3b.
- **Position of RBL_ref between the lines** (mean of its two levels, 0 % = on the '1' line, 50 % = centred, 100 % = on
  the '0' line): 32-52 % at 1.62 V, 15-48 % at 1.8 V, 5-45 % at 1.98 V. It sits at or below the centre everywhere (at most 52 %, ss 85 C 1.62 V) and moves towards the '1' line as VDD rises: the reference (a
  ratioed divider on E written through the reference cell) follows VDD less steeply than the clamped '1' line.
- Schematic blocks: the reference sits lower (SNref 0.3 V lower, 7.2), so the '0' side is the thin one there (96 mV at
  sf 85 C 1.62 V, latch 44.3 mV), the '1' side wide (>= 255 mV).

### 7.3b The thin '1' side under mismatch: full-read Monte Carlo

Because the '1' line sits within one reference sigma of RBL_ref at sf 27 C 1.98 V (and above it at -40 C), the whole
read was re-run with mismatch: `benches/read_path/rp_mc_read.tcl` (added this session) turns the extracted-block deck
of that condition (rp_ext.tcl's) into a Monte Carlo deck with the models at sf_mm, every device of the deck (column cells, extracted blocks, extracted latch) drawn
per instance, seeds 1..N (`setseed k; mc_source`), the '1' read (VDD over fresh '1's) evaluated as in the bench:

| condition | seeds | right | latch margin mean / sigma / min (mV) | '1' line - RBL_ref at SAE: mean / sigma / max (mV) | losing output max (V) |
|---|---|---|---|---|---|
| sf 27 C 1.98 V, '1' | 1..12 | **12/12** | 186.4 / 8.7 / **168.1** (seed 6) | -3.2 / 13.1 / +22 (wrong side on the lines in 4 of 12) | 0.016 |
| sf -40 C 1.98 V, '1' | 1..8 | **8/8** | 182.6 / 11.0 / **163.2** (seed 6) | +80.8 / 17.3 / +107 (wrong side in 8 of 8) | 0.013 |

**The read is right in every draw and the latch keeps >= 163 mV, but that margin does not come from the lines**: the
line difference at SAE scatters by 13-17 mV (sigma) around -3 mV (27 C) and +81 mV (-40 C, the wrong sign) while the
latch differential stays at 163-198 mV. What the latch sees is set by the input network (TG W 8 + ~45 fF per input,
the kick capacitors, SAE's timing): the isolated inputs low-pass the lines, and the '1' line's early fast fall is what
they carry at SAE. The held figure (the latch's) passes with 3x the 50 mV limit; **the design problem is that the
sense point is late**: by SAE the unselected fresh '1's have clamped the '1' line back to the reference level at sf
and high VDD (and past it at -40 C). A read that also held on the lines would need an earlier SAE (shorter replica
delay: 1.65 ns at sf 27 C 1.98 V, against a line window that session 6's screen put at 1-2.5 ns) or a reference that
follows VDD like the clamp; not retuned here (either change moves every corner and needs the sign-off and the full
extracted-block set re-run, and the '0' side at sf 85 C 1.62 V, 302 mV on the lines / 198.7 mV at the latch, is the
budget it would spend).

### 7.4 Replica delay (sense enable) against VDD and corner, and the differential at sensing (item 2)

t_dev = RWL at VDD/2 -> SAE at VDD/2, the longer of the two states (they agree within 5 ps); extracted blocks (the
extracted rp_rep replica column and rp_sae), the schematic blocks in brackets:

| corner | T (C) | t_dev 1.62 V ext (sch) (ns) | 1.8 V | 1.98 V | at SAE, latch inputs: min over VDD and states ext (sch) (mV) | lines: '0' - RBL_ref, min (mV) | lines: RBL_ref - '1', min (mV) |
|---|---|---|---|---|---|---|---|
| tt | 27 | 2.11 (1.97) | 1.81 (1.66) | 1.61 (1.46) | 297.0 (166.2) | 428 | 163 |
| ss | 27 | 2.68 (2.64) | 2.27 (2.15) | 1.99 (1.85) | 335.7 (230.4) | 461 | 247 |
| ff | 27 | 1.69 (1.54) | 1.48 (1.33) | 1.33 (1.20) | 244.7 (117.0) | 390 | 103 |
| sf | 27 | 2.19 (1.91) | 1.86 (1.62) | 1.65 (1.43) | 188.4 (62.4) | 351 | 6 |
| fs | 27 | 2.12 (2.11) | 1.81 (1.75) | 1.61 (1.54) | 313.2 (205.8) | 427 | 310 |
| tt | 85 | 2.12 (1.97) | 1.84 (1.69) | 1.66 (1.52) | 261.9 (133.3) | 368 | 218 |
| ss | 85 | 2.70 (2.62) | 2.32 (2.19) | 2.06 (1.93) | 300.4 (191.1) | 399 | 311 |
| ff | 85 | 1.70 (1.55) | 1.50 (1.37) | 1.37 (1.25) | 224.8 (92.6) | 335 | 156 |
| sf | 85 | 2.16 (1.91) | 1.87 (1.64) | 1.68 (1.48) | 198.2 (44.3) | 302 | 73 |
| fs | 85 | 2.14 (2.10) | 1.86 (1.79) | 1.67 (1.61) | 283.1 (179.8) | 377 | 363 |

- **Longest: 2.70 ns at ss 85 C 1.62 V; shortest 1.33 ns at ff 27 C 1.98 V** (extracted). The delay falls by
  1.62 to 1.98 V (20-26 % over corners and temperatures: the replica cell's current rises faster with VDD than the
  line swing to the NOR's trip), and follows the cell's nfet: ss > sf ~ tt > ff; temperature changes it by <= 0.07 ns.
  The schematic blocks' replica is 0.01-0.28 ns faster.
- **Differential at the moment of sensing**: at the latch inputs >= 188.4 mV extracted (sf 27 C 1.98 V '1'), >= 44.3
  mV with the schematic blocks; on the lines >= 302 mV for the '0' and >= 6 mV for the '1' (7.3).
- The replica delay is the largest phase of the read (42-53 %, 7.5); the lines have their window much earlier (session
  6's screen: W 330-760 mV at 1-2.5 ns after RWL): a shorter replica delay would buy read cycle and '1' line margin at sf (the '0' side can
  afford it). Not retuned here (the fix is not clear-cut without re-centring; see Open problems).

### 7.5 Read cycle, phase shares, energy per read (item 3)

read_cycle = t_wl (PC release -> RWL at VDD/2) + t_dev + t_sa (SAE -> the right output at VDD/2) + t_pre (the 1.5 ns
precharge phase the bench gives, validated by the evaluated read: the second cycle reads right after it; not a
measured minimum). Energy per read = the VDD source's charge x VDD over cycle 1 (one '1' read of row 10 with the RWL low
for the bench's 7 ns, then its 1.5 ns restore and precharge), the bench's ideal control drivers excluded (below: 1-2
%). Every read (extracted blocks; the schematic blocks' read_cycle beside):

| corner | T (C) | VDD | data | t_wl | t_dev | t_sa | t_pre | read_cycle (ns) | shares wl/dev/sa/pre (%) | sch read_cycle |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 27 | 1.62 | 0 | 0.150 | 2.109 | 0.631 | 1.50 | 4.389 | 3/48/14/34 | 4.429 |
| tt | 27 | 1.62 | 1 | 0.150 | 2.112 | 0.88 | 1.50 | 4.642 | 3/45/19/32 | 4.871 |
| tt | 27 | 1.8 | 0 | 0.150 | 1.806 | 0.501 | 1.50 | 3.958 | 4/46/13/38 | 3.915 |
| tt | 27 | 1.8 | 1 | 0.150 | 1.808 | 0.724 | 1.50 | 4.182 | 4/43/17/36 | 4.213 |
| tt | 27 | 1.98 | 0 | 0.150 | 1.607 | 0.415 | 1.50 | 3.672 | 4/44/11/41 | 3.604 |
| tt | 27 | 1.98 | 1 | 0.150 | 1.608 | 0.596 | 1.50 | 3.854 | 4/42/15/39 | 3.825 |
| ss | 27 | 1.62 | 0 | 0.150 | 2.684 | 0.71 | 1.50 | 5.043 | 3/53/14/30 | 5.171 |
| ss | 27 | 1.62 | 1 | 0.150 | 2.682 | 0.946 | 1.50 | 5.279 | 3/51/18/28 | 5.926 |
| ss | 27 | 1.8 | 0 | 0.150 | 2.267 | 0.559 | 1.50 | 4.476 | 3/51/12/34 | 4.474 |
| ss | 27 | 1.8 | 1 | 0.150 | 2.268 | 0.794 | 1.50 | 4.712 | 3/48/17/32 | 4.930 |
| ss | 27 | 1.98 | 0 | 0.150 | 1.985 | 0.465 | 1.50 | 4.100 | 4/48/11/37 | 4.048 |
| ss | 27 | 1.98 | 1 | 0.150 | 1.986 | 0.666 | 1.50 | 4.303 | 3/46/15/35 | 4.354 |
| ff | 27 | 1.62 | 0 | 0.150 | 1.692 | 0.561 | 1.50 | 3.904 | 4/43/14/38 | 3.925 |
| ff | 27 | 1.62 | 1 | 0.150 | 1.694 | 0.788 | 1.50 | 4.132 | 4/41/19/36 | 4.189 |
| ff | 27 | 1.8 | 0 | 0.150 | 1.474 | 0.445 | 1.50 | 3.570 | 4/41/12/42 | 3.528 |
| ff | 27 | 1.8 | 1 | 0.150 | 1.476 | 0.636 | 1.50 | 3.762 | 4/39/17/40 | 3.734 |
| ff | 27 | 1.98 | 0 | 0.150 | 1.331 | 0.369 | 1.50 | 3.349 | 4/40/11/45 | 3.292 |
| ff | 27 | 1.98 | 1 | 0.150 | 1.332 | 0.525 | 1.50 | 3.507 | 4/38/15/43 | 3.460 |
| sf | 27 | 1.62 | 0 | 0.150 | 2.184 | 0.651 | 1.50 | 4.484 | 3/49/15/33 | 4.560 |
| sf | 27 | 1.62 | 1 | 0.150 | 2.188 | 0.82 | 1.50 | 4.658 | 3/47/18/32 | 4.731 |
| sf | 27 | 1.8 | 0 | 0.150 | 1.855 | 0.507 | 1.50 | 4.012 | 4/46/13/37 | 3.952 |
| sf | 27 | 1.8 | 1 | 0.150 | 1.858 | 0.705 | 1.50 | 4.213 | 4/44/17/36 | 4.160 |
| sf | 27 | 1.98 | 0 | 0.150 | 1.642 | 0.415 | 1.50 | 3.706 | 4/44/11/40 | 3.607 |
| sf | 27 | 1.98 | 1 | 0.150 | 1.645 | 0.592 | 1.50 | 3.887 | 4/42/15/39 | 3.790 |
| fs | 27 | 1.62 | 0 | 0.150 | 2.123 | 0.634 | 1.50 | 4.407 | 3/48/14/34 | 4.522 |
| fs | 27 | 1.62 | 1 | 0.150 | 2.12 | 0.946 | 1.50 | 4.716 | 3/45/20/32 | 5.070 |
| fs | 27 | 1.8 | 0 | 0.150 | 1.815 | 0.509 | 1.50 | 3.974 | 4/46/13/38 | 3.995 |
| fs | 27 | 1.8 | 1 | 0.150 | 1.813 | 0.744 | 1.50 | 4.207 | 4/43/18/36 | 4.316 |
| fs | 27 | 1.98 | 0 | 0.150 | 1.612 | 0.425 | 1.50 | 3.687 | 4/44/12/41 | 3.677 |
| fs | 27 | 1.98 | 1 | 0.150 | 1.611 | 0.604 | 1.50 | 3.866 | 4/42/16/39 | 3.902 |
| tt | 85 | 1.62 | 0 | 0.150 | 2.115 | 0.642 | 1.50 | 4.407 | 3/48/15/34 | 4.431 |
| tt | 85 | 1.62 | 1 | 0.150 | 2.118 | 0.839 | 1.50 | 4.607 | 3/46/18/33 | 4.752 |
| tt | 85 | 1.8 | 0 | 0.150 | 1.837 | 0.521 | 1.50 | 4.008 | 4/46/13/37 | 3.970 |
| tt | 85 | 1.8 | 1 | 0.150 | 1.84 | 0.702 | 1.50 | 4.191 | 4/44/17/36 | 4.203 |
| tt | 85 | 1.98 | 0 | 0.150 | 1.653 | 0.438 | 1.50 | 3.741 | 4/44/12/40 | 3.687 |
| tt | 85 | 1.98 | 1 | 0.150 | 1.655 | 0.592 | 1.50 | 3.897 | 4/42/15/38 | 3.871 |
| ss | 85 | 1.62 | 0 | 0.150 | 2.704 | 0.718 | 1.50 | 5.071 | 3/53/14/30 | 5.153 |
| ss | 85 | 1.62 | 1 | 0.150 | 2.703 | 0.898 | 1.50 | 5.251 | 3/51/17/29 | 5.687 |
| ss | 85 | 1.8 | 0 | 0.150 | 2.318 | 0.579 | 1.50 | 4.547 | 3/51/13/33 | 4.531 |
| ss | 85 | 1.8 | 1 | 0.150 | 2.32 | 0.763 | 1.50 | 4.733 | 3/49/16/32 | 4.878 |
| ss | 85 | 1.98 | 0 | 0.150 | 2.054 | 0.488 | 1.50 | 4.193 | 4/49/12/36 | 4.147 |
| ss | 85 | 1.98 | 1 | 0.150 | 2.057 | 0.654 | 1.50 | 4.360 | 3/47/15/34 | 4.400 |
| ff | 85 | 1.62 | 0 | 0.150 | 1.698 | 0.579 | 1.50 | 3.927 | 4/43/15/38 | 3.947 |
| ff | 85 | 1.62 | 1 | 0.150 | 1.7 | 0.764 | 1.50 | 4.114 | 4/41/19/36 | 4.142 |
| ff | 85 | 1.8 | 0 | 0.150 | 1.498 | 0.468 | 1.50 | 3.617 | 4/41/13/41 | 3.588 |
| ff | 85 | 1.8 | 1 | 0.150 | 1.5 | 0.629 | 1.50 | 3.779 | 4/40/17/40 | 3.753 |
| ff | 85 | 1.98 | 0 | 0.150 | 1.366 | 0.394 | 1.50 | 3.410 | 4/40/12/44 | 3.368 |
| ff | 85 | 1.98 | 1 | 0.150 | 1.368 | 0.532 | 1.50 | 3.550 | 4/39/15/42 | 3.512 |
| sf | 85 | 1.62 | 0 | 0.150 | 2.157 | 0.655 | 1.50 | 4.462 | 3/48/15/34 | 4.563 |
| sf | 85 | 1.62 | 1 | 0.150 | 2.162 | 0.8 | 1.50 | 4.612 | 3/47/17/33 | 4.651 |
| sf | 85 | 1.8 | 0 | 0.150 | 1.865 | 0.523 | 1.50 | 4.038 | 4/46/13/37 | 3.995 |
| sf | 85 | 1.8 | 1 | 0.150 | 1.87 | 0.685 | 1.50 | 4.205 | 4/44/16/36 | 4.149 |
| sf | 85 | 1.98 | 0 | 0.150 | 1.673 | 0.435 | 1.50 | 3.758 | 4/45/12/40 | 3.677 |
| sf | 85 | 1.98 | 1 | 0.150 | 1.677 | 0.584 | 1.50 | 3.911 | 4/43/15/38 | 3.828 |
| fs | 85 | 1.62 | 0 | 0.150 | 2.143 | 0.65 | 1.50 | 4.443 | 3/48/15/34 | 4.525 |
| fs | 85 | 1.62 | 1 | 0.150 | 2.141 | 0.887 | 1.50 | 4.678 | 3/46/19/32 | 4.952 |
| fs | 85 | 1.8 | 0 | 0.150 | 1.858 | 0.531 | 1.50 | 4.039 | 4/46/13/37 | 4.057 |
| fs | 85 | 1.8 | 1 | 0.150 | 1.856 | 0.722 | 1.50 | 4.229 | 4/44/17/35 | 4.364 |
| fs | 85 | 1.98 | 0 | 0.150 | 1.67 | 0.449 | 1.50 | 3.769 | 4/44/12/40 | 3.768 |
| fs | 85 | 1.98 | 1 | 0.150 | 1.669 | 0.604 | 1.50 | 3.923 | 4/43/15/38 | 4.012 |

- **Worst read cycle 5.279 ns** (ss 27 C 1.62 V, '1': t_wl 0.15 / t_dev 2.68 / t_sa 0.95 / t_pre 1.50 ns = 3 / 51 /
  18 / 28 %); 5.251 ns at ss 85 C 1.62 V (the goal of 3 ns there: missed); best 3.507 ns (ff 27 C 1.98 V). Schematic
  blocks: 5.926 ns (same read). Limit 10 ns: pass with 4.7 ns to spare. Over all 60 reads the replica delay is
  38-53 % of the read cycle, the precharge 28-45 %, the latch 11-20 % (0.37-0.95 ns), the word line 3-4 %.
- **Energy per read: worst 13.03 pJ** (ff 27 C 1.98 V) extracted, 17.24 pJ schematic blocks (same condition); least
  least per-condition worst 5.28 pJ (ss 85 C 1.62 V; the least single read 4.61 pJ, ss 85 C 1.62 V '0'). By supply (extracted, every read, both states, over corners and temperatures): 4.6-7.5 pJ at 1.62 V, 6.5-10.1 pJ at 1.8 V, 8.5-13.0 pJ at 1.98 V; E / VDD^2 =
  1.8-3.3 pF, far more than the charge of three bit lines: mostly static current while the word lines are low (below).
  The schematic blocks draw 1.20-1.40x the extracted figure.

**Where the energy goes** (a copy of the extracted-block deck with the VDD charge split into windows and the bench's
ideal control sources' energy added, build/ only; cycle 1 = PC release at 0.2 ns, RWL low 0.35-7 ns, restore and
precharge 7.1-8.5 ns):

| condition | state | E/read (pJ) | idle + PC release (0-0.3 ns) | RWL -> SAE | SAE -> RWL rise (7 ns) | restore + precharge (7-8.5 ns) | control drivers (PC, PCB, EQ(B), WREF, RWLs) |
|---|---|---|---|---|---|---|---|
| sf 27 C 1.62 V | '0' | 6.03 | 1 % | 21 % | 43 % | 36 % | 0.12 pJ |
| sf 27 C 1.62 V | '1' | 7.24 | 1 % | 22 % | 51 % | 27 % | 0.05 pJ |
| tt 27 C 1.8 V | '0' | 7.54 | 1 % | 17 % | 42 % | 41 % | 0.11 pJ |
| tt 27 C 1.8 V | '1' | 9.04 | 1 % | 17 % | 50 % | 32 % | 0.06 pJ |
| sf 27 C 1.98 V | '0' | 10.53 | 1 % | 17 % | 45 % | 37 % | 0.16 pJ |
| sf 27 C 1.98 V | '1' | 12.80 | 1 % | 17 % | 54 % | 29 % | 0.09 pJ |

(The EQ source's own term failed to measure in this copy; EQ drives gates only, like EQB, 0.009 pJ.)
**42-54 % of the energy per read is drawn after the sense enable, while the read word lines stay low to the bench's
fixed 7 ns**: once a line has fallen below (stored level - Vt) of the unselected cells (RWL at VDD), they source
current into it against the cell, reference or replica that pulls it down, a static current of ~0.3-0.6 mA through
the three lines (e.g. 2.26 pC in 4.5 ns at sf 1.62 V, '1'). The energy figure is therefore that of a 7 ns word
line, not of the 3.9-5.3 ns read cycle measured: closing the word lines when the latch has decided (SAE + t_sa, i.e.
at 2.5-3.6 ns instead of 7 ns) would save most of that share (estimate from the windows; not simulated). Restoring
the three lines and the latch inputs from their discharged levels is 27-41 %. The bench's ideal control drivers add
0.05-0.16 pJ (1-2 %). The schematic blocks draw 20-40 % more than the extracted ones, probably through the replica line (the
schematic bench's replica column holds 15 '0's at 0.8 V that clamp RBL_rep; the extracted rp_rep's '0' cells are
written from VSS and stay below that; not isolated).

### 7.6 Cold read, -40 C, with the final kick capacitor (item 5)

The full set of `make read-path-cold` (tt ss ff sf fs x VDD 1.62 / 1.98 V x the two held states, extracted column and
SA, schematic blocks) and its extracted-block equivalent, run together as `rp_ext.tcl -temps -40 -vdds "1.62 1.98"`
per corner (the blk decks are byte-for-byte the decks `make read-path-cold` writes: same rp_deck.tcl arguments).
"Losing output max" = the highest level the wrong latch output reaches in the evaluated cycle (a read counts as
failed above VDD/2 = 0.81 / 0.99 V):

| corner | VDD | '0' right ext / sch | '0' margin ext (mV) | sch | '1' right ext / sch | '1' margin ext (mV) | sch | losing output max ext / sch (V) | read_cycle ext (ns) | sch | lines at SAE ext: '0'-ref / ref-'1' (mV) | energy/read ext (pJ) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.62 | yes / yes | 328.2 | 204.5 | yes / yes | 299.1 | 476.8 | 0.015 / 0.012 | 4.666 | 5.020 | 490 / 239 | 6.84 |
| tt | 1.98 | yes / yes | 399.0 | 244.6 | yes / yes | 303.3 | 493.3 | 0.019 / 0.017 | 3.803 | 3.781 | 632 / 92 | 12.50 |
| ss | 1.62 | yes / yes | 358.7 | 263.6 | yes / yes | 305.3 | 506.3 | 0.577 / 0.013 | 5.306 | 6.185 | 517 / 339 | 5.55 |
| ss | 1.98 | yes / yes | 439.2 | 295.8 | yes / yes | 356.9 | 540.6 | 0.020 / 0.018 | 4.227 | 4.316 | 649 / 174 | 10.84 |
| ff | 1.62 | yes / yes | 283.6 | 148.5 | yes / yes | 294.9 | 462.4 | 0.015 / 0.011 | 4.133 | 4.258 | 447 / 160 | 8.04 |
| ff | 1.98 | yes / yes | 337.9 | 192.5 | yes / yes | 244.9 | 428.8 | 0.018 / 0.016 | 3.455 | 3.403 | 613 / 36 | 14.13 |
| sf | 1.62 | yes / yes | 227.5 | 66.6 | yes / yes | 298.0 | 390.2 | 0.013 / 0.009 | 4.694 | 4.706 | 368 / 188 | 7.54 |
| sf | 1.98 | yes / yes | 351.7 | 179.7 | yes / yes | 185.6 | 355.8 | 0.017 / 0.014 | 3.859 | 3.759 | 641 / -77 | 13.58 |
| fs | 1.62 | yes / yes | 342.6 | 247.1 | yes / yes | 304.3 | 580.2 | 0.018 / 0.015 | 4.763 | 5.371 | 482 / 327 | 6.02 |
| fs | 1.98 | yes / yes | 405.4 | 264.9 | yes / yes | 393.8 | 620.3 | 0.022 / 0.019 | 3.796 | 3.848 | 584 / 253 | 11.38 |

- **20/20 right with the extracted blocks and 20/20 with the schematic blocks** (session 5, NMOS precharge: the weak
  '0' failed at 1.62 V at tt/ss/sf/fs). Smallest margin at the latch: **185.6 mV extracted** (sf 1.98 V, '1'), 66.6 mV
  with the schematic blocks (sf 1.62 V, '0'). Worst read cycle 5.306 ns (ss 1.62 V) extracted, 6.185 ns schematic
  blocks. Energy per read at -40 C: 5.6-14.1 pJ (worst ff 1.98 V).
- **The final kick capacitor (0.84/0.15) holds the losing output down**: at most **0.577 V at ss 1.62 V** (VDD/2 =
  0.81 V; 1.07 V with session 6's 2/1 capacitor, a failed read), <= 0.022 V everywhere else. 0.577 V is still 71 % of
  the way to the failure threshold at that one condition: the ss latch at 1.62 V is slow to regenerate from the high
  input common mode.
- **The reference crosses the '1' line at cold, high VDD**: at SAE the '1' line is **77 mV ABOVE RBL_ref at sf -40 C 1.98
  V** (the lines say '0'), and only 36 mV below it at ff -40 C 1.98 V; the latch still reads the '1' right with 185.6 /
  244.9 mV because the isolated inputs lag the falling reference. The '0' side is wide (>= 368 mV). At -40 C the
  unselected fresh '1's clamp the '1' line higher and the reference (at the 27/85 C centring) does not follow: this is
  the 27 C sf 1.98 V thin spot of 7.3 (6 mV) carried further by the cold. See 7.3b for the read under mismatch.

### 7.7 Open problems and what is left (session 7)

* **Late sense point for the '1' at sf / high VDD / cold** (7.3, 7.3b, 7.6): the read is right in every run and every
  mismatch draw, but on the lines the '1' is at (27 C) or past (-40 C) the reference at SAE. Candidates, not done:
  an earlier SAE (smaller replica load CREP, or two replica cells), a reference that follows the clamp with VDD; each
  needs the rp_* sign-off and this whole set re-run.
* **Losing-output glitch 0.577 V at ss -40 C 1.62 V** (limit VDD/2 = 0.81 V; 7.6).
* **Energy per read** is that of the bench's fixed 7 ns word line; a controller that closes the word lines at the
  latch decision would cut the 42-54 % drawn after SAE (estimate, not simulated). The precharge phase (1.5 ns, 28-45 %
  of the read cycle) is the bench's given TPRE, validated by the evaluated read, not a measured minimum.
* Goal 3 ns at ss 85 C 1.62 V: 5.251 ns (the replica delay, 2.70 ns, is half of it).
* Not re-run in session 7: the planted fault rp_sae_short and the CI short form figures (t_93 unchanged); the
  reference MC at other supplies / temperatures (27 C 1.8 V only); the margin over time at other corners or seeds
  (one seed: the worst retention cell); the full-read MC (7.3b) ran 12 and 8 seeds at two conditions only; rp_mc_read.tcl
  writes the deck (`-deck build/rp/ext_bench/ext/rcx_sf/deck.spice -temp 27 -vdd 1.98 -data 1 -n 12`), it is not a make target.
* Commands of this session (2 ngspice at a time, cores 2-7): `make read-path-time` (HOLD/TIMES as the new defaults) and
  its refinement `KINDS=ext HOLD=120 TIMES="100 104 108 112 116" rp_margin_time.sh`; `rp_mc.tcl` per corner with
  the `read-path-mc` arguments; `rp_ext.tcl` per corner with the `rp-ext-bench` arguments and with `-temps -40 -vdds
  "1.62 1.98"` for the cold set. Wall time on the loaded machine (load 10-20): margin over time 36 min (64 reads + the
  500 us retention transient), refinement 17 min, reference MC ~5 min per corner (4 paths x 40 seeds), extracted-block
  set ~14 min per corner (blk 4-5 min + ext 9-10 min, one process), cold set ~6 min per corner. These runs predate
  benches/spiceinit.tcl (merged from main afterwards): their .spiceinit was the kit's spinit without `num_threads=1`,
  so each ngspice may have run a second OpenMP thread; the figures do not depend on it, the wall times may.


## Session 6 (2026-12-16): the precharge is a PMOS to VDD (the current circuit; its figures are re-measured in Session 7)

**Why the read failed (measured).** The read window that any reference and latch can use is bounded by the
bit lines themselves: W(t) = min over the '0' states of V(RBL) - max over the '1' states of V(RBL), t after the
read word line. Screened on the extracted 16-row column with the schematic blocks (`build/exp_rp`, a copy of the
deck generator; states '0' 0.9 V and aged min(1.2, VDD-0.6) V over a 0.8 V background, '1' VDD and aged VDD-0.3 V
over fresh '1's at VDD+0.25 V; 27 C), the best W over t per corner:

| precharge / RWL low | tt 1.62 | ss 1.62 | ff 1.62 | sf 1.62 | fs 1.62 | tt 1.98 | ss 1.98 | sf 1.98 | fs 1.98 |
|---|---|---|---|---|---|---|---|---|---|
| A: NMOS W 4 (VDD - Vtn), RWL 0 V (session 5) | 68 mV | 67 | 42 | **24** | 80 | 141 | 160 | 94 | 224 |
| B: PMOS W 4 to VDD, RWL 0 V | 486 | 672 | 405 | **328** | 708 | 478 | 562 | 344 | 759 |
| C: NMOS, RWL low 0.3 V | 38 | -34 | 80 | 89 | -51 | 299 | 235 | 282 | 246 |
| D: PMOS, RWL low 0.3 V | 647 | 431 | 610 | 557 | 340 | 802 | 870 | 547 | 927 |

With the NMOS precharge the line starts at VDD - Vtn(body) (1.03 V at ss 1.62 V), which is already at the level
where the 15 unselected fresh '1' cells (SN = VDD + 0.25 V, RWL = VDD) start to source current into it: a '1' line
stops at 0.86 V (ss 1.62 V) while the '0' line keeps falling under the weak '0''s own read current (Vgs 0.9 V on
an lvt device): the window peaks at 24-80 mV at 1.62 V within about 1 ns and then closes, and at 1.98 V the aged
'0' line crosses below the clamped '1' line after 2 ns (W < 0). No reference position and no latch can read that
with margin over corners; the session-5 read was right only through the isolated latch inputs' lag. From VDD
the '1' line has 0.7-0.8 V to fall before the clamp, the '0' line stays within ~0.1 V: W is 330-760 mV at
1-2.5 ns. Raising RWL's low level (C) cuts the '1' current more than it helps the '0' and is worse at 1.62 V.
Hand check: the clamp is SN(fresh '1') - Vt(lvt, Vsb ~1 V) ~ 1.87 - 0.65 = 1.2 V at VDD 1.62 V, above the NMOS
precharge level and 0.4 V below VDD.

**What "NMOS precharged RBL" means here.** The brief asks for "an NMOS precharged-RBL scheme": in the gain-cell
literature that names the read device and the bit-line state (an NMOS read transistor discharging a precharged
RBL, as in the seed thesis: "RWL go to 0 V while the RBL was pre-charged to Vdd"), not the precharge device. The
precharge device is therefore a pfet_01v8 (rp_pre, W 4 / L 0.15, gate PCB low = precharge) that brings RBL to
VDD; the read device stays the cell's nfet_01v8_lvt and RWL still falls to 0 V. Issue #9 item 1 asked to say what
level RBL precharges to and why: VDD, because it is the only level above the unselected '1' clamp at every
corner and supply.

**Sizes changed (session 6)**, each in `signoff/cellsets/read_path.tsv` = the generators' defaults = rp_blocks.spice:
rp_pre nfet_01v8 -> **pfet_01v8** W 4 / L 0.15, gate **PCB** (a new control phase, PC's complement, from the
controller like EQ/EQB); rp_ref equalizer pull-up **EQPW 1 -> 2** (SNref had fallen below the 0.9 V '0' at sf with
the lines now near VDD: the '0' read failed at sf 27 C 1.62 V with the schematic blocks); reference read
**L (RDL) 0.37 -> 0.45** (centred on the EXTRACTED lines: with L 0.37 the extracted reference, whose SNref sits
0.25-0.3 V above the schematic one, fell below the clamped '1' line at sf/ff 1.98 V, by 124 mV at sf 27 C 1.98 V,
and the '1' was read right only through the isolated inputs' lag; L 0.45 and 0.55 were screened at sf ff ss x
27 C x 1.62/1.98 V: 0.55 lost a '0' decision at ss 1.62 V). Everything else is the session-5 circuit.
`rp_ext.tcl` now connects the extracted blocks by port NAME (the PMOS rp_pre, an n-tap-less p row, extracts with
its guard-ring VSS as the first port; the positional instance shorted RBL to VSS); the session-5 NMOS rp_pre
extracted as RBL PC VDD VSS, so those figures were not affected.

**Results, extracted blocks** (`make rp-ext-bench`: every rp_* block extracted C + R, the extracted column and
sense amplifier; tt ss ff sf fs x 27/85 C x 1.62/1.8/1.98 V x the two held states, 60 reads; the schematic blocks
on the same extracted column beside; build/measured/read_path_ext.tsv). Final sizes (reference L 0.45, rp_iso
kick capacitor 0.84/0.15, see "Cold read" below for the losing-output glitch it removes):

| corner | T (C) | read_margin ext (mV) | sch blocks | read_cycle ext (ns) | sch blocks |
|---|---|---|---|---|---|
| tt | 27 | 297.0 | 166.2 | 4.642 | 4.871 |
| ss | 27 | 335.7 | 230.4 | 5.279 | 5.926 |
| ff | 27 | 244.7 | 117.0 | 4.132 | 4.189 |
| sf | 27 | **188.3** | 62.4 | 4.658 | 4.731 |
| fs | 27 | 313.2 | 205.8 | 4.716 | 5.070 |
| tt | 85 | 261.9 | 133.3 | 4.607 | 4.752 |
| ss | 85 | 300.4 | 191.1 | 5.251 | 5.686 |
| ff | 85 | 224.8 | 92.6 | 4.114 | 4.142 |
| sf | 85 | 198.2 | 44.3 | 4.612 | 4.651 |
| fs | 85 | 283.1 | 179.8 | 4.678 | 4.952 |

With the session-6 kick capacitor still at 2/1 (the first full run): read_margin >= 172.6 mV (sf 85 C 1.62 V '0'),
read_cycle <= 5.19 ns, 60/60 right, but the losing output glitched to 0.808 V at ss 27 C 1.62 V (below).

- **Every read right with the extracted blocks, 60/60**; read_margin >= 188.3 mV (sf 27 C 1.98 V, the '1';
  limit 50 mV), read_cycle <= 5.28 ns (ss 27 C 1.62 V; limit 10 ns). Session 5: '1' reads wrong or undecided.
  The losing output stays below 0.29 V everywhere (ss 27 C 1.62 V '0'; VDD/2 = 0.81 V).
- On the **lines themselves** (not only at the latch) the answer has the right sign everywhere, but not with
  margin everywhere: at SAE the '0' line is >= 302 mV above RBL_ref (sf 85 C 1.62 V); the '1' line is below it by
  only 6 mV at sf 27 C 1.98 V (62 mV at sf 27 C 1.8 V), where the unselected fresh '1's clamp it highest; the
  latch still sees 188 mV there (the isolated inputs follow the falling reference with a lag). The reference is
  therefore still slightly fast for the '1' at sf and high VDD: the next knob is a slightly longer reference L or
  an earlier SAE (shorter replica delay), both of which the '0' (>= 302 mV on the lines) can afford.
- The schematic blocks (printed beside, not held) read every bit right too, but the '0' keeps only 35.2 mV at
  sf 85 C 1.62 V: their reference storage node sits 0.25-0.3 V lower than the extracted one (no coupling of the
  real cell's layout), so RBL_ref falls slower; the blocks are centred on their extraction, as the WWL level
  shifter is.
- Phases, worst read (ss 27 C 1.62 V, '1'): t_wl 0.15, t_dev 2.74 (the replica line must fall from VDD to the
  NOR's trip), t_sa 0.79, t_pre 1.50 ns. The latch now decides in 0.35-0.9 ns (session 5: up to 4.85 ns) because
  its input common mode stays near VDD. Goal 3 ns at ss 85 C 1.62 V: 5.19 ns, missed; the replica delay is the
  lever (a smaller replica load or two replica cells: the helper screen put the best common sensing instant at
  ~1.0 ns after RWL with min window 235 mV).
- Planted fault rp_sae_short (SAE from the replica word line): tt 85 C 1.62 V '0' margin 9.2 mV (< 50, caught);
  unfaulted 110.8 mV (schematic blocks, the CI form).
- Not re-run for the new circuit in this session: `make read-path` (the schematic-column tables below are of the
  session-4 NMOS circuit), the reference Monte Carlo, the margin over time, the -40 C read, the aged states as
  held rows (the helper screen shows the aged '0' at 1.2 V and aged '1' at VDD - 0.3 V close the LINE window at
  1.98 V after ~1.5 ns at ff/sf: the replica timing matters for them).

**Cold read, -40 C** (issue item 6; tt ss ff sf fs x 1.62/1.98 V x the two held states; build/reports/
read_path_cold.tsv with the schematic blocks, read_path_cold_ext.tsv with the extracted blocks, both on the
extracted column):
- schematic blocks: **20/20 right** (session 5, NMOS precharge: the weak '0' read wrong at 1.62 V at tt/ss/sf/fs);
  smallest margin 51.1 mV (sf 1.62 V '0').
- extracted blocks: every decision right, margins >= 188.7 mV (sf 1.62 V '0'), but **ss 1.62 V '0' is counted as a
  failed read: the losing output (QM) glitches to 1.07 V (> VDD/2) before the latch regenerates**. The same glitch
  is 0.808 V at ss 27 C 1.62 V (VDD/2 = 0.81 V: it passes the bench's criterion by 2 mV) and 0.646 V at ss 85 C; at
  every other condition the losing output stays below 0.1 V. Cause (reading of the waveforms' figures, not
  isolated by a separate run): with the lines near VDD the latch's input common mode is high (INP 1.76 V at SAE,
  lifted by the kick-compensation capacitors that session 4 added for the low NMOS-precharge common mode), so
  both output nodes fall together fast before the slow ss latch regenerates and both output inverters start to
  switch. Next step: smaller or no kick-compensation capacitor (rp_iso CHW), which the PMOS precharge no longer
  needs; not done in this session.
- at sf -40 C 1.98 V the '1' LINE is 20 mV above RBL_ref at SAE (the latch still sees 232 mV the right way,
  through the isolated inputs): the reference is centred on the 27/85 C lines; cold, the unselected fresh '1's
  clamp the line higher.

## [history: NMOS-precharge circuit] Session 5 (integration, branch read-int, 2026-12-16): one parameter set, the extracted blocks

**One version.** The block sizes of `rp_blocks.spice` are no longer a list in rp_deck.tcl: rp_deck fills every
`@NAME@` from `signoff/cellsets/read_path.tsv`, the rows the block layouts are generated and signed off from, and
each row equals its generator's defaults (`signoff/rp_oneset.tcl`, t_94). The default cells rp_sae / rp_iso / rp_ref
are the session-4 circuit (NOR reset, lvt TG W 8, kick caps to SAE); the variant cells are gone. Added placeholders:
I1RNW (XN1B), I3PW / I3NW (SAE inverter), so that every drawn size is a parameter.

**Reference read L: 0.37** (drawable; 0.375 is not, the cell is drawn in 0.01 um steps). Checked with the schematic
blocks on the extracted column, 27 C 1.62 V (the worst supply), 5 corners, the two stored states:

| RDL | worst '0' margin | worst '1' margin | all right |
|---|---|---|---|
| 0.38 | 49.9 mV (ss) | 80.5 mV (fs) | yes, but ss '0' < 50 mV |
| **0.37** | 53.3 mV (ss) | 75.7 mV (fs) | yes, all >= 50 mV |

**The extracted blocks do NOT read right yet (issue #9 item 2 open).** `make rp-ext-bench` (benches/read_path/rp_ext.tcl)
runs the same bench with every block extracted (C + R) beside the schematic blocks, both on the extracted column and
sense amplifier. At ss 27 C 1.62 V (eqnw 0.42, crepw 4, RDL 0.38; before the rp_iso track fix) the extracted blocks
gave '0' 52.9 mV but **no decision** and '1' -3.6 mV (wrong); at tt/ff/sf/fs 27 C 1.62 V every '1' read was wrong
(-4 to -23 mV) and the '0' right (86-157 mV). Traced one block at a time (the others extracted, one from rp_blocks.spice;
ss 27 C 1.62 V, build/rp/d_*):

| block left schematic | '0' margin | '1' margin | t_dev (ns) | SNREF at SAE (V) |
|---|---|---|---|---|
| none (all extracted) | 52.9 (no decision) | -3.6 (wrong) | 1.84 | 1.116 |
| rp_sae | 7.7 | 0.9 | 1.28 | 1.119 |
| rp_iso | 145.0 | 20.3 (no decision) | 1.67 | 1.094 |
| rp_ref | -19.9 (wrong) | 87.0 | 1.86 | 0.932 |
| all schematic (blk) | 49.9 | 97.0 | 1.48 | 0.909 |

Three layout effects, each large against the 50 mV:
1. **rp_ref**: SNREF 0.2 V higher than with the schematic reference (1.12 against 0.91 V): the real cell's coupling
   and the equalized node's layout; RBL_ref falls faster, which helps the '0' and costs the '1'.
2. **rp_iso**: the extracted input network shrinks the read window ('0' margin + '1' margin) from ~150-165 mV to
   ~50-65 mV. Part of it was an asymmetric coupling of ISO onto the latch inputs (INN-ISO 3.10 fF, INP-ISO 0.70 fF:
   ISO's track lay next to INN); **fixed**: the channel tracks are now RBL INP ISO INN RBLREF (INP-ISO 2.92, INN-ISO
   2.90 fF; INP-INN 3.6 -> 1.1 fF). The rest is the inputs' junction and wiring capacitance (~45 fF each, none in the
   schematic netlist), which makes the isolated inputs lag the lines: at SAE the lines differ by 0.3-0.4 V but the
   inputs by 50 mV (ss 27 C 1.62 V).
3. **rp_sae**: the extracted enable path is 0.36-0.56 ns slower at 1.62 V (N1 6.8 fF, N1A 4.4 fF of junction and
   wiring behind the 0.42 um series pfet): the lines develop longer, the input common mode falls, and at ss the
   latch does not resolve a '0' even with 50-90 mV at its inputs (the wrong output also rises).

Re-centring tried (each block re-generated and extracted, ss 27 C 1.62 V unless said; margins '0' / '1' in mV):
eqnw 0.5: 6.9 (no decision) / 51.4; eqnw 0.55: -23.3 / 91.0; eqnw 0.6: -119 / 230 (SNREF 0.75 V); eqnw 0.8: -160 / 299;
PREW 6: 51.5 (no decision) / 9.2; i1pw 0.7 / 1.0 / 1.0 + i2nw 2 (faster enable): 31 / 3, 27 / 5, 26 / 11 (no '0'
decision in all three); chw 3 + eqnw 0.5: -14 / 60; **eqnw 0.5 + crepw 8** (later enable): 53.0 (no decision) / 32.0, tt
105 / 22. The last was run in full (build/rp/ext_bench_eqn05, 5 corners x 27/85 C x 3 VDD, fs not finished): with the
extracted blocks **every '1' read above 1.62 V was wrong** (tt 27 C 1.8 V -35 mV, ff 85 C 1.8 V -88 mV; the '0' at
140-306 mV), and with the schematic blocks the CI short form's '1' fell to 22-42 mV at 85 C 1.62 V. Not adopted: the
branch keeps eqnw 0.42, crepw 4 (the session-4 circuit) with RDL 0.37 and the rp_iso track fix.

**What the numbers say**: the reference (a ratioed divider on E, written through the reference cell) tracks VDD more
steeply than the '1' cell's read current against the stored weak '0' (fixed at 0.9 V), so no single E serves
1.62 and 1.98 V once the extracted reference sits 0.2 V higher; and the window at 1.62 V ss is set by the input
network, not by the reference. Next steps (not done): a reference level that does not follow VDD (e.g. E from a
replica of the written weak '0': a reference cell written like a '0' cell and read through a read device of L
between the '0' and '1' currents), and an input network with less capacitance (TG W 4 with nf 2, kick caps moved
to the latch side) or sensing the lines directly with a PMOS-input latch at 1.62 V.

The rows `read_cycle` and `read_margin` in `build/reports/spec.tsv` now come from the extracted blocks
(`build/measured/read_path_ext.tsv`, `make rp-ext-bench`, schematic-block figure in column `schematic`); with the
current sizes they will FAIL (the '1' reads; no complete extracted-block run of the final sizes in this session, see
docs/read_path_layout.md for the screen). With the schematic blocks on the extracted column (RDL 0.37, 60 runs):
every read right, read_margin worst 53.3 mV (ss 27 C 1.62 V, '0'), read_cycle worst 7.77 ns (fs 27 C 1.62 V, '1').

## [history: NMOS-precharge circuit] Changes of session 4 (for the layout of the blocks: sizes and topology changed)

The 1.62 V '0' read failed on the extracted column because the latch inputs did not follow the lines: at VDD
1.62 V the lines sit near 1.0-1.1 V, where the 1/0.15 standard-Vt transmission gate is almost off (nfet: Vgs
~0.5 V with body effect; pfet: |Vgs| ~1.1 V against |Vtp| ~0.9-1.0 V at ss), the isolated inputs (~100 fF)
lagged the falling reference line by 50-150 mV, and the gates closed (N1) two gate delays before SAE. Also
SAE of the previous read fell only once the slow NMOS precharge brought RBL_rep back over the first inverter's
trip (8.3-8.9 ns, i.e. after the next read had started at some corners). Changes, all in `rp_blocks.spice`:

| block | change | why |
|---|---|---|
| rp_sae | first stage is a **NOR2(RBLREP, PC)** (new pfet XP1B W 2 in series, nfet XN1B W 0.42 in parallel; port PC added) | the precharge resets the whole enable path: SAE falls with PC |
| rp_sae | **ISO = NOT(N1)** (the old N2 node, inverter W 2/1), **SAE and ISOB = two inverters of ISO in parallel** (SAE 4/2, ISOB 2/1); the NOR2(N1, SAE) and its inverter are gone | the input gates close together with the rise of SAE (the nfet one gate delay before, the pfet with SAE), so the inputs follow the lines until the moment of sensing; they reopen at the reset (PC), during the precharge |
| rp_iso | TG nfet **nfet_01v8_lvt**, TG W 1 -> **8** (nfet and pfet) | conducts at the ~1 V line level at 1.62 V; 8x lower resistance: the input lag falls below the signal |
| rp_iso | the hold capacitor (nfet 4/1 gate to VSS) replaced by a **kick-compensation capacitor: nfet 2/1, gate on the input, source/drain on SAE** (port SAE added) | the latch's tail pulls the isolated inputs down through the pair's Cgs when it evaluates (0.3-0.4 V at 1.62 V): the slow latch (t_sa 3-5 ns). Coupled to SAE, the capacitor lifts both inputs while SAE rises (common mode; it stops coupling once SAE is above the input minus Vt) |
| rp_iso | input precharge W `IPREW` = 4 (unchanged, own placeholder now) | |
| rp_ref | reference read device L 0.5 -> **0.375** | re-centred for the new input timing (the '0' and '1' margins balanced at 27 C 1.62 V ss/fs) |

## [history, sizes updated for session 6 where marked] Architecture and sizes (session 4)

```
            PC                    PC                          PC
            |                     |                           |
   VDD -[nfet W4]- RBL    VDD -[nfet W4]- RBL_ref    VDD -[nfet W4]- RBL_rep --[CREP 4/3]
             |   column(16)      |  ref column (16, all '0')  |  replica column (16; row 5 '1', rest '0')
             |        rp_ref: 4 x eq -> E -[hvt write, WREF]- SNref -[lvt 0.42/0.375 read]- RWLr
             +--[pfet EQB: RBL<->RBL_ref<->RBL_rep]           +--NOR2(RBLREP, PC)--N1--inv--ISO--+--inv-- SAE
             |                   |                                                               +--inv-- ISOB
           [TG lvt-n/p W8, ISO/ISOB]  [TG]
             |  INP (+nfet precharge, +comp. cap to SAE)  | INN
             +------------ sa_strongarm (CLK = SAE) ---- QP ('0'), QM ('1')
```

| block | device | model | W / L (um) | placeholder | why |
|---|---|---|---|---|---|
| rp_pre (one per line) | precharge | **pfet_01v8** (session 6; was nfet_01v8) | 4 / 0.15 | PREW | PMOS precharge to VDD, gate PCB: above the unselected-'1' clamp (session 6) |
| rp_bleq | 2 equalizers | pfet_01v8 | 2 / 0.15 | BLEQW | the three lines start each read from one level whatever the previous read left |
| rp_eq x 4 | pull-up | pfet_01v8 | 1 / 0.5 | EQPW, EQPL | the seed thesis's equalizing circuit, duplicated four times (customer) |
| | pull-down | nfet_01v8 | 0.42 / 2 | EQNW, EQNL | |
| rp_ref | write | pfet_01v8_hvt | 0.42 / 0.25 | - | SNref written from E and released like a cell |
| | read | nfet_01v8_lvt | 0.42 / **0.375** | RDL | reference current a fixed fraction of a cell's at the same gate level; L re-centred |
| rp_sae | NOR2: RBLREP pfet / nfet | pfet/nfet_01v8 | 0.42 / 0.15, 1 / 0.15 | I1PW, I1PL, I1NW | trips near 0.6-0.7 V |
| | NOR2: PC pfet (series) / nfet (parallel) | pfet/nfet_01v8 | **2** / 0.15, **0.42** / 0.15 | I1RPW | reset of the path by the precharge |
| | ISO inverter | pfet/nfet_01v8 | **2 / 1** (W), L 0.15 | I2PW, I2NW | drives the TG nfet gates, the SAE and ISOB inverters |
| | SAE inverter | pfet/nfet_01v8 | 4 / 2 (W), L 0.15 | - | the latch's CLK |
| | ISOB inverter | pfet/nfet_01v8 | **2 / 1** (W), L 0.15 | I5PW, I5NW | the TG pfet gates, in parallel with SAE |
| | replica load CREP | nfet_01v8 gate | 4 / 3 | CREPW, CREPL | stands in for the latch side that RBL and RBL_ref carry |
| rp_iso x 2 | TG nfet | **nfet_01v8_lvt** | **8** / 0.15 | ISOW | see the changes above |
| | TG pfet | pfet_01v8 | **8** / 0.15 | ISOW | |
| | input precharge | nfet_01v8 | 4 / 0.15 | IPREW | restores the inputs the latch left near 0 V |
| | compensation cap (gate = input, S/D = SAE) | nfet_01v8 | **2 / 1** | CHW, CHL | replaces the hold capacitor to VSS (4/1) |
| sense amplifier | sa_strongarm | - | docs/sa.md | - | the signed-off cell, unchanged |

### Precharge level and why
**Superseded in session 6: the precharge is now a PMOS to VDD (section "Session 6" above, with the measured
reason). The text below describes the session 4-5 NMOS precharge.** With gate PC = VDD an NMOS can only source current: it charges RBL quickly to about VDD - Vtn(body) and then
only in subthreshold. The level a read starts from is therefore the level reached after the precharge phase
(1.5 ns here), not the DC level (which approaches VDD after a long idle). Unselected cells holding a '1'
(SN = VDD + 0.25 V after the write kick) pull RBL further up, towards SN - Vt(lvt), and the rising edge of the
previous row's RWL couples their storage nodes up so that RBL was seen above VDD (2.3 V at VDD 1.98 V).
The evaluated read starts from the level measured at the start of cycle 2 (columns `v0` of the ngspice output):
see the results.

## Bench and method

* Netlists: column `build/extract/gca_col16/gca_col16_rcx.spice` (rcx; resistors < 10 kOhm shorted, every
  capacitance kept, `benches/retention/prep_netlist.tcl`, which also makes its 16 storage nodes ports) or the
  schematic `build/work/gca_col16/gca_col16_sch.spice` (sch); three instances (read, reference, replica column).
  Sense amplifier: `sa_strongarm` extracted (C only, fingers merged as in the SA benches) or its schematic.
* **Two read cycles per run**: cycle 1 reads row 10 (a '1', VDD + 0.25 V), which discharges every line; TPRE =
  1.5 ns of precharge; cycle 2 reads row 5, the cell under test, and is evaluated. Each cycle: PC falls
  0.2-0.3 ns (cycle start t0 = 0.2 ns), the reference cell is released 0.2-0.3 ns, the equalizers turn off
  0.35-0.45 ns, RWL (selected row, reference, replica) falls 0.3-0.4 ns, rises at TR = 7 ns; PC, EQ and WREF
  restore 0.1-0.2 ns later. All edges 100 ps.
* **Stored states** (storage-node .ic, then floating): '0' at 0.9 V (the weak '0' the pfet writes, top of
  0.7-0.9 V) over a '0' background (0.8 V: nothing pulls RBL up, the worst '0'); '1' at VDD (the written level
  without the +0.25 V release kick, i.e. a '1' that has already lost the kick) over a background of fresh '1's
  (VDD + 0.25 V: the strongest pull-up of RBL by the unselected cells, the worst '1').
  Aged levels are covered by the margin-over-time bench (below), which reads the storage-node levels of the
  worst retention cell at each time since its write.
* Corners tt ss ff sf fs, 27 and 85 C, VDD 1.62 / 1.8 / 1.98 V (full form), one ngspice process per view and
  corner (models loaded once; `alterparam` + `reset` per condition and state).
* Figures per run: right decision (the right output crosses VDD/2 in cycle 2, the other stays below, and the
  latch was reset before cycle 2), the differential at the latch inputs at SAE (signed towards the right
  answer; **row `read_margin` >= 50 mV**: the brief's sa_resolve row has the sense amplifier resolve a 50 mV
  difference and its 3-sigma offset is < 30 mV (8.6 mV measured, docs/sa.md), so 50 mV at the latch inputs at the
  moment of sensing is the limit held; the line difference itself is not what the latch sees), phases t_wl (t0 -> RWL at VDD/2), t_dev (RWL -> SAE: the
  replica delay), t_sa (SAE -> output at VDD/2), t_pre (TPRE, validated by the evaluated read), **read_cycle =
  t_wl + t_dev + t_sa + t_pre**, energy per read (VDD source charge x VDD over cycle 1: one '1' read + its
  precharge). A wrong read gives a censored read_cycle (">8.5", the simulated read window + TPRE), never the
  window number.

### Ideal elements (bench only)
VDD source; the control stimuli PC, EQ/EQB, WREF (its low level -0.3 V is the WWL level shifter's), RWL of the
read, reference and replica rows (voltage sources, 100 ps edges, no driver resistance); WWL held at VDD and WBL
at 0 V; the storage-node initial levels. Every block device is a kit transistor.

## [history: NMOS-precharge circuit] Results (full form, `make read-path`, 2026-12-16 session 4, main 88485ee cell)

Rows held (extracted) with the schematic figure beside; worst over VDD 1.62/1.8/1.98 V and the two stored states.

| corner | T (C) | read_cycle rcx (ns) | read_cycle sch | read_margin rcx (mV) | read_margin sch | worst VDD (margin) |
|---|---|---|---|---|---|---|
| tt | 27 | 5.67 | >8.5 | 82.4 | -351.2 | 1.62 |
| tt | 85 | 5.298 | >8.5 | 79.9 | -487.8 | 1.62 |
| ss | 27 | 6.505 | >8.5 | 51.6 | -439.8 | 1.62 |
| ss | 85 | 7.055 | >8.5 | 66.7 | -598.2 | 1.62 |
| ff | 27 | 4.295 | >8.5 | 111.3 | -242.9 | 1.62 |
| ff | 85 | 4.135 | >8.5 | 123.7 | -367.9 | 1.62 |
| sf | 27 | 4.462 | >8.5 | 69.0 | -145.3 | 1.62 |
| sf | 85 | 4.556 | >8.5 | 114.6 | -312.2 | 1.62 |
| fs | 27 | 7.651 | >8.5 | 78.4 | -465.7 | 1.62 |
| fs | 85 | 6.775 | >8.5 | 68.6 | -601.3 | 1.62 |

Per condition, worst of the two stored states (`build/reports/read_path.tsv`; read_cycle censored when a read was wrong):

| view | corner | T (C) | VDD | all right | min margin at latch (mV) | read_cycle (ns) | replica delay (ns) | energy/read (pJ) |
|---|---|---|---|---|---|---|---|---|
| rcx | ff | 27 | 1.62 | yes | 111.3 | 4.295 | 1.193 | 9.426 |
| rcx | fs | 27 | 1.62 | yes | 78.4 | 7.651 | 1.152 | 6.309 |
| rcx | sf | 27 | 1.62 | yes | 69.0 | 4.462 | 1.526 | 9.659 |
| rcx | ss | 27 | 1.62 | yes | 51.6 | 6.505 | 1.528 | 6.659 |
| rcx | tt | 27 | 1.62 | yes | 82.4 | 5.670 | 1.334 | 8.172 |
| rcx | ff | 85 | 1.62 | yes | 123.7 | 4.135 | 1.241 | 9.238 |
| rcx | fs | 85 | 1.62 | yes | 68.6 | 6.775 | 1.198 | 6.340 |
| rcx | sf | 85 | 1.62 | yes | 114.6 | 4.556 | 1.576 | 9.286 |
| rcx | ss | 85 | 1.62 | yes | 66.7 | 7.055 | 1.599 | 6.479 |
| rcx | tt | 85 | 1.62 | yes | 79.9 | 5.298 | 1.389 | 7.976 |
| rcx | ff | 27 | 1.8 | yes | 127.7 | 3.577 | 1.137 | 13.001 |
| rcx | fs | 27 | 1.8 | yes | 124.8 | 4.986 | 1.132 | 9.187 |
| rcx | sf | 27 | 1.8 | yes | 130.7 | 3.949 | 1.418 | 13.123 |
| rcx | ss | 27 | 1.8 | yes | 110.4 | 5.417 | 1.489 | 9.504 |
| rcx | tt | 27 | 1.8 | yes | 152.8 | 4.204 | 1.294 | 11.438 |
| rcx | ff | 85 | 1.8 | yes | 133.2 | 3.595 | 1.189 | 12.598 |
| rcx | fs | 85 | 1.8 | yes | 137.2 | 4.557 | 1.205 | 9.109 |
| rcx | sf | 85 | 1.8 | yes | 137.6 | 3.958 | 1.463 | 12.501 |
| rcx | ss | 85 | 1.8 | yes | 117.8 | 5.080 | 1.566 | 9.152 |
| rcx | tt | 85 | 1.8 | yes | 158.2 | 4.108 | 1.354 | 11.023 |
| rcx | ff | 27 | 1.98 | yes | 138.5 | 3.288 | 1.090 | 17.072 |
| rcx | fs | 27 | 1.98 | yes | 157.1 | 3.791 | 1.149 | 12.628 |
| rcx | sf | 27 | 1.98 | yes | 142.7 | 3.588 | 1.323 | 17.019 |
| rcx | ss | 27 | 1.98 | yes | 180.2 | 4.229 | 1.453 | 12.773 |
| rcx | tt | 27 | 1.98 | yes | 161.9 | 3.642 | 1.243 | 15.107 |
| rcx | ff | 85 | 1.98 | yes | 141.0 | 3.352 | 1.151 | 16.444 |
| rcx | fs | 85 | 1.98 | yes | 160.5 | 3.788 | 1.234 | 12.332 |
| rcx | sf | 85 | 1.98 | yes | 142.9 | 3.642 | 1.384 | 16.152 |
| rcx | ss | 85 | 1.98 | yes | 190.2 | 4.212 | 1.539 | 12.176 |
| rcx | tt | 85 | 1.98 | yes | 164.1 | 3.685 | 1.312 | 14.452 |
| sch | ff | 27 | 1.62 | **no** | -242.9 | >8.50 | 2.291 | 3.936 |
| sch | fs | 27 | 1.62 | **no** | -465.7 | >8.50 | 2.353 | 2.022 |
| sch | sf | 27 | 1.62 | **no** | -76.5 | >8.50 | 2.842 | 4.239 |
| sch | ss | 27 | 1.62 | **no** | -428.8 | >8.50 | 3.095 | 2.329 |
| sch | tt | 27 | 1.62 | **no** | -351.2 | >8.50 | 2.607 | 3.150 |
| sch | ff | 85 | 1.62 | **no** | -367.9 | >8.50 | 2.439 | 3.013 |
| sch | fs | 85 | 1.62 | **no** | -601.3 | >8.50 | 2.705 | 1.411 |
| sch | sf | 85 | 1.62 | **no** | -312.2 | >8.50 | 2.827 | 3.879 |
| sch | ss | 85 | 1.62 | **no** | -598.2 | >8.50 | 3.307 | 2.134 |
| sch | tt | 85 | 1.62 | **no** | -487.8 | >8.50 | 2.766 | 2.625 |
| sch | ff | 27 | 1.8 | **no** | -155.7 | >8.50 | 2.029 | 6.245 |
| sch | fs | 27 | 1.8 | **no** | -420.5 | >8.50 | 2.316 | 3.522 |
| sch | sf | 27 | 1.8 | **no** | -145.3 | >8.50 | 2.351 | 6.130 |
| sch | ss | 27 | 1.8 | **no** | -439.8 | >8.50 | 2.807 | 3.784 |
| sch | tt | 27 | 1.8 | **no** | -276.3 | >8.50 | 2.303 | 4.906 |
| sch | ff | 85 | 1.8 | **no** | -260.7 | >8.50 | 2.162 | 5.522 |
| sch | fs | 85 | 1.8 | **no** | -506.0 | >8.50 | 2.604 | 2.668 |
| sch | sf | 85 | 1.8 | **no** | -239.2 | >8.50 | 2.447 | 5.863 |
| sch | ss | 85 | 1.8 | **no** | -495.2 | >8.50 | 3.019 | 3.486 |
| sch | tt | 85 | 1.8 | **no** | -335.8 | >8.50 | 2.514 | 4.243 |
| sch | ff | 27 | 1.98 | **no** | -108.3 | >8.50 | 1.904 | 8.646 |
| sch | fs | 27 | 1.98 | **no** | -277.0 | >8.50 | 2.204 | 5.396 |
| sch | sf | 27 | 1.98 | **no** | -125.8 | >8.50 | 2.117 | 8.706 |
| sch | ss | 27 | 1.98 | **no** | -305.4 | >8.50 | 2.585 | 5.522 |
| sch | tt | 27 | 1.98 | **no** | -179.2 | >8.50 | 2.125 | 7.501 |
| sch | ff | 85 | 1.98 | **no** | -167.3 | >8.50 | 2.064 | 7.330 |
| sch | fs | 85 | 1.98 | **no** | -331.8 | >8.50 | 2.464 | 4.386 |
| sch | sf | 85 | 1.98 | **no** | -174.2 | >8.50 | 2.282 | 7.763 |
| sch | ss | 85 | 1.98 | **no** | -352.8 | >8.50 | 2.768 | 5.091 |
| sch | tt | 85 | 1.98 | **no** | -237.0 | >8.50 | 2.295 | 7.079 |

**Extracted: every read right at every corner, 27/85 C and VDD 1.62/1.8/1.98 V; read_margin >= 51.6 mV (ss 27 C
1.62 V, the weak '0'); read_cycle <= 7.65 ns (fs 27 C 1.62 V, the '1'): both rows pass.** The goal (3 ns at ss 85 C
1.62 V) is not met: 7.06 ns there (the '1' read: its latch decision takes 3.8 ns from a low input common mode).

Phases at the worst read (rcx, fs 27 C 1.62 V, '1'): t_wl 0.15 ns (2 %), t_dev 1.15 ns (15 %), t_sa 4.85 ns (63 %),
t_pre 1.50 ns (20 %) = 7.65 ns. At ss 85 C 1.62 V ('1'): 0.15 / 1.60 / 3.81 / 1.50 = 7.06 ns (2 / 23 / 54 / 21 %).
At tt 27 C 1.8 V ('1'): 0.15 / 1.29 / 1.26 / 1.50 = 4.20 ns. The latch decision at 1.62 V is the long phase: a '1'
leaves both inputs near 0.8-0.9 V, where the lvt input pair has little overdrive after the tail's kick.
Energy per read (VDD source over one '1' read and its precharge, cycle 1; includes the equalizers' static
current and the latch), extracted: 6.3-9.7 pJ at 1.62 V, 9.1-13.1 pJ at 1.8 V, 12.2-17.1 pJ at 1.98 V.

**Schematic view: every '1' read is wrong** (the '0' reads are right with 400-700 mV). This is the schematic
column, not the read path: its netlist has no source/drain areas and no wiring, so a storage node holds only the
two devices' gate/overlap capacitance, and the falling read word line couples a stored '1' (VDD) down to about
0.85-0.95 V (seen on the replica cell's node: 1.62 -> 0.94 V at the RWL edge, tt 27 C 1.62 V); the selected '1' is
then as weak as a '0' and cannot pull RBL below the level at which the unselected fresh '1's (not coupled: their
RWL stays high) hold it (~0.9-1.0 V), while RBL_ref, without wiring capacitance, falls to 0.1-0.3 V before the
(late, 2-2.8 ns) replica enable. The extracted column keeps the '1' (SN wiring and diffusion capacitance). The
schematic figures are printed beside the extracted ones and are not held (the rule: the extracted figure is held).
Earlier in this session, holding the replica cell at VDD through its write device (WWL tied low, WBL at VDD;
`colinst ... {5} {} {5} vdd` in rp_deck.tcl) moved the schematic replica delay to 0.7-0.95 ns, but the
schematic '1' reads stayed wrong (the cell under test is coupled down the same way), and the extracted '0' margin
fell to 32 mV at ss 27 C: not adopted.

## [history: NMOS-precharge circuit] Reference spread (Monte Carlo)

**Not re-run in session 4**: the figures below are from the previous revision (reference read L 0.5, the
unshielded cell); `make read-path-mc` regenerates them for the current blocks.

`rp_mc.tcl` (extracted column, the latch side as in the read bench, models CORNER_mm, seeds 1..N, never 0;
27 C, 1.8 V; one read from the idle state, sampled 2 ns after the word line). `build/reports/read_path_mc.tsv`;
N = 40 at tt and sf, N = 20 at ss and ff (time), fs not run.

| corner | equalizers | n | SNref mean (V) | SNref sigma (mV) | RBL_ref mean (V) | RBL_ref sigma (mV) |
|---|---|---|---|---|---|---|
| tt | 1 | 40 | 0.8765 | 7.24 | 1.2755 | 9.12 |
| tt | 2 | 40 | 0.8625 | 7.41 | 1.2939 | 9.06 |
| tt | 4 | 40 | 0.8561 | 8.16 | 1.3018 | 8.16 |
| ss | 1 | 20 | 0.9190 | 7.15 | 1.2541 | 7.55 |
| ss | 2 | 20 | 0.9022 | 5.60 | 1.2654 | 8.42 |
| ss | 4 | 20 | 0.8970 | 7.71 | 1.2734 | 7.76 |
| ff | 1 | 20 | 0.8366 | 7.71 | 1.3005 | 8.62 |
| ff | 2 | 20 | 0.8179 | 5.72 | 1.3180 | 8.97 |
| ff | 4 | 20 | 0.8116 | 7.63 | 1.3296 | 7.89 |
| sf | 1 | 40 | 0.8019 | 8.60 | 1.3301 | 11.15 |
| sf | 2 | 40 | 0.7908 | 7.59 | 1.3442 | 10.09 |
| sf | 4 | 40 | 0.7865 | 8.55 | 1.3490 | 7.95 |

**The duplication does not reduce the spread in this topology** (sigma of SNref 7-8 mV with 1, 2 and 4 units):
the equalizers set node E, and SNref is written from E through the reference cell's own write device, whose
release kick and pass level carry that device's mismatch; RBL_ref's sigma (8-11 mV) is dominated by the
reference read device. Four units reduce RBL_ref's sigma only at sf (11.2 -> 8.0 mV). The thesis's result
(4 units the best trade-off) assumed the equalizers drive the reference storage node directly; to get it here
the reference cell's write and read devices must be enlarged (or paralleled) too. More equalizers also move
the mean (E is loaded by more drains): 0.88 -> 0.86 V at tt.
Against the read window: the line difference at SAE is 0.1-0.3 V, so RBL_ref's 3-sigma (25-33 mV) is not
what limits the read; the latch-input tracking is (Open problems).

## [history: NMOS-precharge circuit] Read margin over time since the write (item 6)

`make read-path-time` (`benches/read_path/rp_margin_time.sh`): the retention bench of docs/retention.md, unchanged
(`prep_netlist.tcl`, `rd_deck.tcl`, `ret_deck.tcl`; active hold, neighbours written the adverse data continuously,
WWL at -0.24 V), on the extracted column of **this** cell (shielded, write L 0.19), at the worst retention condition
of Release 2 (fs, 85 C; seed 33, the worst of 40 at fs 85 C 1.98 V in docs/retention_seeds.tsv, for the previous
cell), VDD 1.62 and 1.98 V, maximum step 1 us, 100 us of hold. The worst-bias cells' storage nodes ('0' with WBL
at VDD, '1' with WBL at 0) are read at t = 0 ... 100 us after their own t0 and set as the selected cell's level in
the read bench (extracted column and sense amplifier, the full read path; '0' over a '0' background, '1' over
fresh '1's, as in the full form). Margin = differential at the latch inputs at SAE, signed towards the right
answer; the crossing with the sense amplifier's 3-sigma offset (8.6 mV, docs/sa.md) is the read-limited retention.

(The plot docs/read_path_time.png now shows the session-7 run, 7.1.)

| VDD | t (us) | SN '0' (V) | margin '0' (mV) | SN '1' (V) | margin '1' (mV) |
|---|---|---|---|---|---|
| 1.62 | 0 | 0.4969 | 118.4 | 1.8139 | 114.3 |
| 1.62 | 5 | 0.5753 | 118.3 | 1.6391 | 73.6 |
| 1.62 | 10 | 0.5902 | 118.4 | 1.6190 | 68.3 |
| 1.62 | 15 | 0.6049 | 118.3 | 1.6073 | 65.2 |
| 1.62 | 20 | 0.6196 | 118.2 | 1.5992 | 63.0 |
| 1.62 | 30 | 0.6488 | 118.2 | 1.5880 | 59.9 |
| 1.62 | 50 | 0.7061 | 118.2 | 1.5749 | 56.2 |
| 1.62 | 100 | 0.8438 | 117.9 | 1.5597 | 51.9 |
| 1.98 | 0 | 0.5583 | 161.2 | 2.1872 | 258.9 |
| 1.98 | 5 | 0.6560 | 161.2 | 1.9952 | 230.3 |
| 1.98 | 10 | 0.6728 | 161.2 | 1.9751 | 227.2 |
| 1.98 | 15 | 0.6894 | 161.2 | 1.9635 | 225.0 |
| 1.98 | 20 | 0.7059 | 161.6 | 1.9553 | 224.2 |
| 1.98 | 30 | 0.7386 | 161.1 | 1.9442 | 221.9 |
| 1.98 | 50 | 0.8027 | 161.1 | 1.9310 | 219.7 |
| 1.98 | 100 | 0.9563 | 159.2 | 1.9159 | 217.6 |

| VDD | read-limited retention '0' / '1' (us) | voltage retention of the same cells, this run ('0' / '1', us) | Release 2 figure (docs/retention.md) |
|---|---|---|---|
| 1.62 | >100 / >100 | 82.6 / >100 | previous cell 20.6 us (fs 85 C 1.62 V, worst of 40) |
| 1.98 | >100 / >100 | 67.7 / >100 | **shielded cell, L 0.19: 24.3 us** ('0', fs 85 C 1.98 V, worst of 40; '1': no crossing in 2000 us) |

Every read is right with >= 51.9 mV to 100 us, past the voltage-criterion retention of the same cell (67.7 us at
1.98 V): **the read does not limit retention at fs 85 C; the storage-node criterion does.** The '0' margin is flat
(118 / 161 mV): a '0' below ~0.85 V draws no read current the reference would notice. The '1' margin falls from
114 to 52 mV at 1.62 V (the '1' loses its release kick in the first 5 us, then droops slowly); it stays above the
50 mV line to 100 us, and far above the 8.6 mV offset, so its crossing is beyond the window (censored ">100").
Caveats: one seed. Seed 33 was the worst of 40 on the previous cell; on the shielded cell it holds its '0' for
67.7 us, while the worst of 40 (docs/retention.md, merged after this run) is 24.3 us, and that seed is not named
there. The conclusion does not depend on the seed's trajectory: a '0' fails its voltage criterion at V0w + 0.3 V
(about 0.85-0.86 V at fs 85 C), and the full form reads a 0.9 V '0' right with >= 68.6 mV at fs 85 C (>= 51.6 mV at
every corner), so every '0' is read right up to its voltage-criterion retention (read-device mismatch aside: the
reference Monte Carlo, not re-run, put RBL_ref's sigma at 8-11 mV). The '1' margin falls by ~0.09 mV/us at 100 us
(56.2 -> 51.9 mV from 50 to 100 us at 1.62 V): at that rate it reaches the 3-sigma offset after several hundred us,
far beyond the '0' retention that sets Tret. Also the background held at its fresh levels (conservative for the '1'), extracted view only.

## [history: NMOS-precharge circuit] Cold read, -40 C (`make read-path-cold`, extracted column and sense amplifier)

| corner | VDD | '0' (0.9 V) right | '0' margin (mV) | '1' right | '1' margin (mV) | read_cycle worst (ns) |
|---|---|---|---|---|---|---|
| tt | 1.62 | **no** | -37.6 | yes | 189.6 | >8.50 |
| ss | 1.62 | **no** | -92.0 | yes | 144.6 | >8.50 |
| ff | 1.62 | yes | 8.6 | yes | 234.7 | 4.056 |
| sf | 1.62 | **no** | -42.9 | yes | 211.2 | >8.50 |
| fs | 1.62 | **no** | -16.9 | yes | 103.5 | >8.50 |
| tt | 1.98 | yes | 150.7 | yes | 212.1 | 3.601 |
| ss | 1.98 | yes | 179.8 | yes | 173.9 | 4.246 |
| ff | 1.98 | yes | 125.6 | yes | 240.1 | 3.206 |
| sf | 1.98 | yes | 115.4 | yes | 211.5 | 3.487 |
| fs | 1.98 | yes | 145.1 | yes | 202.9 | 3.818 |

**The cold read fails at 1.62 V**: the weak '0' (0.9 V) is read as a '1' at tt, ss, sf and fs (-17 to -92 mV at
the latch), and keeps only 8.6 mV at ff; the '1' is right everywhere (104-235 mV). At 1.98 V every read is right with
>= 115 mV, read_cycle <= 4.25 ns. The line levels at SAE (build/reports/read_path_cold.tsv, '0' at 1.62 V) show
the reference falling too slowly at -40 C: RBL_ref is at or above RBL at tt (1.110 vs 1.067 V), sf (1.240 vs
1.122 V) and nearly equal at ss (0.910 vs 0.929 V) and ff (1.144 vs 1.146 V); at fs the lines are right (RBL 0.902,
RBL_ref 0.655 V) and the latch still decides wrong, so the input-side dynamics also fail there. Not fixed in this session (Open problems). Two
observations for the fix: a 0.9 V '0' is the top of the written band (at -40 C the pfet writes its '0' higher still,
so the cold read of a real '0' is not easier), and the brief's table asks 27/85 C, so this is outside the held rows
but is the failure the issue warns about.

## [history: NMOS-precharge circuit] Replica delay against VDD and corner

RWL at VDD/2 to SAE at VDD/2 (ns), the longer of the two states (build/reports/read_path.tsv):

| view | corner | T (C) | 1.62 V | 1.8 V | 1.98 V |
|---|---|---|---|---|---|
| rcx | tt | 27 | 1.334 | 1.294 | 1.243 |
| rcx | tt | 85 | 1.389 | 1.354 | 1.312 |
| rcx | ss | 27 | 1.528 | 1.489 | 1.453 |
| rcx | ss | 85 | 1.599 | 1.566 | 1.539 |
| rcx | ff | 27 | 1.193 | 1.137 | 1.090 |
| rcx | ff | 85 | 1.241 | 1.189 | 1.151 |
| rcx | sf | 27 | 1.526 | 1.418 | 1.323 |
| rcx | sf | 85 | 1.576 | 1.463 | 1.384 |
| rcx | fs | 27 | 1.152 | 1.132 | 1.149 |
| rcx | fs | 85 | 1.198 | 1.205 | 1.234 |
| sch | tt | 27 | 2.607 | 2.303 | 2.125 |
| sch | tt | 85 | 2.766 | 2.514 | 2.295 |
| sch | ss | 27 | 3.095 | 2.807 | 2.585 |
| sch | ss | 85 | 3.307 | 3.019 | 2.768 |
| sch | ff | 27 | 2.291 | 2.029 | 1.904 |
| sch | ff | 85 | 2.439 | 2.162 | 2.064 |
| sch | sf | 27 | 2.842 | 2.351 | 2.117 |
| sch | sf | 85 | 2.827 | 2.447 | 2.282 |
| sch | fs | 27 | 2.353 | 2.316 | 2.204 |
| sch | fs | 85 | 2.705 | 2.604 | 2.464 |

On the extracted column the delay is 1.1-1.6 ns and follows the cell current (ss/sf slowest, ff fastest), little
VDD (line, load and the NOR's trip scale with VDD). The schematic delay is 2-3 ns: its replica '1' is coupled down
by its own read word line (see Results). The differential available at the latch inputs at the moment of sensing
is the read_margin column of the tables above (51.6-160 mV extracted at 1.62 V; more at 1.8/1.98 V).

## Planted faults (figures of session 4, NMOS precharge; not re-run in session 7)

| fault | what | caught by |
|---|---|---|
| rp_sae_short | replica delay path cut short: the sense-enable path's input taken from the replica word line instead of the replica bit line (replica column and load bypassed; `rp_deck.tcl -fault sae_short`): SAE rises ~0.5 ns after the word line instead of ~1.3 ns | read_margin: the tt 85 C 1.62 V '0' read, 135.7 mV unfaulted, keeps 24.6 mV (< 50 mV; the read itself is still right). `signoff/faults_read_path.sh` (row of `make faults`, with the unfaulted control `rp_circuit_control`) and `tests/t_93_read_path.sh` |
| rep_cut | four replica rows fire instead of one (`-fault rep_cut`) | not caught: SAE 0.6 ns earlier leaves 84 / 131 mV at tt 85 C 1.62 V (kept as a bench option, not a planted fault) |

Not done here (item 10 of the issue, layout side): sense-pair device halved (docs/sa.md, t_92), guard ring removed
(layout check), reference-cell storage node shorted (LVS of the read-path layout, wt-read-layout).

## [history: NMOS-precharge circuit] CI short form (tests/t_93_read_path.sh, in `make test`)

Extracted column and sense amplifier, tt ss ff at 85 C 1.62 V, the two stored states (6 runs, in two lanes of one
ngspice each), then the planted fault (tt, the '0') in the second lane; no random draw (the reference Monte Carlo
is not in CI). Asserts per run: right read, read_margin >= 50 mV, read_cycle <= 10 ns; spec_check on the
read_cycle and read_margin rows (tt ss ff); the planted fault caught; three bad inputs refused with the value
named and nothing left behind. Result on 2026-12-16 (session 4, this machine at load ~20, JOBS=2): **all 24 checks PASS**, 1 min 23 s
(bench netlists already built); the planted fault leaves 24.6 mV. `signoff/faults_read_path.sh` (in `make faults`,
hence t_18): 40 s, both rows caught/clean.

## [history: NMOS-precharge circuit] Open problems (not done)

* **Schematic view reads every '1' wrong** (see Results): the schematic column has no storage-node diffusion or
  wiring capacitance, so the read word line's edge couples a stored '1' down to ~0.9 V. The fix belongs to the
  cell/column schematic (source/drain areas in the generated schematic, or an explicit SN wiring capacitor that
  LVS ignores), not to the read path; until then the schematic figures are printed beside, not held.
* **Goal 3 ns at ss 85 C 1.62 V** not met (7.06 ns): the latch decision of a '1' (both inputs near 0.85 V)
  takes 3.8 ns. Next: a higher input common mode (a larger kick-compensation capacitor speeds the latch, j2 in
  the session notes: t_sa 0.8-1.8 ns, but costs '0' margin unless the reference is re-centred), or a PMOS-input
  latch for the low common mode.
* **Margins lean on the input-node dynamics**: at 1.62 V the reference line is already below the '1' line's
  plateau at SAE at some corners (e.g. ss 27 C: RBL '1' 0.857 V, RBL_ref 0.662 V), and the '1' is read right
  because the isolated inputs lag the falling reference. The held figure is what the latch sees, but the
  design is tuned, not centred: a reference that settles instead of discharging (or earlier sensing with a
  faster replica) is the robust next step.
* **Cold read at 1.62 V** (above): the weak '0' fails at -40 C in tt/ss/sf/fs. Re-centring the reference over
  temperature (a reference read device whose current tracks the cell's at cold, e.g. a shorter L with a lower
  gate level) is the next step.
* Read test through the real path on the array (item 7), the reference Monte Carlo for the new sizes, the cold
  read on the schematic, CACE datasheet (item 9): not done in this session.
* The ref column, replica column and reference cell are assumed rewritten every cycle (levels set by .ic); the
  controller that does that is not designed. The replica variant that holds its cell at VDD through its own write
  device (no rewrite needed) exists in rp_deck.tcl but is not the default (see Results).

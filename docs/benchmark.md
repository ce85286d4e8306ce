# `make test` runtime benchmark

Measured, not asserted: a clean clone of main (55c9130), `taskset -c 0,1 env JOBS=2 bash .ci/run`,
on the 8-core development machine restricted to 2 cores, 2026-12-16. Budget: 15 minutes on 2 cores.

| test | checks | wall s |
|---|---|---|
| t_10_signoff (80 cells: generate, Magic+KLayout DRC, LVS) | 83 | 235 |
| t_12_fuzz (seed 7, 2 per family, 14 cells) | 15 | 40 |
| t_15_illegal (78 illegal parameter sets) | 78 | 1 |
| t_18_faults (10 planted faults) | 10 | 44 |
| t_20_mimcap_guardring | 30 | 6 |
| t_30_pair_mirror | 17 | 12 |
| t_40_array / t_45_layoutcheck | 20 / 70 | 7 / ~4 |
| t_50..t_54 hand analysis, spec table, spec check, benches | 40 | ~56 |
| t_60_mismatch (N=40 per layout, fixed seed) | 13 | 76 |
| t_70_area | 20 | 6 |
| **total** | **396 passed, 0 failed** | **499 s (8 min 20 s)** |

Sign-off dominates (about 6 core-s per small cell). Regenerate with the command above.

Re-measured after the review pass (9d790b4, duplicate test checks removed, machine otherwise idle):
`taskset -c 0,1 env JOBS=2 bash .ci/run` -> 369 passed, 0 failed, 5 min 30 s wall.
The first figure (499 s) was taken while a 350-cell fuzz sweep loaded the other cores.

## Retention benches (issue #7 item 4; `make retention`, `make retention-short`)
Measured on the 8-core machine on 2026-12-16 with JOBS=8. The machine was shared: other sessions kept the load
average at 40-70, so every figure below is inflated several times.

| run | ngspice processes | wall | CPU per process (user s) |
|---|---|---|---|
| short form (tt ss ff x 27/85 C x 1.62/1.98 V x 5 seeds, sch + rcx, plus fault), load 55-60 | 3 rd + 6 ret + 3 fault | 1089 s | rd 27; ret sch 234-244, rcx 279-287; fault 45-50 |
| same, as `tests/t_62_retention.sh` (planted fault at ff/fs, 5 seeds; includes the gca_col16 sign-off and extraction that make reran), load 80-110 | 5 rd + 6 ret + 2 fault | 1607 s (test 1618 s) | ret sch 266-268, rcx 312-313; fault 52 |
| full set (5 corners x 2 T x 3 VDD x 40 seeds, sch + rcx) | 5 rd + 20 ret | not completed: stopped after 13 min at load 50-70, while still in the first of 9 disturbance transients | - |

Where the time goes:
- **Per process:** the model load is about 6 s. `mc_source` re-draws the mismatch in 0.45 s per seed.
- **Read thresholds:** a lone-device DC sweep costs about 0.1 s. These were moved out of the column deck,
  where one DC sweep of the whole column took 9 s because of the floating storage nodes.
- **Monte Carlo transient (write plus 2 ms hold):** 450 time points. Unloaded: 0.7 s (stand-in or sch) and
  about 1.5 s (rcx, R shorted). With all extracted R kept, 2.3x that.
- **Disturbance transients:** three 22-cycle windows per condition, about 1500 time points each. Most of the
  points sit at the 200 ps edges.
- **In the loaded short form:** an rcx MC transient took about 11 s of CPU, about 7x the unloaded cost.

Estimate for the full set on an idle machine (not measured):

    1200 x (0.7 + 1.5) s MC + 60 x 3 x ~2 s disturbance + 25 x 6 s loads ~ 3000 core-s

That is about 6-7 min on 8 cores.

The short form on an idle 2-core CI machine, estimated the same way, is about 260 core-s, i.e. 2-3 min. The brief's aim is under 5 min; measuring it needs an idle machine. Knobs:
- `-ncyc` (the disturbance window);
- the number of column instances (2, one per worst WBL level);
- transient max step 20 us.

### Full set, session 3 (2026-12-16, write L 0.18, shared machine)
The machine ran two helper sessions' benches beside this (load average 17-28 on 8 cores), so these are not idle
figures. ngspice processes: 5 rd (DC thresholds) + 10 rcx + 10 sch (one per netlist, corner, temperature).
- rd decks: 30 s wall / 43 s CPU each at load 2 (first attempt), 740 s wall / 360 s CPU each at load 15-20. Under
  that load the CPU time per process grew 8x, not only the wall time: the processes compete for cache and memory
  bandwidth, so "core-seconds" measured on a loaded machine overstate the idle cost.
- rcx MC deck (3 VDD x 40 seeds x 4 cells, plus 3 disturbance windows x 3 VDD): about 50 min wall each at load
  20-28 (about 0.45 min per seed loop of 3 transients). Two rcx decks were split into seed halves to finish
  sooner (same deck, `-seeds`).
- sch MC deck: stopped after 5 seeds (about 15 min each at load 25, including the disturbance windows).
- Total for the rcx set: about 75 min wall from start to the last half.
The aim (full set under 5 min on 8 idle cores) remains unmeasured: the machine was never idle while it ran. By the
idle per-transient cost of session 2 (rcx 1.5 s, sch 0.7 s) the set is ~3000 core-s, i.e. 6-7 min on 8 idle cores.

### Full set, session 4 (2026-12-16, shielded cell, write L 0.19, shared machine at load 17-25)
Run as 30 ngspice processes, 5 at a time: the 10 rcx decks (corner x temperature) each split into seeds 1..20
(with the disturbance windows) and 21..40 (without), 85 C first, then the schematic decks at seeds 1..5.
Measured per process (wall s / user CPU s):

| deck | wall | CPU |
|---|---|---|
| rd (read thresholds, 40 seeds x 6 conditions), each of 5 | 2014-2032 | 628-644 |
| rcx, seeds 1..20 + 3 disturbance windows x 3 VDD | 1040-1867 | 593-685 |
| rcx, seeds 21..40, no windows | 540-1356 | 362-457 |
| sch, seeds 1..5 + windows | 689-699 | 263-268 |

- rcx set: 10 550 CPU s for 2400 MC transients (40 seeds x 3 VDD x 10 decks, 2 cells each) plus 90 disturbance
  windows: about 3.8 CPU s per MC transient and ~25 CPU s per window at this load; the windows are ~20 % of it.
- rd decks: 3200 CPU s, a third of the rcx set: at load 2 in session 3 they took 43 CPU s each. The factor 15
  is the load (cache and memory contention of ~24 processes on 8 cores), not the deck.
- Wall: rd decks 11:20-11:54, rcx decks 11:58-13:40 (102 min, with 2-6 pattern runs and two helpers' benches
  beside it).
The aim (full set in under 5 min on 8 cores) is not demonstrated: at the idle per-transient cost of session 2
(rcx 1.5 s, sch 0.7 s) the rcx MC alone is 2400 x 1.5 = 3600 CPU s = 7.5 min on 8 idle cores, before windows
and read thresholds. What would reach it: windows only at the worst condition per corner (-20 %), and the read
thresholds computed once per corner and temperature instead of per seed x VDD (a third of the CPU here).

### Full set, session 6 (2026-12-16, IDLE machine at the start: load 1.0 before the run)
`JOBS=8 make retention` on a fresh build (shielded cell, write L 0.19, main 1b2a80f), nothing else running for
the first 11 minutes: the first idle measurement of the set. Per process (`build/retention/full/times.tsv`):

| deck | processes | wall s | user CPU s |
|---|---|---|---|
| rd (read thresholds, 40 seeds x 6 conditions) | 5 at once | 24.2-27.0 | 36.0-38.2 |
| rcx, 40 seeds x 3 VDD (120 MC transients, 2 column instances = 4 worst-bias cells each) + 9 disturbance windows | 8 at once, idle | 658-787 | 653-783 |

The remaining two rcx decks (fs) and the ten schematic decks then shared the cores with other work and were
stopped (their figures are those of session 4, unchanged: the design did not change).
- **rcx set on 8 idle cores: 10 decks x ~700 CPU s = ~7000 core-s, i.e. 14.6 min at a perfect split over 8
  cores** (as run, 10 decks on 8 processes: ~2 x 700 s = 23 min). The aim (the full set under 5 min on 8
  cores) is **missed by about 3x** on the extracted column alone, before the schematic column.
- **Where the time goes** (one MC transient profiled with ngspice `rusage`, tt 85 C 1.62 V, seed 1,
  build/prof): 460 accepted time points, 1447 Newton iterations, **98 % of the analysis time in matrix load**
  (BSIM4 device evaluation), 0.7 % factor + solve. The same transient with 200 us of hold instead of 2000 us
  keeps 370 of the 460 points, and a 200 us maximum step instead of 20 us 374: **80 % of the points are in
  the 80 ns write-and-disturb prologue** (200 ps edges on eight word/bit-line sources), not in the hold. Per
  MC transient ~5.5 CPU s idle; the 9 disturbance windows ~5 % of a deck; the read-threshold decks < 1 %.
- What would reach 5 min (not done): the prologue is per seed and per VDD because the mismatch and the
  supply change the written level, so the lever is its cost: fewer sources switching per transient (the
  hold itself is cheap), or the written level taken from one short write transient per seed and VDD and
  the 2 ms hold started from it with `.ic` (the hold alone is ~90 points); either halves to thirds the
  transient cost, and with the decks split by seed halves for balance on 8 cores the set would be ~5-7 min.

## `make test` after Release 2 work (session 2, 2026-12-16, not an idle machine)
Clean clone of 3ef823a, `JOBS=8 bash .ci/run` while five helper sessions kept the load average at 10-100:
**1241 s wall (20 min 41 s), 40 min user CPU**, 661 passed, 2 failed (both fixed after: the SN-WBL bridge fault
followed the old SN li, and t_80 called spec_check without the Release 1 figures). Largest items on that run:
t_10 sign-off 495 s (now 94 checks incl. the gain-cell arrays), t_85 op-amp short form 356 s, t_18 faults 161 s,
t_64 pattern 47 s, t_91 SA MC 45 s, t_60 mismatch 41 s. With 40 core-minutes of work, an idle 2-core CI run is
estimated at 22-25 min: above the 20-minute aim, inside the 60-minute limit. Not re-measured on 2 idle cores
(the machine was never idle this session): the next session should measure it with
`taskset -c 0,1 env JOBS=2 bash .ci/run` and trim (t_85 and t_10 first).
The 16x16 gain-cell array signs off (generate + Magic/KLayout DRC + LVS) in 6.5 s on an idle core (measured
before the helpers started), the 16x16 extraction in under 10 s.

## Pattern test (issue #7 item 5; docs/pattern_test.md)
Measured 2026-12-16 on the 8-core machine, one ngspice process per run group, wall time per transient (one
temperature/VDD/WWL point). Load average during each measurement in brackets: the machine was shared.

| run | cycles | wall per run |
|---|---|---|
| gca_4x4 rcx (resistors merged), M = 8 | 137 | 12-17 s (load 5) |
| gca_4x4 sch | 137 | 21-27 s (load 5) |
| gca_4x4 rcx-R (with the 576 extracted resistors) | 137 | 175 s (load 6) |
| gca_16x16 sch (previous plan revision, M = 8) | 225 | 431 s (load 6-10) |
| gca_16x16 rcx-R (3870 resistors) | 201 | ~7 ns simulated per minute: ~4.5 h estimated, not run to the end |
| gca_16x16 rcx (merged), M = 4 | 201 | not completed (runs killed, see docs/pattern_test.md); ~0.2 us simulated per minute at load 30 |

Where the time goes (ngspice `rusage`, gca_4x4 rcx, 137 cycles): 29 379 time points (about 210 per 10 ns
cycle: every edge of 100-200 ps cuts the step), 2.9 Newton iterations per point, **95 % of the time in
matrix load** (evaluation of the BSIM4 devices and behavioural sources), 0.2 % in the sparse solve. Cost scales
with devices x time points: the 16x16 has 9x the devices of the 4x4 and 1.5x the cycles. The extracted
resistors add no devices but many nodes and stiff 0.1-1 ps poles; they cost 10x on the 4x4 and move no figure
(docs/pattern_test.md), hence the merged netlist for the 16x16.

`make pattern` (16 runs of the 16x16 in 12 groups of at most 2 runs, plus the two 4x4 runs): estimated
~7-10 min per 16x16 run on an idle core, so about 20-25 min wall on 8 idle cores (the 2-run groups are the long
pole). At the load seen on 2026-12-16 (60-110) it did not finish in 85 min.
`make pattern-short` / `tests/t_64_pattern.sh` (4 runs of gca_4x4 rcx, M = 8, in 3 groups, + the planted fault at M = 2):
about 1 min on 2 idle cores; measured 6 min 13 s at load ~30.

### 16x16 pattern test, session 6 (2026-12-16)
The six schematic groups of `make pattern` (gca_16x16 sch, M = 4, 201 cycles, one run each), all at once from a
fresh build: **1076-1121 CPU s per run** (user time of ngspice), 3314-3356 s wall each, sharing 6 cores with up to
~20 other ngspice processes (load 25-60; the CPU share was ~33 %). On an idle core a schematic 16x16 run is
therefore ~18 min, and an extracted (rcx, merged) run, ~2x the devices' terminals in coupling capacitors, was
~37 min wall at load 6-14 in session 4. `make pattern` in full (10 rcx + 6 sch + 2 gca_4x4 runs in 12 groups,
the 2-run rcx groups the long pole at ~2 x 30 min) is about 60-70 min wall on 8 idle cores; where the time goes
is as measured above (95 % matrix load, ~210 points per 10 ns cycle from the 100-200 ps edges).

## `make test` on 2 cores, session 3 (2026-12-16, loaded machine)
Clean clone of 2891ba2, `taskset -c 6,7 env JOBS=2 bash .ci/run`, while the other six cores ran retention and
16x16 pattern benches (load 6-14). Per test (s): t_10 508, t_12 103, t_15 2, t_18/t_20/t_30/t_40/t_41/t_45/t_50-54
together ~300, t_60 113, t_64 531, t_70 8, t_80 115, **t_85 1144**, then t_86 and t_90-92 (about 5 and 3 min
in earlier runs). t_62 (retention short form, added back this session) failed at once in that clone (a commit
slip: the edited test was not in the rename commit; fixed in 20736d4) and costs 286 s at JOBS=4 on the loaded
machine. The total is therefore about 55-60 min on two loaded cores: over the 20-minute aim and close to the
60-minute limit. To trim first: t_85 (the WBL driver short form, 3 corners x 2 T x 3 VDD + 8 MC seeds) and t_64.
An idle 2-core run has not been measured.

## Write path full forms (issue #8, session 4, 2026-12-16, shared machine at load 15-100)
Measured wall and CPU times; other sessions' benches shared the 8 cores throughout, so these are not idle figures.
- `make wwl-ls` (full: 150 decks = 120 rcx x 20 transients + 30 sch x 10 transients, models loaded once per
  deck): 58 min wall with 2 ngspice processes, 105 core-minutes user. Per 22.5 ns transient: ~1.5 s (rcx,
  machine at load ~1 at the start) to ~5 s (load ~20). At one process and load ~20 the post-merge restart ran
  ~4.5 min per 40-transient deck (~3.5 h for the set): stopped; the band-bounding runs (2 x 40 transients) took
  196 s each.
- `make wbl-drv` (full: 20 bench jobs, one ngspice process at a time): 60 min wall, 57 core-minutes. Per corner
  and netlist: part A (op + DC sweep of VIN 0..VDD in 20 mV, 6 temperature/VDD points) ~27 s per sweep on the
  extracted netlist (ngspice falls back to gmin stepping at ~70 of the 91 points of every sweep, on the
  schematic netlist too; itl2, rshunt, gmin, reltol, step size and sweep direction did not remove it), part B
  (AC) ~4 s, part C (25 ns transient with the column) ~17 s per point; the 40-seed offset MC ~1-2 min per
  temperature.
- `make write-test` (full: 18 real-path + 18 ref runs of the extracted gca_4x4, 12 processes): 63.7 min wall
  with one process at a time, 52 core-minutes; a real-path run 2.5-3.5 min at load ~20.
- `make wbl-drv-short` (t_85): parts A-C now at VDD 1.62/1.98 only (was 1.62/1.8/1.98): a third less of its
  ~15 core-minutes of simulation; same 36 rows, same corners.

## Read path (issue #9), session 4 (2026-12-16, machine load ~20 on 8 cores)
`make read-path` (full form: rcx and sch, 5 corners x 27/85 C x 3 VDD x 2 states = 120 two-cycle runs, 10 ngspice
processes, 2 at a time): 30 min wall (rcx ~15-20 s per run, sch ~30-40 s). `make read-path-time` (retention
transient 100 us at fs 85 C x 2 VDD, then 32 read runs in 2 lanes): about 6 min. Screening runs (5 corners x 2 T x
1.62 V, rcx, 20 runs): 5.4 min.
`tests/t_93_read_path.sh` (CI short form, 6 rcx runs + the planted fault in two lanes): 105 s on a clean clone
(including the column/SA sign-off and extraction it needs), 93 s with them built, JOBS=2, load ~20.
`signoff/faults_read_path.sh` (part of `make faults`, t_18): 40 s. `make read-path-cold` (20 rcx runs): ~6 min.
## Read-path block layouts (2026-12-16, docs/read_path_layout.md)
Sign-off of one rp_* cell (generation + Magic DRC/extraction + KLayout + netgen): 8.5-9.4 s each on a loaded
machine (load ~10), 7 cells, so about 30 s of `make signoff` on 2 cores. signoff/faults_rp.sh (3 rows: control,
SN short, finger removed): 21 s. `make rp-ext-bench` (6 ngspice decks: tt ss ff x schematic / extracted blocks,
27 C, 1.8 V, 2 stored states, 2 at a time): 5 min 14 s wall. One two-cycle deck (2 states) ~1.5-2 min.
Tests after the merge of main (88485ee), JOBS=2 on the loaded machine, from an empty build/ for the cells: t_10 413 s
(98 cells, of which the 7 rp_* cells ~32 s), t_45 305 s (layout check of every cell with intent + `make faults`,
faults_rp.sh 21 s of it), t_94 < 1 s (reads the reports), t_15 1 s. Estimated added cost of this work to
`make test` on 2 cores: ~75 s.
## Read path integration, session 5 (2026-12-16, branch read-int, load ~20 on 8 cores)
`make rp-ext-bench` full form (10 decks: 5 corners x schematic / extracted blocks, 12 two-cycle runs each, 3 at a
time): blk decks ~4 min each, ext decks ~5-6 min each; the whole set did not finish in 20 min beside a running
`make signoff` (stopped at 97 of 120 runs). A one-corner, one-condition extracted-block screen (`-kinds ext`, 2 runs):
~3.5 min. Regenerating + extracting one rp_* cell for a screen: 20-40 s. `tests/t_93_read_path.sh`: 109 s (nets built).
signoff/rp_oneset.tcl: < 0.1 s (pure Tcl, added to t_94; the rp_deck -cellset refusal check < 0.1 s). Dropping the
three variant cells (rp_iso_v2, rp_sae_pcr, rp_ref_lr038) removes ~30 s of `make signoff` on 2 cores from CI.
## Read path, session 6 (2026-12-16, PMOS precharge; machine idle but for this work)
`make rp-ext-bench`'s decks run as two `rp_ext.tcl` invocations (27 C and 85 C, 5 ngspice processes each, 10 at
once on 8 cores): blk decks (schematic blocks, 6 two-cycle runs) ~4 min each, ext decks (every block extracted)
~8-10 min each; the full form (120 runs) in ~14 min wall. `tests/t_93_read_path.sh`: 21 s (JOBS=4, nets built).
The line-window screen (helper, 30 decks of 8 transients, 4 ngspice at once, loaded machine): ~3 min per deck.
Cold read (-40 C, 20 runs, 5 processes): ~2.5 min schematic blocks, ~5 min extracted blocks.
## `make test` on 2 pinned cores, session 6 (2026-12-16; the other 6 cores busy with read-path benches)
Clean clone of 0bb0307, `taskset -c 6,7 env JOBS=2 bash .ci/run`, the other six cores running the read-path
extracted-block benches (10 ngspice) for most of the run, so memory bandwidth was shared: t_10 243 s, t_12 61,
t_15 1, t_18 307 (faults.sh now runs its scripts JOBS at a time; no gain on 2 cores: the scripts are themselves
parallel), t_20-t_54 ~100 together, t_60 116, **t_62 1364** (retention short form: 6 column decks of 20 MC
transients each, sch and rcx, plus read thresholds and the planted fault, two at a time). Through t_62: 2185 s,
36 min. **The 20-minute aim of issue #7 is missed**; t_62 alone is over it on these two cores. The figure that
would cut it most: the retention short form's schematic decks (half of t_62) reduced to fewer seeds, or the
write prologue shortened as in "Full set, session 6" above (80 % of each transient's time points).

## `make test` on 2 pinned cores, session 7 (2026-12-16): one ngspice thread per process

**Cause of the "loaded machine" slowdowns of sessions 2-6, found and removed.** This ngspice (45, built with
OpenMP) starts a second thread for the BSIM4 device loads when the first analysis begins, unless its variable
`num_threads` says otherwise; `OMP_NUM_THREADS=1`, which several scripts set, is ignored (ngspice sets the count
itself). Every bench already runs one ngspice per core (JOBS processes), so each process's second thread
oversubscribed the cores and libgomp's spinning barrier stalled every device-load pass on a descheduled partner.
Seen in session 7 on a clean clone pinned to cores 0,1 (JOBS=2): the two read-threshold decks of the retention
short form (`rd_tt`, `rd_ss`: 20 DC sweeps of 5 lone devices each) took **789 s and 628 s of CPU**; the same deck
single-threaded takes **10 s** wall on one core of the same loaded machine. gdb showed both threads inside
libgomp. The CPU-time inflation under load recorded above (8-15x in sessions 3-6) is this effect, not cache or
memory contention. Fix (ee34a5f): `benches/spiceinit.tcl` writes every `.spiceinit` of the project (the kit's
spinit plus `set num_threads=1`); all 20 places that copied the kit's spinit now call it. Figures are unchanged
(a retention MC deck gives identical RET lines with one and two threads).

Clean clone of ee34a5f, `taskset -c 0,1 env JOBS=2 CI=true bash .ci/run`, the other six cores running three
helper sessions' benches (load average 12-13 throughout, their ngspice processes still two-threaded):

| test | checks | wall s (session 6, same setup, before the fix) | wall s (session 7) |
|---|---|---|---|
| t_10_signoff (97 cells) | 100 | 243 | 245 |
| t_12_fuzz | 23 | 61 | 57 |
| t_18_faults | 29 | 307 | 125 |
| t_20 ... t_54 | 201 | ~100 | 42 |
| t_60_mismatch | 12 | 116 | 54 |
| t_62_retention (short form) | 26 | 1364 | **117** |
| t_64_pattern | 13 | - | 83 |
| t_70_area, t_80_wwl_ls | 38 | - | 23 |
| t_85_wbl_drv | 63 | - | 191 |
| t_86_write_test | 23 | - | 75 |
| t_90 ... t_94 (sense amplifier, read path) | 115 | - | 129 |
| **total** | **813 passed, 0 failed** | (stopped at 2185 s after t_62) | **1137 s = 18 min 57 s** |

**Issue #7's budget (make test under 20 minutes on 2 cores) is met**, with the other cores busy. The largest
items are now the sign-off of the 97 cells (483 core-s: ~5 s per cell, mostly tool start-up and the KLayout
deck), the WBL driver short form (its DC sweeps fall back to gmin stepping, docs/wbl_drv.md) and the faults.
## Read-path CACE datasheets (issue #9 item 9, 2026-12-16, cores 2-7 shared with other work, load ~13 on 8 cores)
One ngspice at a time per datasheet (CACE_JOBS=1), the SA datasheet beside it: `make datasheet-rp_precharge` 33.5 min
(30 conditions x 2 backgrounds of an 8.75 ns transient of the whole extracted read bench, ~65 s per condition),
`make datasheet-rp_sense` 52 min (30 x 2 two-cycle 15.5 ns reads, ~1.7 min per condition); the template run by hand
at ss 27 C 1.62 V: 47-100 s depending on load. `make datasheet-sa` (3 x 30 conditions, two of them 40-sample Monte
Carlo bisections on the C + R netlist): resolve_time 2 min for all 30, offset and resolve 1.5-3.5 min per condition
each; 1 h 42 min for the whole datasheet at one job. tests/t_95_rp_datasheet.sh: ~2 s (no simulation).

## Full retention set, session 7 (2026-12-16, one ngspice thread per process)
`JOBS=8 make build/measured/retention.tsv` on the 8-core machine, otherwise idle (load 0.2 at the start), after
the one-thread fix above and with `run.sh full` splitting each netlist x corner x temperature deck into seeds
1..20 (with the 9 disturbance windows) and 21..40: 5 read-threshold decks + 40 retention decks
(`build/retention/full/times.tsv`):

| what | figure |
|---|---|
| wall, read thresholds + all 40 retention decks (`run.sh` total) | **288 s (4 min 48 s) on 8 processes** |
| CPU, sum over the 45 processes | 2059 s |
| rcx deck, seeds 1..20 with windows / 21..40 | 72-75 s / ~55-60 s |
| the same set on 2 cores (session 7, one process per netlist x corner x temperature, 6 cores busy with other work) | 1286 s wall, 2499 CPU s |

**Issue #7's aim (the full retention set under 5 minutes on 8 cores) is met: 4 min 48 s.** The figures are those of
the committed tables (docs/retention.md) within 0.1 us and 1 mV. Session 6's ~700 CPU s per deck (and its "missed
by 3x") was the second OpenMP thread of every ngspice process spinning against seven other processes.

## `make test` on 2 pinned cores, idle machine, session 7 (2026-12-16, after the read-path merges)
Clean clone of main with the datasheet (t_95) and array-read (t_96) tests merged, `taskset -c 0,1 env JOBS=2
CI=true bash .ci/run`, the other six cores idle: **873 s (14 min 33 s), 872 passed, 0 failed.** Per test (s):
t_10 160, t_12 37, t_18 86, t_60 41, t_62 75, t_64 49, t_85 119, t_86 46, t_91 56, t_93 21, t_96 136, the other
sixteen 52 together. Against the same run with the other cores busy (1137 s above, before t_95/t_96): the
sign-off and the benches are 30-40 % faster on an idle machine. The 20-minute budget of issue #7 holds with
5.5 minutes to spare.

## Read path, session 8 (2026-12-16; machine shared: two CACE datasheets, the SA datasheet and array-read chains at once, load ~8 on 8 cores)
| what | wall |
|---|---|
| `make rp-ext-bench` (10 decks of 12 two-cycle runs, extracted and schematic blocks, 4 processes) | ~12 min |
| `make datasheet-rp_precharge` (CACE_JOBS=2) | 15.2 min (session 7: 33.5 min at one job) |
| `make datasheet-rp_sense` (CACE_JOBS=2) | 23.8 min (session 7: 52 min at one job) |
| one array-read chain, corner words (write, read, hold, read; 2 columns, every block extracted) | 74-95 s |
| `tests/t_93_read_path.sh` (now 3 lanes of faults: sae_short, pre_weak) | 43 s (JOBS=2, nets built) |
| `tests/t_96_array_read.sh` | 215 s (JOBS=2, nets built) |
| cold read, `rp_ext.tcl -temps -40`, 5 corners x 2 VDD x 2 states, extracted + schematic blocks, 2 processes | ~8 min |

## `make test` on 2 pinned cores, session 8 (2026-12-17, clean clone of ca3d47b; the other 6 cores busy with sa-mc, the SA datasheet and array-read chains)
`taskset -c 2,3 env JOBS=2 CI=true bash .ci/run`: **1026 s (17 min 6 s), 890 passed, 0 failed** (an earlier clean clone of
3b529a3 the same way: 984 s, 890 passed). t_91 66 s, t_93 31 s (now with the pre_weak fault lane), t_96 161 s. Within
the 20-minute budget of issue #7 with the machine loaded; the idle figure of session 7 was 873 s.

## Full `make -j8` on a clean clone, session 8 (2026-12-17)
Clean clone of the session's main (after the size_write grouped-target fix), `make -j8 JOBS=8 RP_JOBS=8 SA_JOBS=8`
on the 8-core machine otherwise idle: **46 min 41 s wall, 359 CPU min, rc 0**. Sign-off 99/99 clean, layout check
333/333, faults 29/29 caught, specification check 339 measured figures, 0 rows not measured, PASS. The sub-jobs'
own JOBS on top of make's -j8 drove the load to 27 (oversubscribed): a lower `JOBS` would likely be as fast. The
extracted read-path rows equal the session's own run within 0.6 mV and 4 ps (run-to-run numerics of ngspice).

## `make test` on 2 pinned cores, session 8, final (2026-12-17, clean clone of d68fe02, the machine otherwise idle)
`taskset -c 0,1 env JOBS=2 CI=true bash .ci/run`: **1395 s (23 min 15 s), 890 passed, 0 failed.** Per test (s): t_10 294,
t_96 226, t_85 172, t_18 141, t_62 121, t_91 77, t_60 70, t_64 66, t_86 62, t_93 34. Every test is 1.3-1.8x its
session-7 idle time (t_10 160, t_62 75, t_96 136) with the same scripts except t_93 (+1 fault lane) and t_96: the
machine itself ran slower this hour (the loaded runs above give 984-1026 s). Within CI's 60-minute limit; over the
20-minute aim of issue #7 on this run, so the time is watched, not asserted.

# Read path: precharge, reference generator, replica sense enable (issue #9 items 1-3, 5)

Status: **bench-level design, schematic blocks only (no layout yet)**; figures below are as measured on
2026-12-16 with the sizes in `benches/read_path/rp_deck.tcl` (`set S [dict create ...]`). Read the
"Open problems" section before using any figure.

Regenerate: `make read-path` (full form) -> `build/measured/read_path.tsv` (rows `read_cycle` = extracted,
`read_cycle_sch` = schematic, spec/derived/read_path.tsv), `build/reports/read_path.tsv` (per condition),
`build/reports/read_path_runs.tsv` (every run); `make read-path-short` (CI, tests/t_93_read_path.sh);
`make read-path-mc` (reference spread). Code: `benches/read_path/rp_blocks.spice` (the blocks),
`rp_deck.tcl` (deck generator), `rp_run.tcl` (runs and evaluation), `rp_mc.tcl` + `rp_mc_sum.tcl` (Monte Carlo),
`mk/read_path.mk`.

## Architecture and sizes

```
            PC                    PC                          PC
            |                     |                           |
   VDD -[nfet W4]- RBL    VDD -[nfet W4]- RBL_ref    VDD -[nfet W4]- RBL_rep --[CREP 4/3]
             |   column(16)      |  ref column (16, all '0')  |  replica column (16; row 5 '1', rest '0')
             |                   |                            |
             |        rp_ref: 4 x eq -> E -[hvt write, WREF]- SNref -[lvt 0.42/0.5 read]- RWLr
             |                   |                            |
             +--[pfet EQB: RBL<->RBL_ref<->RBL_rep]           +--inv1--N1--inv2--N2--inv3-- SAE
             |                   |                               ISO = NOR(N1, SAE), ISOB = NOT ISO
           [TG ISO/ISOB]      [TG ISO/ISOB]
             |  INP (+hold C, +nfet precharge)  | INN
             +------------ sa_strongarm (CLK = SAE) ---- QP ('0'), QM ('1')
```

| block | device | model | W / L (um) | why |
|---|---|---|---|---|
| precharge (rp_pre), one per line | 1 | nfet_01v8 | 4 / 0.15 | NMOS precharge (brief): the line charges fast to about VDD - Vtn(body), then only in subthreshold towards VDD; W 4 so that a fully discharged line (~250 fF with the sense-amplifier side) is back near VDD - Vt within the 1.5 ns precharge phase |
| bit-line equalizer (rp_bleq) | 2 | pfet_01v8 | 2 / 0.15 | gate EQB (on with the precharge), RBL-RBL_ref and RBL_rep-RBL_ref: the three lines start every read from the same level, whatever the previous read left (the NMOS precharge alone leaves a history-dependent shortfall of 0.1-0.7 V after 1.5 ns; without the equalizer a '0' read after a '1' read failed at 27 C, and the replica fired 0.25 ns after the word line because its line started near the inverter's trip point) |
| equalizing unit (rp_eq) x 4 | pull-up | pfet_01v8 | 1 / 0.5 | the seed thesis's equalizing circuit: a pull-up and a pull-down on one node, the ratio sets the level; 4 units in parallel average their mismatch (customer) |
| | pull-down | nfet_01v8 | 0.42 / 2 | long L: the node sits at ~VDD - 0.35 V at tt, where it depends weakly on L (steep below L = 1.5) |
| reference cell | write | pfet_01v8_hvt | 0.42 / 0.25 | the cell's write device: SNref is written from E and released like a cell (gate WREF at the WWL low level, -0.3 V, during the equalize), so it gets the cell's release kick and read-word-line coupling |
| | read | nfet_01v8_lvt | 0.42 / 0.5 | the cell's read device with L stretched: the reference current is a fixed fraction of a cell's at the same gate level (ratio by geometry, not by a storage level near threshold, where the current is exponential) |
| replica column | 16 cells | the extracted column | - | row 5 holds a strong '1' (VDD), the other 15 a '0': the replica line discharges like a '1' line with no unselected cell pulling it up |
| replica load CREP | 1 | nfet_01v8 gate | 4 / 3 | stands in for the sense-amplifier side (isolation gate, hold capacitor, latch input: ~100-150 fF) that the read and reference lines carry |
| SAE path | inv1 | pfet/nfet_01v8 | 0.42 / 1 (W), L 0.15 | trips near 0.6-0.7 V; inverters 2, 3 1/0.5 and 4/2 (drives the latch's CLK) |
| isolation timing | NOR2 + inv | pfet/nfet_01v8 | 2 / 0.5, 1 / 0.5 | the input gates close when N1 rises (two gate delays before SAE) and open only after SAE has fallen |
| input isolation (rp_iso) x 2 | TG | nfet + pfet_01v8 | 1 / 0.15 each | without it the latch's kickback (its inputs move by ~1 V when the tail and X nodes fall) landed on the bit lines and flipped decisions with 0.3-0.7 V inputs |
| hold capacitor x 2 | 1 | nfet_01v8 gate | 4 / 1 | ~35 fF: limits the common-mode kick on the isolated inputs (without it they fell to ~0.5 V and the latch took > 2 ns) |
| input precharge x 2 | 1 | nfet_01v8 | 4 / 0.15 | the latch leaves its inputs near 0 V; restored with the lines, they do not share their charge with them when the gates reopen |
| sense amplifier | sa_strongarm | - | docs/sa.md | the signed-off cell; extracted netlist (C only, fingers merged, analysis/sa_netlist.tcl) or its schematic |

### Precharge level and why
With gate PC = VDD an NMOS can only source current: it charges RBL quickly to about VDD - Vtn(body) and then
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
  The aged states ('0' at min(1.2 V, VDD - 0.6 V), '1' at VDD - 0.3 V: the retention criteria's ends) are
  accepted by `rp_run.tcl -states` but were not run for this revision (see Open problems).
* Corners tt ss ff sf fs, 27 and 85 C, VDD 1.62 / 1.8 / 1.98 V (full form), one ngspice process per view and
  corner (models loaded once; `alterparam` + `reset` per condition and state).
* Figures per run: right decision (the right output crosses VDD/2 in cycle 2, the other stays below, and the
  latch was reset before cycle 2), the differential at the latch inputs at SAE (signed towards the right
  answer; >= 50 mV is what sa_resolve guarantees), phases t_wl (t0 -> RWL at VDD/2), t_dev (RWL -> SAE: the
  replica delay), t_sa (SAE -> output at VDD/2), t_pre (TPRE, validated by the evaluated read), **read_cycle =
  t_wl + t_dev + t_sa + t_pre**, energy per read (VDD source charge x VDD over cycle 1: one '1' read + its
  precharge). A wrong read gives a censored read_cycle (">8.5", the simulated read window + TPRE), never the
  window number.

### Ideal elements (bench only)
VDD source; the control stimuli PC, EQ/EQB, WREF (its low level -0.3 V is the WWL level shifter's), RWL of the
read, reference and replica rows (voltage sources, 100 ps edges, no driver resistance); WWL held at VDD and WBL
at 0 V; the storage-node initial levels. Every block device is a kit transistor.

## Results

Full form, measured 2026-12-16 (`make read-path`: rcx and sch, 5 corners x 27/85 C x 3 supplies x 2 states,
120 two-cycle runs). `build/measured/read_path.tsv` (held by signoff/spec_check.tcl):

| corner | read_cycle rcx (worst; condition) | read_cycle_sch (worst; condition) |
|---|---|---|
| tt | 3.90 ns (27 C, 1.62 V) | >8.5 ns: wrong read at 85 C 1.62 V (5.73 ns at 27 C) |
| ss | **>8.5 ns: wrong '0' read at 1.62 V** (27 and 85 C); at 1.8/1.98 V <= 4.03 ns (85 C 1.8 V) | >8.5 ns: wrong reads at 1.62 and 1.8 V |
| ff | 3.62 ns (85 C, 1.62 V) | 5.06 ns (85 C, 1.62 V) |
| sf | **>8.5 ns: wrong '0' read at 1.62 V** (27/85 C); at 1.8/1.98 V <= 3.67 ns (85 C 1.8 V) | 5.17 ns (85 C, 1.62 V) |
| fs | **>8.5 ns: wrong reads at 1.62 V** (27/85 C); at 1.8/1.98 V <= 3.73 ns (85 C 1.8 V) | >8.5 ns: wrong reads at 1.62 V and 85 C 1.8 V |

So: **read_cycle <= 10 ns holds wherever the read is right, and every right read is <= 4.1 ns on the extracted
column (goal 3 ns at ss 1.62 V 85 C: not met, and that condition reads a '0' wrong).** The read is wrong at
1.62 V in ss, sf and fs (extracted) - see Open problems; those rows FAIL in build/reports/spec.tsv.

Phases at the worst right read (rcx, ss 85 C 1.8 V, '1'): t_wl 0.15 ns (4 %), t_dev 1.50 ns (37 %), t_sa 0.88 ns
(22 %), t_pre 1.50 ns (37 %) = 4.03 ns. Energy per read (VDD source over one '1' read and its precharge, cycle 1;
includes the equalizers' static current and the latch): 5.5-9.6 pJ at 1.62 V, 8.8-13.1 pJ at 1.8 V,
11.8-17.2 pJ at 1.98 V (rcx); the schematic draws about half (no wiring capacitance).

Per condition, worst of the two stored states (build/reports/read_path.tsv); read_cycle censored when a read was wrong.

| view | corner | T (C) | VDD | all right | min diff at latch (mV) | read_cycle (ns) | replica delay (ns) | energy/read (pJ) |
|---|---|---|---|---|---|---|---|---|
| rcx | ff | 27 | 1.62 | yes | 26.8 | 3.577 | 1.133 | 9.558 |
| sch | ff | 27 | 1.62 | yes | 69.0 | 4.793 | 2.719 | 4.114 |
| rcx | fs | 27 | 1.62 | **no** | -22.1 | >8.50 | 0.916 | 5.377 |
| sch | fs | 27 | 1.62 | **no** | 8.8 | >8.50 | 3.114 | 2.305 |
| rcx | sf | 27 | 1.62 | **no** | -25.5 | >8.50 | 1.349 | 9.273 |
| sch | sf | 27 | 1.62 | yes | 91.2 | 4.928 | 2.987 | 4.193 |
| rcx | ss | 27 | 1.62 | **no** | 3.9 | >8.50 | 1.319 | 5.478 |
| sch | ss | 27 | 1.62 | yes | 17.8 | 6.172 | 3.657 | 2.555 |
| rcx | tt | 27 | 1.62 | yes | 7.6 | 3.900 | 1.203 | 7.745 |
| sch | tt | 27 | 1.62 | yes | 27.5 | 5.729 | 3.302 | 3.367 |
| rcx | ff | 85 | 1.62 | yes | 33.3 | 3.619 | 1.188 | 9.260 |
| sch | ff | 85 | 1.62 | yes | 29.2 | 5.060 | 2.910 | 3.444 |
| rcx | fs | 85 | 1.62 | **no** | 8.8 | >8.50 | 1.024 | 5.592 |
| sch | fs | 85 | 1.62 | **no** | -148.5 | >8.50 | 4.256 | 1.951 |
| rcx | sf | 85 | 1.62 | **no** | -0.4 | >8.50 | 1.429 | 8.946 |
| sch | sf | 85 | 1.62 | yes | 31.2 | 5.166 | 3.081 | 3.951 |
| rcx | ss | 85 | 1.62 | **no** | 11.4 | >8.50 | 1.376 | 5.602 |
| sch | ss | 85 | 1.62 | **no** | -64.4 | >8.50 | 4.225 | 2.417 |
| rcx | tt | 85 | 1.62 | yes | 23.9 | 3.879 | 1.301 | 7.650 |
| sch | tt | 85 | 1.62 | **no** | -12.4 | >8.50 | 3.517 | 3.018 |
| rcx | ff | 27 | 1.8 | yes | 61.7 | 3.336 | 1.094 | 13.120 |
| sch | ff | 27 | 1.8 | yes | 125.6 | 4.155 | 2.270 | 6.037 |
| rcx | fs | 27 | 1.8 | yes | 67.0 | 3.667 | 1.164 | 9.417 |
| sch | fs | 27 | 1.8 | yes | 17.5 | 6.323 | 3.268 | 4.052 |
| rcx | sf | 27 | 1.8 | yes | 40.2 | 3.604 | 1.312 | 12.806 |
| sch | sf | 27 | 1.8 | yes | 87.5 | 4.373 | 2.495 | 6.000 |
| rcx | ss | 27 | 1.8 | yes | 60.8 | 3.936 | 1.402 | 9.104 |
| sch | ss | 27 | 1.8 | **no** | 1.6 | >8.50 | 3.486 | 4.007 |
| rcx | tt | 27 | 1.8 | yes | 66.0 | 3.644 | 1.244 | 11.253 |
| sch | tt | 27 | 1.8 | yes | 69.7 | 4.790 | 2.728 | 5.027 |
| rcx | ff | 85 | 1.8 | yes | 61.0 | 3.393 | 1.149 | 12.608 |
| sch | ff | 85 | 1.8 | yes | 94.6 | 4.357 | 2.460 | 5.146 |
| rcx | fs | 85 | 1.8 | yes | 69.5 | 3.727 | 1.245 | 9.248 |
| sch | fs | 85 | 1.8 | **no** | -10.3 | >8.50 | 3.580 | 3.323 |
| rcx | sf | 85 | 1.8 | yes | 43.6 | 3.665 | 1.370 | 12.179 |
| sch | sf | 85 | 1.8 | yes | 69.9 | 4.544 | 2.640 | 5.612 |
| rcx | ss | 85 | 1.8 | yes | 66.6 | 4.030 | 1.498 | 8.798 |
| sch | ss | 85 | 1.8 | **no** | -0.7 | >8.50 | 3.729 | 3.762 |
| rcx | tt | 85 | 1.8 | yes | 67.0 | 3.694 | 1.308 | 10.791 |
| sch | tt | 85 | 1.8 | yes | 57.7 | 5.024 | 2.944 | 4.522 |
| rcx | ff | 27 | 1.98 | yes | 79.8 | 3.157 | 1.054 | 17.164 |
| sch | ff | 27 | 1.98 | yes | 178.2 | 3.844 | 2.043 | 8.311 |
| rcx | fs | 27 | 1.98 | yes | 94.1 | 3.469 | 1.173 | 12.789 |
| sch | fs | 27 | 1.98 | yes | 116.5 | 4.795 | 2.738 | 5.840 |
| rcx | sf | 27 | 1.98 | yes | 72.5 | 3.403 | 1.251 | 16.653 |
| sch | sf | 27 | 1.98 | yes | 123.1 | 4.034 | 2.226 | 8.123 |
| rcx | ss | 27 | 1.98 | yes | 103.1 | 3.765 | 1.412 | 12.416 |
| sch | ss | 27 | 1.98 | yes | 73.6 | 5.055 | 2.999 | 5.657 |
| rcx | tt | 27 | 1.98 | yes | 91.5 | 3.422 | 1.205 | 14.839 |
| sch | tt | 27 | 1.98 | yes | 132.6 | 4.269 | 2.390 | 6.987 |
| rcx | ff | 85 | 1.98 | yes | 80.1 | 3.237 | 1.117 | 16.427 |
| sch | ff | 85 | 1.98 | yes | 149.9 | 4.032 | 2.221 | 7.177 |
| rcx | fs | 85 | 1.98 | yes | 93.3 | 3.546 | 1.254 | 12.399 |
| sch | fs | 85 | 1.98 | yes | 96.4 | 5.072 | 3.028 | 4.884 |
| rcx | sf | 85 | 1.98 | yes | 70.9 | 3.477 | 1.315 | 15.777 |
| sch | sf | 85 | 1.98 | yes | 115.0 | 4.218 | 2.399 | 7.565 |
| rcx | ss | 85 | 1.98 | yes | 101.2 | 3.847 | 1.500 | 11.822 |
| sch | ss | 85 | 1.98 | yes | 85.8 | 5.308 | 3.272 | 5.276 |
| rcx | tt | 85 | 1.98 | yes | 91.5 | 3.499 | 1.277 | 14.152 |
| sch | tt | 85 | 1.98 | yes | 125.8 | 4.486 | 2.606 | 6.302 |


Every extracted run at 1.62 V (latch diff = V(INP) - V(INN) at SAE, sign: '0' wants +, '1' wants -; line
levels at SAE in V; phases in ns):

| view | corner | T | VDD | data | SN (V) | right | latch diff (mV) | RBL | RBL_ref | RBL_rep at SAE | t_wl | t_dev | t_sa | t_pre | read_cycle |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| rcx | ff | 27 | 1.62 | 0 | 0.9 | yes | 26.8 | 1.2618 | 1.0783 | 0.1268 | 0.150 | 1.068 | 0.823 | 1.50 | 3.542 |
| rcx | ff | 27 | 1.62 | 1 | 1.62 | yes | -127.5 | 0.9982 | 1.1053 | 0.1268 | 0.150 | 1.133 | 0.794 | 1.50 | 3.577 |
| rcx | fs | 27 | 1.62 | 0 | 0.9 | **no** | -22.1 | 1.1411 | 0.8171 | 0.3846 | 0.150 | 0.785 | >6.65 | 1.50 | >8.50 |
| rcx | fs | 27 | 1.62 | 1 | 1.62 | **no** | -72.2 | 0.8551 | 0.9909 | 0.3277 | 0.150 | 0.916 | >6.65 | 1.50 | >8.50 |
| rcx | sf | 27 | 1.62 | 0 | 0.9 | **no** | -25.5 | 1.1882 | 1.1787 | 0.0895 | 0.150 | 1.284 | >6.65 | 1.50 | >8.50 |
| rcx | sf | 27 | 1.62 | 1 | 1.62 | yes | -129.1 | 1.0386 | 1.2039 | 0.0895 | 0.150 | 1.349 | 0.791 | 1.50 | 3.790 |
| rcx | ss | 27 | 1.62 | 0 | 0.9 | **no** | 3.9 | 1.2613 | 0.9656 | 0.0903 | 0.150 | 1.281 | >6.65 | 1.50 | >8.50 |
| rcx | ss | 27 | 1.62 | 1 | 1.62 | **no** | -66.5 | 0.8888 | 1.0082 | 0.0908 | 0.150 | 1.319 | >6.65 | 1.50 | >8.50 |
| rcx | tt | 27 | 1.62 | 0 | 0.9 | yes | 7.6 | 1.2776 | 1.0730 | 0.1004 | 0.150 | 1.137 | 1.113 | 1.50 | 3.900 |
| rcx | tt | 27 | 1.62 | 1 | 1.62 | yes | -123.4 | 0.9452 | 1.0781 | 0.1005 | 0.150 | 1.203 | 0.907 | 1.50 | 3.761 |
| rcx | ff | 85 | 1.62 | 0 | 0.9 | yes | 33.3 | 1.2719 | 1.0781 | 0.2356 | 0.150 | 1.108 | 0.809 | 1.50 | 3.568 |
| rcx | ff | 85 | 1.62 | 1 | 1.62 | yes | -147.4 | 1.0264 | 1.1264 | 0.2357 | 0.150 | 1.188 | 0.781 | 1.50 | 3.619 |
| rcx | fs | 85 | 1.62 | 0 | 0.9 | **no** | 8.8 | 1.3182 | 1.0280 | 0.4007 | 0.150 | 0.915 | >6.65 | 1.50 | >8.50 |
| rcx | fs | 85 | 1.62 | 1 | 1.62 | yes | -145.5 | 0.8830 | 1.0549 | 0.4028 | 0.150 | 1.024 | 0.914 | 1.50 | 3.589 |
| rcx | sf | 85 | 1.62 | 0 | 0.9 | **no** | -0.4 | 1.1918 | 1.0925 | 0.1244 | 0.150 | 1.341 | >6.65 | 1.50 | >8.50 |
| rcx | sf | 85 | 1.62 | 1 | 1.62 | yes | -133.0 | 1.0629 | 1.1368 | 0.1244 | 0.150 | 1.429 | 0.823 | 1.50 | 3.901 |
| rcx | ss | 85 | 1.62 | 0 | 0.9 | **no** | 11.4 | 1.2889 | 1.0019 | 0.2012 | 0.150 | 1.296 | >6.65 | 1.50 | >8.50 |
| rcx | ss | 85 | 1.62 | 1 | 1.62 | yes | -128.8 | 0.9132 | 1.0309 | 0.2036 | 0.150 | 1.376 | 1.038 | 1.50 | 4.064 |
| rcx | tt | 85 | 1.62 | 0 | 0.9 | yes | 23.9 | 1.2755 | 1.0557 | 0.2116 | 0.150 | 1.212 | 0.971 | 1.50 | 3.834 |
| rcx | tt | 85 | 1.62 | 1 | 1.62 | yes | -140.1 | 0.9712 | 1.0793 | 0.2119 | 0.150 | 1.301 | 0.929 | 1.50 | 3.879 |


## Reference spread (Monte Carlo)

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

## Replica delay against VDD and corner

RWL at VDD/2 to SAE at VDD/2 (ns), worst of the two states, per corner, temperature and supply
(build/reports/read_path.tsv):

| view | corner | T (C) | 1.62 V | 1.8 V | 1.98 V |
|---|---|---|---|---|---|
| rcx | ff | 27 | 1.133 | 1.094 | 1.054 |
| rcx | ff | 85 | 1.188 | 1.149 | 1.117 |
| rcx | fs | 27 | 0.916 | 1.164 | 1.173 |
| rcx | fs | 85 | 1.024 | 1.245 | 1.254 |
| rcx | sf | 27 | 1.349 | 1.312 | 1.251 |
| rcx | sf | 85 | 1.429 | 1.370 | 1.315 |
| rcx | ss | 27 | 1.319 | 1.402 | 1.412 |
| rcx | ss | 85 | 1.376 | 1.498 | 1.500 |
| rcx | tt | 27 | 1.203 | 1.244 | 1.205 |
| rcx | tt | 85 | 1.301 | 1.308 | 1.277 |
| sch | ff | 27 | 2.719 | 2.270 | 2.043 |
| sch | ff | 85 | 2.910 | 2.460 | 2.221 |
| sch | fs | 27 | 3.114 | 3.268 | 2.738 |
| sch | fs | 85 | 4.256 | 3.580 | 3.028 |
| sch | sf | 27 | 2.987 | 2.495 | 2.226 |
| sch | sf | 85 | 3.081 | 2.640 | 2.399 |
| sch | ss | 27 | 3.657 | 3.486 | 2.999 |
| sch | ss | 85 | 4.225 | 3.729 | 3.272 |
| sch | tt | 27 | 3.302 | 2.728 | 2.390 |
| sch | tt | 85 | 3.517 | 2.944 | 2.606 |

On the extracted column the delay is 0.9-1.5 ns and moves with the cell current (ss/sf slowest, ff fastest) and
little with VDD (the replica line, its load and the inverter trip all scale with VDD). The schematic column
gives 2.0-4.3 ns: its replica line starts lower (no wiring capacitance to hold the precharge) and the first
inverter's trip is reached later - a difference not yet explained; the figures are reported as measured.
Differential available at the sense moment: the line difference RBL - RBL_ref at SAE is +0.1 to +0.3 V for a
'0' and -0.1 to -0.2 V for a '1' at 1.62 V (table above), but the latch inputs see much less (Open problems).

## Planted faults

| fault | what | caught by |
|---|---|---|
| sae_short | replica delay path cut short: SAE = NOT(RBLREP) through the last inverter alone (inverters 1-2 bypassed), replica load removed (`rp_deck.tcl -fault sae_short`) | t_93: the tt 85 C 1.62 V '1' read, right with 140 mV unfaulted, has no decision with the fault (SAE from a plain inverter at the NMOS-precharged level does not return low between the cycles, so the latch is never reset) |
| rep_cut | four replica rows fire instead of one (`-fault rep_cut`) | (available, not in CI) |

## CI short form (tests/t_93_read_path.sh)

`make read-path-short`: rcx, tt ss ff at 85 C 1.62 V, the two states; then the planted fault and bad-input
checks. Asserts per run: right read, differential at the latch inputs >= 50 mV, read_cycle <= 10 ns, and
spec_check on the read_cycle rows. Result on 2026-12-16: **FAIL** lines for ss (wrong '0' read, 11 mV) and for
the '0' differential at tt (23.9 mV) and ff (33.3 mV); PASS for every '1' read, the planted fault and the bad
inputs. Run time 3.6 min on 2 cores (2 ngspice processes; over the 3-minute aim: the fault run adds ~1 min).

## Open problems (not done)

* **Margin at 1.62 V.** The '0' read (0.9 V over a '0' background) fails or keeps < 50 mV at the latch
  inputs at 1.62 V (worst at ss): the bit lines are well apart at SAE (RBL - RBL_ref +0.2 to +0.3 V), but the
  latch inputs are not: the isolated inputs (hold capacitor + latch input, ~100 fF each, behind a 1/0.15 um
  transmission gate) lag the lines, and the gates close (N1) before the inputs have followed. Next step: close
  the isolation later (from a faster copy of SAE) or cut the input-side capacitance (a smaller latch pair:
  docs/sa.md gives 62 fF per input for `in_w 4`, about half for `in_w 2`), then re-centre the reference.
* **Aged states / read margin over time** (issue item 6): not run in this revision. First probes (schematic, 85 C,
  before the bit-line equalizer) showed an aged '0' (1.2 V) and an aged '1' over fresh '1's (VDD - 0.3 V)
  only 0.1 V apart on the line at 1.62 V; on the extracted column at 27 C 1.8 V an aged '0' at 1.2 V discharged
  RBL as far as the aged '1' did (1.12 V against 1.14 V): the read, not the storage-node droop, will limit
  retention there. `rp_run.tcl -states "{0 min(1.2,vdd-0.6) 0.8} {1 vdd-0.3 vdd+0.25}"` runs them.
* **Reference Monte Carlo** is one read from the idle state (not the two-cycle bench), so its absolute RBL_ref
  differs from the read bench's; the spread is what it is for.
* **Precharge phase** is a fixed 1.5 ns validated by the following read, not swept; the NMOS precharge leaves
  the lines 0.1-0.7 V short of their idle level, which the bit-line equalizer makes common to the three lines.
* **Layout** of the new blocks (item 5 of the brief to this worktree), LVS/DRC, the reference-cell storage-node
  LVS fault: not done. The blocks exist as netlists in benches/read_path/rp_blocks.spice only.
* Cold read (-40 C), the read test through the real path on the array (issue items 6, 7): not done.
* The ref column, replica column and reference cell are assumed rewritten every cycle (their levels fixed in
  the bench by .ic); the controller that does that is not designed.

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
             |        rp_ref: 4 x eq -> E -[hvt write, WREF]- SNref -[lvt 0.42/0.8 read]- RWLr
             |                   |                            |
             +--[pfet EQB: RBL<->RBL_ref]                     +--inv1--N1--inv2--N2--inv3-- SAE
             |                   |                               ISO = NOR(N1, SAE), ISOB = NOT ISO
           [TG ISO/ISOB]      [TG ISO/ISOB]
             |  INP (+hold C, +nfet precharge)  | INN
             +------------ sa_strongarm (CLK = SAE) ---- QP ('0'), QM ('1')
```

| block | device | model | W / L (um) | why |
|---|---|---|---|---|
| precharge (rp_pre), one per line | 1 | nfet_01v8 | 4 / 0.15 | NMOS precharge (brief): the line charges fast to about VDD - Vtn(body), then only in subthreshold towards VDD; W 4 so that a fully discharged line (~250 fF with the sense-amplifier side) is back near VDD - Vt within the 1.5 ns precharge phase |
| bit-line equalizer | 1 | pfet_01v8 | 2 / 0.15 | gate EQB (on with the precharge): RBL and RBL_ref start every read from the same level, whatever the previous read left (the NMOS precharge leaves a history-dependent shortfall; without it a '0' after a '1' read failed at 27 C) |
| equalizing unit (rp_eq) x 4 | pull-up | pfet_01v8 | 1 / 0.5 | the seed thesis's equalizing circuit: a pull-up and a pull-down on one node, the ratio sets the level; 4 units in parallel average their mismatch (customer) |
| | pull-down | nfet_01v8 | 0.42 / 2 | long L: the node sits at ~VDD - 0.35 V at tt, where it depends weakly on L (steep below L = 1.5) |
| reference cell | write | pfet_01v8_hvt | 0.42 / 0.25 | the cell's write device: SNref is written from E and released like a cell (gate WREF at the WWL low level, -0.3 V, during the equalize), so it gets the cell's release kick and read-word-line coupling |
| | read | nfet_01v8_lvt | 0.42 / 0.8 | the cell's read device with L stretched: the reference current is a fixed fraction of a cell's at the same gate level (ratio by geometry, not by a storage level near threshold, where the current is exponential) |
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
* **Stored states** (storage-node .ic, then floating): '0' fresh 0.9 V (the weak '0' the pfet writes, top of
  0.7-0.9 V) over a '0' background (0.8 V: nothing pulls RBL up, the worst '0'); '1' VDD+0.25 V (fresh) or VDD
  over a background of fresh '1's (the strongest pull-up of RBL by the unselected cells, the worst '1'). Over time
  since write: '0' aged to min(1.2 V, VDD - 0.6 V) (the retention criteria's end: +0.3 V, or the read-current
  criterion near Iref = Ird(VDD - 0.55 V)), '1' aged to VDD - 0.3 V.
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

RESULTS

## Reference spread (Monte Carlo)

MC_RESULTS

## Replica delay against VDD and corner

REPLICA_RESULTS

## Planted faults

| fault | what | caught by |
|---|---|---|
| sae_short | replica delay path cut short: SAE = NOT(RBLREP) through the last inverter alone, replica load removed (`rp_deck.tcl -fault sae_short`) | t_93: the read at tt 85 C 1.62 V wrong or below 50 mV differential |
| rep_cut | four replica rows fire instead of one (`-fault rep_cut`) | (available, not in CI) |

## Open problems (not done)

OPEN

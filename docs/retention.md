# Retention of the 2T gain cell in its column (issue #7 item 4)

Regenerate: `make retention` (full set) or `make retention-short` (the CI form, `tests/t_62_retention.sh`).
`NETLIST=sch|rcx` restricts the netlists, `RET_STANDIN=1` uses the stand-in column
(`benches/retention/standin_col16.tcl`). Scripts: `benches/retention/` (`prep_netlist.tcl`, `rd_deck.tcl`,
`ret_deck.tcl`, `run.sh`, `collect.tcl`, `png.tcl`). Outputs: `build/measured/retention.tsv` (held against
`spec/spec.tsv`), `build/reports/retention.md`, `build/retention/full/summary.tsv`, and in `docs/` the per-seed
table `retention_seeds.tsv` and the plot `retention_distribution.png`.

## Netlists
- `sch`: `build/work/gca_col16/gca_col16_sch.spice` (xschem LVS netlist of the column).
- `rcx`: `build/extract/gca_col16/gca_col16_rcx.spice` (Magic extraction with C and extresist R). The extracted
  wire resistors (615 of 616, all below 1 kOhm) are shorted by `prep_netlist.tcl -rshort 1e4` and all
  capacitance kept: R*C is below 0.1 ns against 200 ps edges and micro- to millisecond retention. Checked at ff
  85 C 1.98 V seed 1: with all R kept, V0w 0.71492 V vs 0.71486 V, coupling step 127.6 vs 126.9 mV, static
  '0' retention 677 vs 678 us; the run takes 2.3x longer with R.
- Pins are read from the `.subckt` line. The storage node of a row is found from the devices, not from names:
  the gate of the nfet_01v8_lvt between RWL<r> and RBL0 (nets joined through extracted R count as one), which
  must touch a pfet_01v8_hvt gated by WWL<r>. That gate node becomes a port of the flat bench subckt.
- Planted fault: `build/extract/gca_col16_lwmin/gca_col16_lwmin_rcx.spice`, the same column regenerated with
  the write L at 0.15 um and extracted (mk/extract.mk). Without it (stand-in mode) L is substituted in a copy.

## Bench (ideal sources only in the bench)
Two instances of the column, A and B, each with its own WBL. Row 5 stores '1', row 10 stores '0' (interior
rows with active neighbours on both sides). The other 14 active rows are the neighbours. Cycle k spans
[10k, 10k+10] ns. WBL edge 0-0.2 ns. WWL falls 0.2-0.4 ns to -0.24 V (worst end of -0.3 V +/- 60 mV) and rises
9.6-9.8 ns: 9.6 ns low including edges, 9.2 ns at the level. All edges 200 ps.

| cycle | WBL A / B | rows written |
|---|---|---|
| 0 | 0 / VDD | the 14 neighbours (data benign for the target of their column) |
| 1 | VDD / VDD | rows 5 and 10 ('1') |
| 2 | 0 / 0 | row 5 ('0') |
| 3 | VDD / VDD | row 5 ('1' over '0'); **t0('1') = 39.8 ns** |
| 4 | 0 / 0 | row 10 ('0' over '1'); **t0('0') = 49.8 ns** |
| 5 on | VDD / 0 | hold: the neighbours' WWLs stay at -0.24 V |

**Time origin:** t0 = the end of the target row's own WWL release edge. Every retention time is counted from
its cell's t0.

Hold bias:
- A's WBL at VDD is the worst case for its '0'. B's WBL at 0 is the worst case for its '1'.
- WWL hold level is VDD. RWL = VDD. RBL is held at its precharge level (VDD) by the VDD source. VSS = 0.
- Active hold: from cycle 5 on, the neighbours' WWLs stay at the write level, so the neighbours are written
  the adverse data (A: '1' next to the '0'; B: '0' next to the '1') without a break. This is the DC
  equivalent of a neighbour write in every cycle at 96 % duty.
- The transient therefore contains:
  - the coupling step when the neighbours' storage nodes flip to the adverse data;
  - the bias of neighbours that are being written;
  - the target's worst static WBL bias.

Each column's retention is its worst cell: both data values in both instances.

Simulator settings:
- Models: `.lib sky130.lib.spice CORNER_mm`.
- Options: `gmin=1e-15 method=gear abstol=1e-14 chgtol=1e-17`, transient max step 20 us.
- Against a tight run (reltol 1e-4, abstol 1e-16, chgtol 1e-19): written '0' within 4 mV, SN at 2 ms
  within 4 mV. The default tolerances write a '0' 120 mV too low, because charge is not conserved.
- Mismatch: `setseed k; mc_source` for seeds 1..N in one ngspice process per netlist x corner (x temperature
  in the full set). The models are loaded once per process. Temperature and VDD loop inside.

## Criteria (spec/spec.tsv rows retention_voltage, retention_read)
- **Voltage.** '1': SN falls to min(V1w, VDD) - 0.3 V. '0': SN rises to V0w + 0.3 V. A written '0' above
  Vref - 0.2 V (Vref = VDD - 0.55 V) counts as retention 0.
- **Read, quasi-static.** Ird(SN(t)) is the DC drain current of the read device at the SN voltage of time t.
  - The read device is an nfet_01v8_lvt W0.42 L0.15 with its drain at the RBL precharge level (VDD) and its
    source and body at 0.
  - `rd_deck.tcl` sweeps lone devices per corner, temperature, VDD and seed: one per target cell, with its
    own mismatch draw (statistically the cell's read device), and one nominal reference. The reference uses
    `mult=1e8`, which divides the kit model's per-instance mismatch term by 1e4.
  - Iref = Ird_ref(VDD - 0.55 V), dI = 10 fF x 50 mV / 2 ns = 0.25 uA.
  - Ird rises monotonically with SN, so "Ird('1') >= Iref + dI" becomes "SN above the level where
    Ird = Iref + dI". For a '0', "below the level where Ird = Iref - dI".
- **Censoring.** A crossing not reached within 2000 us after t0 is reported as ">2000", never as 2000.
  Availability is 1 - 10 ns x 128 / Tret, with Tret = min(voltage, read). A censored Tret gives ">0.99936".
  `signoff/spec_check.tcl` passes a ">x" figure against a ">=" limit when x meets it; any other limit fails.

## Disturbance (neighbour writes, WBL toggling): what it is and how it is counted
Measured once per condition at seed 1 (the `DIST` lines; summary columns step/rate). In the full set this is
every corner x temperature x VDD; in the short form, 85 C 1.98 V. Three runs over a window of 20 cycles
starting at cycle 5:
- **static**: the idle hold.
- **nbr**: neighbour WWLs pulse every cycle while WBL stays at the hold level.
- **tog**: neighbour WWLs pulse and both WBLs toggle every cycle.

Signed towards failure, against static:
- **Coupling step.** The change over the first 2 cycles of nbr: the neighbours' storage nodes flip to the
  adverse data and couple through the SN-SN capacitance. The layout gives C(SN5,SN6) = 0.077 fF and
  C(SN5,SN4) = 0.017 fF. This is a one-time shift of about 0.1 V per neighbour-data flip. It is absent from
  the schematic netlist.
- **Per-cycle drift.** The change per cycle over the remaining 18 cycles, when the neighbours are in a
  periodic state. The tog drift is negative: the toggled WBL spends half its time at the benign level. The
  nbr drift sits at the bench's resolution (a few uV per cycle).
- **Why the drift is not extrapolated.** 1e-6 V per cycle over the 2e5 cycles of 2 ms would be 0.2 V, which
  is beyond what a 20-cycle window resolves. The retention figures instead come from the active hold above,
  which contains the step and the bias of continuously written neighbours by construction.

## Write L: why the cell has L = 0.19 um, not Release 1's 0.25 um

The first extracted short form (write L 0.25 um) failed retention_voltage at ss 27 C 1.62 V: one cell wrote its
weak '0' at 0.876 V, above Vref - 0.2 V = VDD - 0.75 V = 0.870 V, so its retention counts as 0. The 40-seed run of
the schematic column (2026-12-16, session 3, sch only, before it was stopped) put the worst written '0' at
0.869 V (ss) and **0.902 V (sf)** at 27 C 1.62 V, and the extracted column writes about 30 mV higher still.
The written '0' of a pfet write device is where its subthreshold tail stops after 9.2 ns (about WWL + |Vtp|),
plus the release feedthrough when WWL rises 1.9 V past the off device. What moves it (extracted column,
sf 27 C 1.62 V, 8 seeds x 2 cells, worst / spread; experiments in a scratch copy of the bench netlist):

| change | written '0' worst (V) | against L 0.25 | cost |
|---|---|---|---|
| none (L 0.25, WWL -0.24 V) | 0.901 | - | - |
| +0.2 / +0.4 fF on SN (ss) | -0.014 / -0.025 | small: the tail slows as C grows | an SN capacitor: a third device, about +0.3 um^2 per 0.4 fF |
| read L 0.15 -> 0.30 (ss) | about -0.010 | read gate is depleted in hold (RWL = VDD) | +0.15 um pitch height |
| write W 0.42 -> 0.84 (ss) | +0.035 | overlap feedthrough doubles, the tail gains only ln 2 | worse |
| SN contact poly.2 (0.21 um) from the WWL gate instead of 0.06 um (kept) | -0.006 | WWL-SN wiring C 57 -> 53 aF | none: the write strip has the room |
| WWL -0.27 / -0.30 V (sf) | -0.023 / -0.046 | 0.77 V per V of underdrive | not ours to take: the bench uses the band's worst end, -0.24 V |
| write L 0.20 (sf) | -0.029 | shorter channel: lower |Vtp|, more tail current | 85 C leakage 3x (fs 85 C 1.98 V: 62 us worst of 8) |
| **write L 0.18 (sf)** | **-0.046** | | 85 C leakage 6-8x (fs 85 C 1.98 V: 28 us worst of 8 seeds, **14.6 us worst of 40**) |

Only the write L moves the level by the 30-50 mV the worst of 40 cells needs without area or a third device.
The 40-seed run at L 0.18 um (session 3, before the shield) puts the sf 27 C 1.62 V '0' at 0.864 V, 6 mV under the limit, **but fs
85 C then fails its 20 us row (14.6 us worst of 40)**: the 8-seed probe above (28 us) did not contain the worst
cells. The hand model (`make build/measured/size_write_drawn.tsv`, with the extracted 0.6 fF of SN wiring)
predicts 17.9 us there: it saw the edge. L 0.20 does not clear the '0' limit for 40 cells; L 0.15 (the planted
fault) fails 85 C at 4.5 us. **With the neighbour coupling step of this layout, no write L meets both rows at the
-0.24 V end of the underdrive band**: L <= 0.18 for the 27 C weak '0', L >= about 0.2 for fs 85 C. In session 3 L 0.18 was kept
because its failure is the one the layout can remove (finding 1: a shield between mirrored storage nodes
measures 27 us); at L 0.25 the failing figure is the written level itself. Even the level shifter's goal
(-300 +/- 30 mV) would not rescue L 0.25: at -0.27 V its worst of 16 cells is still 0.878 V; only the band's
centre (-0.30 V, 0.855 V) would. Side effect: the cell pitch falls
to 1.950 x 0.965 um (45.1 % of our 6T). The goal (>= 200 us at 85 C at every corner) is given up at fs and ff.

### With the storage-node shield (session 4): L 0.19
The layout change of finding 1 is drawn (docs/gc2t_cell.md, "Storage-node shield"): RBL li and n diffusion on
the RBL edge between the mirrored rows' storage nodes; extracted SN-SN across that edge 80 -> 30 aF, the
coupling step of a held '0' at fs 85 C 1.98 V 0.145 -> 0.064 V (seed 1). The shield also adds 86 aF from SN to
RBL, which lowers the release kick: the weak '0' comes down by about 30 mV at the same L. That re-opens the
window. Extracted column with the shield, worst of 40 seeds (each L its own extraction):

| write L | written '0' sf 27 C 1.62 V (limit 0.870 V) | '0' retention fs 85 C 1.98 V (limit 20 us) |
|---|---|---|
| 0.18 | 0.834 V | 19.3 us: **fails** |
| **0.19** | **0.851 V** (19 mV margin) | **24.3 us** (1.22x) |
| 0.20 | 0.868 V (2 mV margin) | 37.9 us |

L 0.19 keeps margin on both rows and is the default now (lib/gc2t.tcl); the pitch is 1.950 x 1.020 um (47.6 %
of our 6T: the shield costs 0.045 um of height, L 0.19 another 0.01). The hand search (`size_write.tcl`), given
L 0.19 and 0.20 in its table, stops at 0.19 as well. Note on seeds: the mismatch of seed k is drawn per device
instance in netlist order, so a new extraction (another order) gives seed k other devices; worst-of-40 figures
compare, single seeds do not.

## Results

**Status (session 4: storage-node shield, write L 0.19 um):** the full set has run on the extracted column: 5
corners x 27/85 C x VDD 1.62/1.8/1.98 x **40 seeds** (rcx, the figures held against the table); the schematic
column ran **40 seeds** as well (printed beside, not held). Each rcx deck ran as two processes (seeds 1..20 with
the disturbance windows, 21..40 without), each sch deck as seeds 1..5 with the windows and 6..40 without, otherwise as `make retention` writes it; `docs/retention_seeds.tsv` and
`docs/retention_distribution.png` are from this run. Previous cell (L 0.18, no shield) in git history.
Re-run whole in session 7 (`make build/measured/retention.tsv`, 2 cores, one ngspice thread per process, one
process per netlist x corner x temperature): the same figures within 0.1 us and 2 mV (the seed-split processes
of session 4 start each seed group from its own operating point); the tables below are that run's. The median
column of a condition whose upper middle seed is censored is printed as its lower bound (">1954.8": the 20th of the
40 sorted figures is 1909.6 us, the 21st lies beyond the 2000 us window); session 4 printed the mean of a figure and 1e99 there.

Retention per corner/temp/VDD (us; '>2000' = not reached in the 2000 us window; worst and median over seeds; active hold: neighbours written the adverse data continuously)

| corner | T | VDD | rcx volt worst / median | rcx read worst / median | sch volt worst / median | sch read worst / median | V0w max (rcx) | V1w min (rcx) | coupling step '0' / '1' (rcx, V) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 27 | 1.62 | >2000 / >2000 | >2000 / >2000 | >2000 / >2000 | >2000 / >2000 | 0.751 | 1.807 | 0.0414 / 0.0378 |
| tt | 27 | 1.8 | >2000 / >2000 | >2000 / >2000 | >2000 / >2000 | >2000 / >2000 | 0.787 | 1.995 | 0.0475 / 0.0431 |
| tt | 27 | 1.98 | >2000 / >2000 | >2000 / >2000 | >2000 / >2000 | >2000 / >2000 | 0.818 | 2.178 | 0.0537 / 0.0483 |
| tt | 85 | 1.62 | 447.8 / 625.8 | 844.5 / 1020.3 | 375.0 / 1212.9 | 674.5 / >1954.8 | 0.650 | 1.809 | 0.0454 / 0.0396 |
| tt | 85 | 1.8 | 416.8 / 590.6 | 1091.2 / 1374.3 | 347.8 / 1125.7 | 830.9 / >2000 | 0.683 | 1.995 | 0.0516 / 0.0445 |
| tt | 85 | 1.98 | 385.8 / 554.4 | 1328.9 / 1718.0 | 317.5 / 1012.4 | 970.7 / >2000 | 0.714 | 2.185 | 0.0579 / 0.0493 |
| ss | 27 | 1.62 | >2000 / >2000 | >2000 / >2000 | >2000 / >2000 | >2000 / >2000 | 0.825 | 1.818 | 0.0383 / 0.0353 |
| ss | 27 | 1.8 | >2000 / >2000 | >2000 / >2000 | >2000 / >2000 | >2000 / >2000 | 0.863 | 2.005 | 0.0444 / 0.0404 |
| ss | 27 | 1.98 | >2000 / >2000 | >2000 / >2000 | >2000 / >2000 | >2000 / >2000 | 0.898 | 2.186 | 0.0504 / 0.0456 |
| ss | 85 | 1.62 | 743.4 / 784.7 | 872.0 / 991.2 | >2000 / >2000 | >2000 / >2000 | 0.730 | 1.818 | 0.0422 / 0.0373 |
| ss | 85 | 1.8 | 708.9 / 749.9 | 1301.0 / 1418.2 | >2000 / >2000 | >2000 / >2000 | 0.767 | 2.005 | 0.0483 / 0.0423 |
| ss | 85 | 1.98 | 672.7 / 714.2 | 1737.3 / 1849.9 | >2000 / >2000 | >2000 / >2000 | 0.799 | 2.191 | 0.0546 / 0.0472 |
| ff | 27 | 1.62 | >2000 / >2000 | >2000 / >2000 | >2000 / >2000 | >2000 / >2000 | 0.676 | 1.802 | 0.0446 / 0.0403 |
| ff | 27 | 1.8 | >2000 / >2000 | >2000 / >2000 | >2000 / >2000 | >2000 / >2000 | 0.707 | 1.988 | 0.0508 / 0.0456 |
| ff | 27 | 1.98 | >2000 / >2000 | >2000 / >2000 | >2000 / >2000 | >2000 / >2000 | 0.737 | 2.171 | 0.0572 / 0.0508 |
| ff | 85 | 1.62 | 93.4 / 221.9 | 221.2 / 463.5 | 40.9 / 140.9 | 87.5 / 277.5 | 0.567 | 1.803 | 0.0488 / 0.0402 |
| ff | 85 | 1.8 | 83.7 / 201.0 | 270.8 / 581.4 | 37.5 / 129.1 | 103.9 / 334.9 | 0.598 | 1.986 | 0.0551 / 0.0446 |
| ff | 85 | 1.98 | 74.8 / 181.4 | 317.3 / 693.3 | 34.3 / 117.7 | 118.8 / 386.0 | 0.629 | 2.173 | 0.0615 / 0.0492 |
| sf | 27 | 1.62 | >2000 / >2000 | >2000 / >2000 | >2000 / >2000 | >2000 / >2000 | 0.851 | 1.807 | 0.0368 / 0.0335 |
| sf | 27 | 1.8 | >2000 / >2000 | >2000 / >2000 | >2000 / >2000 | >2000 / >2000 | 0.889 | 1.991 | 0.0426 / 0.0383 |
| sf | 27 | 1.98 | >2000 / >2000 | >2000 / >2000 | >2000 / >2000 | >2000 / >2000 | 0.926 | 2.181 | 0.0487 / 0.0434 |
| sf | 85 | 1.62 | 788.3 / 809.4 | 834.2 / 962.2 | >2000 / >2000 | >2000 / >2000 | 0.749 | 1.809 | 0.0406 / 0.0355 |
| sf | 85 | 1.8 | 753.1 / 774.3 | 1267.5 / 1393.9 | >2000 / >2000 | >2000 / >2000 | 0.788 | 1.997 | 0.0466 / 0.0402 |
| sf | 85 | 1.98 | 717.0 / 739.0 | 1705.1 / 1833.4 | >2000 / >2000 | >2000 / >2000 | 0.822 | 2.179 | 0.0527 / 0.045 |
| fs | 27 | 1.62 | >2000 / >2000 | >2000 / >2000 | 952.0 / >2000 | 1784.3 / >2000 | 0.633 | 1.807 | 0.0469 / 0.0426 |
| fs | 27 | 1.8 | >2000 / >2000 | >2000 / >2000 | 873.0 / >2000 | >2000 / >2000 | 0.664 | 1.992 | 0.0533 / 0.0478 |
| fs | 27 | 1.98 | >2000 / >2000 | >2000 / >2000 | 761.5 / >2000 | >2000 / >2000 | 0.693 | 2.183 | 0.0597 / 0.0531 |
| fs | 85 | 1.62 | 29.8 / 80.2 | 76.1 / 181.9 | 12.0 / 41.3 | 27.5 / 86.5 | 0.529 | 1.810 | 0.051 / 0.0386 |
| fs | 85 | 1.8 | 27.0 / 72.7 | 92.0 / 225.0 | 11.2 / 38.4 | 32.4 / 103.3 | 0.560 | 1.998 | 0.0574 / 0.0423 |
| fs | 85 | 1.98 | 24.3 / 65.7 | 107.3 / 266.2 | 10.5 / 35.6 | 36.8 / 118.7 | 0.591 | 2.181 | 0.064 / 0.0465 |

Worst over VDD per corner/temp against the hand prediction (analysis/size_write.tcl, worst VDD, tt_mm worst-of-40 factors)

| corner | T | volt rcx | volt sch | volt hand | read rcx | read sch | read hand | availability rcx |
|---|---|---|---|---|---|---|---|---|
| tt | 27 | >2000 | >2000 | >2000 | >2000 | >2000 | >2000 | >0.99936 |
| tt | 85 | 385.8 | 317.5 | 603.3 | 844.5 | 674.5 | 1123.8 | 0.99668 |
| ss | 27 | >2000 | >2000 | >2000 | >2000 | >2000 | >2000 | >0.99936 |
| ss | 85 | 672.7 | >2000 | 1024.1 | 872.0 | >2000 | 1472.6 | 0.99810 |
| ff | 27 | >2000 | >2000 | >2000 | >2000 | >2000 | >2000 | >0.99936 |
| ff | 85 | 74.8 | 34.3 | 120.5 | 221.2 | 87.5 | 294.1 | 0.98290 |
| sf | 27 | >2000 | >2000 | >2000 | >2000 | >2000 | >2000 | >0.99936 |
| sf | 85 | 717.0 | >2000 | 1085.3 | 834.2 | >2000 | 1471.2 | 0.99821 |
| fs | 27 | >2000 | 761.5 | >2000 | >2000 | 1784.3 | >2000 | >0.99936 |
| fs | 85 | 24.3 | 10.5 | 39.4 | 76.1 | 27.5 | 99.8 | 0.94742 |

Disturbance (seed 1, V, towards failure) over all conditions: neighbour-data coupling step '1' up to 0.0531, '0' up to 0.064; per-cycle drift in the periodic state: '1' nbr -0.0014..0.0002, tog -0.00074..-3.3e-07; '0' nbr -7.6e-06..4.7e-06, tog -8.9e-05..8.8e-06 V/cycle
worst condition: rcx fs 85 1.98

### Findings (shield, write L 0.19 um)
1. **Every retention and availability row passes on the extracted column.** The shortest: **fs 85 C 24.3 us**
   at 1.98 V (limit 20 us; 14.6 us before the shield), availability 0.947 (limit 0.936). Read criterion: fs 85 C
   76.0 us. The worst written '0' is **0.851 V at sf 27 C 1.62 V** (limit Vref - 0.2 V = 0.870 V).
2. **The shield halves the neighbour step:** coupling step of a held '0' 0.145 -> 0.064 V (fs 85 C 1.98 V),
   '1' 0.121 -> 0.053 V. All 85 C figures rose: tt 271 -> 386 us, ss 479 -> 673, ff 45 -> 75, sf 510 -> 717.
3. **Schematic beside (40 seeds):** fs 85 C 10.5 us and ff 85 C 34.3 us; fs 85 C is below the limit. The
   schematic column has no wiring capacitance on SN (0.35 fF extracted) and no shield, so the same leakage
   moves a smaller node. The extracted figure is held because the layout is what gets built; the hand model,
   with the extracted SN wiring, gives 39.4 us.
4. The brief's write-L fault (L 0.15) still fails (short form: ff/fs 85 C, `make retention-short`).

### Goal check (>= 2 ms at 27 C, >= 200 us at 85 C, worst of 40, every corner)
- 27 C: **met at every corner** (fs 27 C is now >2000 us; it was 1336 us).
- 85 C: met at tt (386), ss (673), sf (717); missed at ff (75 us) and fs (24.3 us). What would reach it: the 85 C
  '0' is lost to the write device's subthreshold current from WBL = VDD; a WBL hold level below VDD (the real
  write path holds its high level at VDD - 0.45 V: >= 722 us at fs 85 C, below) or a WWL hold level above VDD
  (a boosted word-line rail) cut that current by orders of magnitude. Both are periphery choices; the cell alone
  is at its L window (section "Write L").

### What the real write path changes (docs/write_test.md, issue #8)
- Written '0': the real level shifter holds WWL at -0.27..-0.36 V (not -0.24 V) for 7.9-8.3 ns and writes the '0'
  23-81 mV lower than this bench; the '0' figures here are on the safe side.
- Written '1': the WBL follower drives '1' from VDD - 0.45 V, so the real '1' lands at VDD - 0.14..0.22 V, 0.31-0.43 V
  below this bench's VDD + 0.2 V. The '1' criteria here ('1' droop from min(V1w, VDD); read current) are therefore
  optimistic for the real path; the '1' side has to be re-run with WBL('1') = VDD - 0.45 V (not done this session).
- **Re-run (session 4), `ret_deck.tcl -wbl1drop 0.45`** (WBL's '1' level VDD - 0.45 V for the writes and the hold;
  everything else as the table's bench, WWL -0.24 V), extracted column with the shield, write L 0.19, fs and ff
  85 C, VDD 1.62 / 1.98 V, seeds 1..10: the written '1' lands at 1.400-1.408 V (1.62 V) and 1.777-1.787 V (1.98 V),
  i.e. VDD - 0.19..0.22 V, and **no '1' cell crosses either criterion within 2000 us** (held with WBL = 0, the
  '1' loses only junction current: its write device sits at Vsg < 0). With WBL's high level at VDD - 0.45 V the
  '0' held against it lasts >= 722 us at fs 85 C 1.98 V (24 us with WBL = VDD): the table's bench (WBL = VDD) stays
  the worst case for the '0' and is what the rows hold.

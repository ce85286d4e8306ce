# Read-path block layouts (issue #9 item 8)

The read-path blocks of `benches/read_path/rp_blocks.spice` (docs/read_path.md) as generated Magic cells, each
with its xschem symbol and schematic from the same parameter set, signed off like every other cell
(`signoff/cellsets/read_path.tsv` -> `make signoff`), layout intent checked (`make layoutcheck`), extracted
(`make rp-extract`) and run in the read bench (`make rp-ext-bench`). The sense amplifier is `sa_strongarm`
(blocks/sa.tcl, docs/sa.md) and is not repeated here.

## Cells

| cell | generator | contents (sizes = rp_blocks.spice / rp_deck.tcl `S` defaults) | pins |
|---|---|---|---|
| rp_pre | blocks/rp_pre.tcl | NMOS precharge nfet_01v8 `w` 4 / `l` 0.15 (PREW) | RBL PC VDD VSS |
| rp_bleq | blocks/rp_bleq.tcl | EA (RBL-RBL_ref) and EB (RBL_rep-RBL_ref), pfet_01v8 `w` 2 (BLEQW) / 0.15, each `nf` = 2 fingers of 1 um, palindrome EA EB EB EA | RBL RBLREF RBLREP EQB VDD **VSS** (guard ring) |
| rp_ref | blocks/rp_ref.tcl | `neq` = 4 equalizing units (pfet 1/0.5 EQPW/EQPL, nfet 0.42/2 EQNW/EQNL) on E; the reference cell = the real lib/gc2t.tcl cell (write hvt 0.42/`ref_lw` 0.25, read lvt 0.42/`ref_lr` 0.38 = RDL) in a 1 x 1 lib/gcarray.tcl array (dummy ring of real cells, tap frame) | RBLREF RWLREF EQ EQB WREF SNREF VDD VSS |
| rp_rep | blocks/rp_rep.tcl | replica column: `rows` = 16 real gain cells (lib/gcarray.tcl, `rows` x 1 with dummy rows/columns), every line tied (below) | RBLREP RWLREP VDD VSS |
| rp_sae | blocks/rp_sae.tcl | replica load CREP (nfet gate 4/3), N1 = NOR2(RBLREP, PC) (RBLREP pfet 0.42/0.15 in series with PC pfet 2, nfets 1 and 0.42 in parallel), ISO = NOT N1 (2/1), SAE = NOT ISO (4/2), ISOB = NOT ISO (2/1) | RBLREP PC SAE ISO ISOB VDD VSS |
| rp_iso | blocks/rp_iso.tcl | per input: transmission gate (nfet_01v8_lvt + pfet_01v8, ISOW 8), input precharge (IPREW 4), kick-compensation capacitor (nfet gate on the input, S/D on SAE, CHW 2 / CHL 1); every device `nf` = 2 fingers of W/2 | RBL RBLREF INP INN ISO ISOB PC SAE VDD VSS |

Every size of rp_blocks.spice is a generator parameter (names in each file's header), so a size change of the
circuit is a parameter change in `signoff/cellsets/read_path.tsv`. Differences from the bench netlist, all on
purpose: rp_bleq has a VSS pin (its guard ring); rp_bleq and rp_iso draw each device as two fingers of half W (the
schematic says so: `W/2, mult 2`; the bench's single W device is the same total W); the reference cell and the
replica column carry the array's dummy cells (real devices, loading RBLREF / RWLREF like an array does); the
replica row is the top row of its column (the bench: row 5).

## Layout

**Row engine** (`blocks/rp_rows.tcl`, no cell of its own): a block is a list of device columns {nfet pfet}; each
device is lib/mos.tcl's nf=1 device painted flat (through `uct::wwl_ls::odraw`, the project's offset painter).
n row at the bottom with a continuous p+ tap strip and metal1 VSS strip, a channel of metal1 tracks (one per
signal net), p row above with an n+ tap strip and VDD strip in one nwell. Every terminal that is not a source on
its row's rail gets a via1 and a metal2 vertical to its track; if two verticals of different nets of one column
would collide, the column is split into an n and a p column and the placement redone. A dummy column (the unit of
the row-end device, all terminals on the rail) at both ends of every row; one closed p+ guard ring round the block,
tied to the VSS strip in metal1 (rp_bleq, without an n row: the ring carries the VSS port). With `centre` the
channels of a row are centred on its widest device, so that a palindromic row puts every matched group's centroid
on one point.

**rp_ref**: the engine's units, then the 1 x 1 array to the right with its bottom VSS rail on the engine's VSS
strip. E leaves its track down a metal2 vertical to a metal2 bus under both and goes up the array's WBL0 column;
VDD joins the array's VDD rail through a metal2 vertical; WREF, RWLREF, RBLREF are the array's own pins, SNREF the
cell's storage-node li.

**rp_rep** (the replica column holds its levels by itself, no initial condition needed):
- the top active row (i = rows-1) is the replica cell: WWL at VSS, its WBL segment at VDD, so the write pfet holds
  SN at VDD (a strong '1'); its RWL is the pin RWLREP;
- its WBL partner (i = rows-2, sharing the WBL contact) holds the same '1'; its RWL is tied to RBLREP (via2 +
  metal3 over the array to the RBL column), so its read device (D = S = RBLREP) loads the line and draws nothing;
- the other rows hold a '0': WWL at VSS and WBL at VSS (the pfet's weak '0'), RWL at VDD (read device off);
- the WBL column is cut (metal2) below the partner row; the upper segment runs up over the top frame to its VDD
  rail, the lower one has a via1 onto the bottom VSS rail. All WWL pins share a metal1 bar in the left margin from
  the bottom to the top VSS rail; the '0' rows' RWL lines join the bottom dummy row's VDD jumper, extended upwards.

Library fix found on the way (lib/gcarray.tcl `gap`): with an odd row count and a long read L (0.5 um, the
reference cell) the lifted top dummy row's read diffusion touched the last row's WWL poly (Magic poly.4, 12
errors; the KLayout deck did not flag it). The lift now also keeps poly.4; cells with the default cell are
unchanged (their lift is set by difftap.3).

## Sign-off (build/reports/signoff.tsv, layoutcheck.tsv; 2026-12-16)

| cell | KLayout DRC (feol beol offgrid) | Magic drc(full) | LVS (netgen) | area um^2 | layout check |
|---|---|---|---|---|---|
| rp_pre | 0 | 0 | match uniquely | 41.6 | ring present/closed/contacted/metal1, dummies at row ends |
| rp_bleq | 0 | 0 | match uniquely | 55.5 | ring, dummies, **centroid** (EA, EB: 0.0 nm apart) |
| rp_ref (eqnw 0.5, ref_lr 0.38) | 0 | 0 | match uniquely | 321.2 | ring |
| rp_rep | 0 | 0 | match uniquely | 187.3 | ring |
| rp_sae (NOR reset, crepw 8) | 0 | 0 | match uniquely | 336.1 | ring, dummies |
| rp_iso (lvt TG W 8, kick caps to SAE, tracks RBL INP ISO INN RBLREF) | 0 | 0 | match uniquely | 497.0 | ring, dummies, **centroid_rows** (8 groups, n row and p row) |

Session 5 (integration, branch read-int): the variant cells rp_iso_v2, rp_sae_pcr and rp_ref_lr038 are gone; their
parameters are the defaults of rp_iso, rp_sae and rp_ref (the old rp_sae topology, NOR(N1, SAE), is removed from the
generator: parameter `pc_reset` no longer exists). **One parameter set**: each row of
`signoff/cellsets/read_path.tsv` lists every parameter of its block and equals the generator's `defaults`
(`signoff/rp_oneset.tcl`, in t_94, with a planted row off its default that must FAIL), and
`benches/read_path/rp_deck.tcl` fills the `@NAME@` sizes of `rp_blocks.spice` from the same rows; a parameter that
the netlist draws fixed (L 0.15 of the logic, nf 2, the reference cell's write device 0.42/0.25, the TG model, the
capacitors' net) must equal the netlist's value, else rp_deck stops naming row, parameter and value (planted in t_94:
rp_pre l 0.2). The reference read L is 0.38 (drawable; 0.375 was not).

No property errors; no black box of our own cells (every cell is flat, kit devices only).

Layout-check addition (signoff/layoutcheck.tcl): `pattern CCrow` -> check `centroid_rows`: every matched group lies
in one row and, row by row, the centroids of that row's groups coincide within 5 nm. `pattern CC` (every group on
one point) cannot hold in a block with an n row and a p row; CCrow is the per-row form.

## Planted faults (signoff/faults_rp.sh, rows in build/reports/faults.tsv, asserted by tests/t_18 and t_94)

| fault | catcher | result |
|---|---|---|
| rp_control_clean: rp_ref and rp_iso as generated | none | DRC 0/0, LVS match, layout check clean (the control) |
| rp_ref_sn_short: li bridge from the reference cell's storage node SNREF to its WBL (the equalized node E) | LVS | caught: netgen "Top level cell failed pin matching" (SNREF -> node E) |
| rp_iso_finger_removed: one finger of the RBL-side isolation nfet erased | layout check centroid_rows | caught: in-row centroid offset 10 um |

## Extraction and the read bench (`make rp-ext-bench`, benches/read_path/rp_ext.tcl)

The read bench of docs/read_path.md (rp_deck.tcl, unchanged) on the extracted 16-row column and the extracted
sense amplifier, twice: `blk` with the schematic blocks of rp_blocks.spice, `ext` with the extracted cells
(signoff/extract_rc.sh, C and R) and the extracted rp_rep as the replica column. tt ss ff, 27 C, 1.8 V, the two
stored states of `make read-path` ('0' at 0.9 V over a 0.8 V background, '1' at VDD over fresh '1's).
build/reports/read_path_ext.tsv:

| corner | state | right read blk / ext | margin at SAE mV blk / ext | replica delay t_dev ns blk / ext | t_sa ns blk / ext | read_cycle ns blk / ext | energy pJ blk / ext | SNREF at SAE V blk / ext |
|---|---|---|---|---|---|---|---|---|
| tt | '0' (0.9 V) | yes / yes | 63.8 / 110.8 | 1.195 / 1.181 | 0.694 / 0.630 | 3.539 / 3.461 | 9.73 / 6.45 | 0.869 / 1.152 |
| tt | '1' (VDD) | yes / yes | 160.9 / 51.9 | 1.254 / 1.214 | 0.762 / 0.817 | 3.666 / 3.682 | 11.33 / 8.01 | 0.865 / 1.144 |
| ss | '0' | yes / **no** | 58.6 / 96.2 | 1.347 / 1.384 | 0.800 / (wrong output also rose) | 3.797 / >8.50 | 8.09 / 4.70 | 0.923 / 1.210 |
| ss | '1' | yes / yes | 156.0 / **10.3** | 1.410 / 1.408 | 0.889 / 1.163 | 3.950 / 4.222 | 9.25 / 5.83 | 0.916 / 1.200 |
| ff | '0' | yes / yes | 58.5 / 122.0 | 1.051 / 1.055 | 0.579 / 0.540 | 3.280 / 3.245 | 10.82 / 7.51 | 0.822 / 1.088 |
| ff | '1' | yes / yes | 184.2 / 46.7 | 1.102 / 1.086 | 0.604 / 0.710 | 3.356 / 3.446 | 12.88 / 9.50 | 0.818 / 1.084 |

(After merging main's gc2t with the SN shield, pitch 1.020 um, write L 0.19 in the column; the reference cell
keeps ref_lw 0.25 and ref_lr 0.5 of rp_blocks.spice. Before the merge the figures were within 7 mV / 0.05 ns.)

What moves, and where it comes from (one extracted block at a time in the schematic-block bench, tt, '0'):
- **The reference level.** SNREF sits 0.26-0.28 V higher with the extracted rp_ref (0.87 -> 1.15 V at tt; the
  same with rp_ref alone extracted: 1.10 V). The reference cell is now the real cell with its layout coupling
  (the WREF release kick and the read word line's coupling onto SNREF are larger than the schematic devices'
  overlap capacitance), so RBL_ref falls faster: the '0' margin grows (64 -> 111 mV), the '1' margin shrinks
  (161 -> 52 mV at tt, **156 -> 10 mV at ss**, below the 50 mV the sense amplifier is specified to resolve).
  The equalizer ratio (EQNW/EQNL/EQPW/EQPL) or RDL has to be re-centred on the extracted rp_ref: a parameter change
  of rp_ref (this is the circuit's call, issue #9 item 2; not done here).
- **The replica delay.** With the first layout of rp_sae the replica fired 0.1-0.4 ns later (the first inverter's
  weak pfet drives N1, which had 10.7 fF of wiring); with N1's gates placed next to it (8.1 fF) the extracted path
  is within 0.07 ns of the schematic one at every corner.
- **The start level of the evaluated read** (the lines after the 1.5 ns precharge): 0.2-0.3 V lower with all
  blocks extracted (tt RBL 1.43 -> 1.17 V); rp_iso alone accounts for 0.08 V, the others alone for < 0.03 V each.
  Not traced further.
- **Energy per read** drops by ~30 %: less charge is put back in the short precharge (the lower start level).
- **ss '0' read wrong** with the extracted blocks although the latch sees +99 mV at SAE: the right output rises,
  the wrong one rises too later in the window (the read-circuit branch is reworking the SAE / isolation timing;
  to be re-run on its version).

## Open / not done

- **Circuit sizes against the read-circuit branch** (its commit 5725492, seen 11:50): rp_sae there is the new
  topology (N1 = NOR(RBLREP, PC), ISO = NOT N1, SAE = NOT ISO, ISOB = NOT ISO; I1RPW 2, XN1B 0.42, I2PW 2,
  I2NW 1, I5PW 2, I5NW 1; pin PC): generator parameter `pc_reset 1`, signed off as rp_sae_pcr. rp_iso there: lvt
  TG nfets, ISOW 8, IPREW 4, kick-compensation caps CHW 2 / CHL 1 with S/D on SAE (pin SAE): `iso_nmodel
  nfet_01v8_lvt cap_net SAE`, signed off as rp_iso_v2. RDL 0.375: **not drawable** with the library cell (gc2t
  W/L in 0.01 um steps, rule lib.gc_grid, so that its contacts centre on the 5 nm grid); rp_ref_lr038 (0.38) is
  signed off, the circuit should pick 0.37 or 0.38. Unchanged there: PREW 4, EQPW/EQPL 1/0.5, EQNW/EQNL 0.42/2,
  I1PW/I1PL/I1NW 0.42/0.15/1, CREPW/CREPL 4/3, BLEQW 2. The cells named rp_sae / rp_iso / rp_ref (defaults) follow
  main's rp_blocks.spice (46370a7); when read-circuit lands, the switch is the parameter row in
  signoff/cellsets/read_path.tsv. The extracted-block bench (rp_ext.tcl) ran on main's circuit only.
- The reference needs re-centring on the extracted rp_ref (above); the ss '0' read with the extracted blocks.
- Bench rows are not held by signoff/spec_check.tcl (read_cycle stays the column-extracted figure of
  docs/read_path.md); rp_ext.tcl runs 3 corners at 27 C, 1.8 V only (about 5 min on 2 cores), not in make test.
- rp_ref and rp_rep carry the `ringed` intent only: the array part is not a full lib/gcarray.tcl array (its lines
  are tied), so the gc_* checks do not apply; the equalizer rows of rp_ref have their dummies but are not
  checked as rows (the array rows overlap them in y).
- The replica's WBL partner row holds a '1' too (the shared WBL contact); its read device is made harmless (RWL on
  RBLREP) but it adds its junctions to RBLREP.
- No fuzz_params for the rp_* families (keeps make test inside its budget); illegal-parameter cases are in
  tests/cases/illegal/rp_*.tsv.

# Read-path block layouts (issue #9 item 8)

The read-path blocks of `benches/read_path/rp_blocks.spice` (docs/read_path.md) as generated Magic cells, each
with its xschem symbol and schematic from the same parameter set, signed off like every other cell
(`signoff/cellsets/read_path.tsv` -> `make signoff`), layout intent checked (`make layoutcheck`), extracted
(`make rp-extract`) and run in the read bench (`make rp-ext-bench`). CACE datasheets of the extracted blocks in that bench: docs/rp_precharge_datasheet.md
(rp_pre + rp_bleq) and docs/rp_sense_datasheet.md (rp_ref + rp_rep + rp_sae + rp_iso with the latch), `make
datasheet-read-path` (docs/read_path.md, "Datasheets"). The sense amplifier is `sa_strongarm`
(blocks/sa.tcl, docs/sa.md) and is not repeated here.

## Cells

| cell | generator | contents (sizes = rp_blocks.spice / rp_deck.tcl `S` defaults) | pins |
|---|---|---|---|
| rp_pre | blocks/rp_pre.tcl | PMOS precharge to VDD (session 6; was an NMOS, docs/read_path.md "Session 6"): pfet_01v8 `w` 4 / `l` 0.15 (PREW), gate PCB, one p row with row-end dummies in an nwell, closed p+ guard ring carrying VSS | RBL PCB VDD VSS |
| rp_bleq | blocks/rp_bleq.tcl | EA (RBL-RBL_ref) and EB (RBL_rep-RBL_ref), pfet_01v8 `w` 2 (BLEQW) / 0.15, each `nf` = 2 fingers of 1 um, palindrome EA EB EB EA | RBL RBLREF RBLREP EQB VDD **VSS** (guard ring) |
| rp_ref | blocks/rp_ref.tcl | `neq` = 4 equalizing units (pfet 2/0.5 EQPW/EQPL (session 6; was 1), nfet 0.42/2 EQNW/EQNL) on E; the reference cell = the real lib/gc2t.tcl cell (write hvt 0.42/`ref_lw` 0.25, read lvt 0.42/`ref_lr` 0.38 = RDL) in a 1 x 1 lib/gcarray.tcl array (dummy ring of real cells, tap frame) | RBLREF RWLREF EQ EQB WREF SNREF VDD VSS |
| rp_rep | blocks/rp_rep.tcl | replica column: `rows` = 16 real gain cells (lib/gcarray.tcl, `rows` x 1 with dummy rows/columns), every line tied (below) | RBLREP RWLREP VDD VSS |
| rp_sae | blocks/rp_sae.tcl | replica load CREP (nfet gate 4/3), N1 = NOR2(RBLREP, PC) (RBLREP pfet 0.42/0.15 in series with PC pfet 2, nfets 1 and 0.42 in parallel), ISO = NOT N1 (2/1), SAE = NOT ISO (4/2), ISOB = NOT ISO (2/1) | RBLREP PC SAE ISO ISOB VDD VSS |
| rp_iso | blocks/rp_iso.tcl | per input: transmission gate (nfet_01v8_lvt + pfet_01v8, ISOW 8), input precharge to VDD (pfet, IPREW 4, gate PCBI = NOT PC from the block's inverter 2/1 on the centre line; session 8, was an nfet from PC), kick-compensation capacitor (nfet gate on the input, S/D on SAE, CHW 0.84 / CHL 0.15 since session 6; was 2 / 1); every device `nf` = 2 fingers of W/2 | RBL RBLREF INP INN ISO ISOB PC SAE VDD VSS |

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
| rp_ref (eqnw 0.42, ref_lr 0.37) | 0 | 0 | match uniquely | 320.1 | ring |
| rp_rep | 0 | 0 | match uniquely | 187.3 | ring |
| rp_ref_pair (rp_ref with ref_wr 0.84: the reference of a column pair, signoff/cellsets/array_read.tsv; session 8) | 0 | 0 | match uniquely | 355.8 | ring |
| rp_sae (NOR reset, crepw 4) | 0 | 0 | match uniquely | 258.2 | ring, dummies |
| rp_iso (lvt TG W 8, kick caps to SAE, tracks RBL INP ISO INN RBLREF; session 8: pfet input precharge + PC inverter) | 0 | 0 | match uniquely | 480.9 | ring, dummies, **centroid_rows** (8 groups, n row and p row) |

Session 5 (integration, branch read-int): the variant cells rp_iso_v2, rp_sae_pcr and rp_ref_lr038 are gone; their
parameters are the defaults of rp_iso, rp_sae and rp_ref (the old rp_sae topology, NOR(N1, SAE), is removed from the
generator: parameter `pc_reset` no longer exists). **One parameter set**: each row of
`signoff/cellsets/read_path.tsv` lists every parameter of its block and equals the generator's `defaults`
(`signoff/rp_oneset.tcl`, in t_94, with a planted row off its default that must FAIL), and
`benches/read_path/rp_deck.tcl` fills the `@NAME@` sizes of `rp_blocks.spice` from the same rows; a parameter that
the netlist draws fixed (L 0.15 of the logic, nf 2, the reference cell's write device 0.42/0.25, the TG model, the
capacitors' net) must equal the netlist's value, else rp_deck stops naming row, parameter and value (planted in t_94:
rp_pre l 0.2). The reference read L is 0.37 (drawable; 0.375 was not; docs/read_path.md for the choice).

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

The read bench of docs/read_path.md (rp_deck.tcl) on the extracted 16-row column and the extracted sense amplifier,
twice: `blk` with the schematic blocks of rp_blocks.spice, `ext` with the extracted cells (signoff/extract_rc.sh, C and
R) and the extracted rp_rep as the replica column. Session 5: full form (tt ss ff sf fs x 27/85 C x 1.62/1.8/1.98 V x
the two stored states), `-measured build/measured/read_path_ext.tsv` (rows read_cycle and read_margin from the
extracted blocks, held by spec_check in `make`; schematic-block figure beside), `-extcells` (take only some blocks
extracted, to trace a shift to one block) and `-kinds` (ext only, for screens).

**Result: the extracted blocks do not read right at every condition** (issue #9 item 2 open; the analysis, the
block-by-block trace and every re-centring tried are in docs/read_path.md, "Session 5"). Summary at ss 27 C 1.62 V:
the extracted rp_ref holds SNREF 0.2 V above the schematic one; the extracted rp_iso shrinks the read window
('0' + '1' margin at the latch inputs) from ~150 to ~60 mV; the extracted rp_sae enables 0.36-0.56 ns later, and
then the latch does not resolve a '0' at the low input common mode. Re-centring the equalizer ratio moves the
margin from one state to the other without opening the window; a full run of the best screen (eqnw 0.5, crepw 8)
read every '1' wrong above 1.62 V with the extracted blocks, so it was not adopted.

Layout change from this: **rp_iso's channel tracks are ordered RBL INP ISO INN RBLREF** (ISO between the two inputs):
the extracted coupling ISO->INP / ISO->INN went from 0.70 / 3.10 fF to 2.92 / 2.90 fF, INP-INN from 3.6 to 1.1 fF.

Screen of the committed sizes (eqnw 0.42, crepw 4, RDL 0.37, the rp_iso track fix), extracted blocks, 27 C 1.62 V
(`rp_ext.tcl -kinds ext -corners "ss tt" -temps 27 -vdds 1.62`, build/rp/fin.tsv); the schematic-block figures are
those of the RDL check in docs/read_path.md (same sizes):

| corner | state | right (ext) | margin at SAE ext (mV) | margin sch-blocks (mV) | t_dev ext (ns) | read_cycle ext (ns) | SNREF at SAE ext (V) |
|---|---|---|---|---|---|---|---|
| ss | '0' (0.9 V) | **no** (no decision) | 59.7 | 53.3 | 1.832 | >8.5 | 1.123 |
| ss | '1' (VDD) | **no** (no decision) | 0.7 | 92.7 | 1.836 | >8.5 | 1.122 |
| tt | '0' | yes | 113.2 | 106.4 | 1.530 | 4.422 | 1.068 |
| tt | '1' | **no** | -3.2 | 79.7 | 1.551 | >8.5 | 1.067 |

Worst held figures (extracted blocks) therefore: read_margin < 0 (tt 27 C 1.62 V, '1'), read_cycle >8.5 ns (censored:
no right decision in the window; ss and tt 27 C 1.62 V). The full 60-condition run of these sizes was not made in
this session: `make rp-ext-bench` was started and stopped for the tests after the 60 schematic-block runs and 5
extracted-block runs (build/rp/ext_bench_final_partial). Extracted blocks, tt 27 C: '0' right at 1.62 / 1.8 / 1.98 V
(113 / 216 / 258 mV), '1' **wrong** at 1.62 and 1.8 V (-3.2 / -21.9 mV). Schematic blocks (the figure printed beside):
**60 of 60 reads right, read_margin worst 53.3 mV (ss 27 C 1.62 V, '0'), read_cycle worst 7.77 ns (fs 27 C 1.62 V,
'1')**; per corner worst margin: tt 76.3 (85 C 1.62 V '1'), ss 53.3, ff 114.2, sf 71.4, fs 65.7 mV.

## Open / not done

- (session 5) The items below up to "Bench rows" are history: the circuit and the layout have one parameter set now.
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

# The 2T gain cell and its array (Release 2)

Generators: `lib/gc2t.tcl` (cell frame, shape list, schematic pair), `lib/gcarray.tcl` (tiler). The array
paints the cell's own shape list, flat, so cell and array never drift apart. `make cell-pitch` prints the
dimension table below (`analysis/cell_pitch.tcl` reads the generator's frame and cross-checks the
generated cell's `.meta`).

## Cell

Write device pfet_01v8_hvt W 0.42 / L 0.19 (D = SN, G = WWL, S = WBL, B = VDD nwell); read device
nfet_01v8_lvt W 0.42 / L 0.15 (D = RBL, G = SN, S = RWL, B = VSS). W from `analysis/size_write.tcl`; the write
L is 0.19 um, not Release 1's hand choice of 0.25 um, because of the extracted retention bench: at L 0.25 the weak
'0' of the slow-p corners at 27 C, 1.62 V lands above the table's Vref - 0.2 V, at 0.18 fs 85 C leaks below its
20 us (docs/retention.md, "Write L").

```
 y ^   write strip (p, in nwell)        gap                 read strip (n)
 py|   ====== SN shield: li strip + n diffusion, both RBL ===== RBL contact (shared with row above)
   |                                                       read gate  (SN poly) ---+
   |   SN contact ---- li ------------ SN poly contact ----------------------------+
   |                                                       RWL contact (metal1 RWL line along the row)
   |   WWL gate (poly along the whole row) ============================================
  0|   WBL contact (shared with the row below)
   +-----------------------------------------------------------------------------------> x
```

Pitch 1.950 x 1.020 um = 1.989 um^2. What sets each dimension (rule ids from `lib/rules.tcl`):

| dimension | um | set by |
|---|---|---|
| half p-p space to the x-mirrored write strip | 0.135 | difftap.3 / 2 (shared nwell) |
| write strip | 0.420 | W |
| gap p strip to n strip | 0.740 | **lvtn.9**: read gate (LVTN) to write gate (HVTP) 0.74 um in Magic drc(full); the SN poly contact needs 0.595 (licon.9 + licon.1 + licon.14), the nwell edge 0.52 (difftap.8 + .9) |
| read strip | 0.420 | W |
| half space to the x-mirrored read strip | 0.235 | poly.8 endcap + poly.2 / 2 |
| **y pitch** | **1.020** | **the SN shield's li strip** (below): SN poly contact top (0.775) + li.3 (0.17) + half the li.1 strip (0.085). The read stack alone would be 0.975, the shield diffusion 0.980 |
| WBL contact half (shared) | 0.145 | licon.1 + 2 x 0.06 licon-to-gate, halved |
| WWL gate | 0.190 | write L |
| read diffusion clear of the WWL poly | 0.075 | poly.4 (WWL runs along the row across the read column) |
| RWL contact + licon to gate | 0.270 | licon.5a + licon.1 + 0.06 (= poly.7 0.25 diff extension, rounded up) |
| read gate | 0.150 | read L |
| RBL edge (shared) | 0.190 | read gate top to the edge: the shield, not the RBL contact's 0.145 |

### Storage-node shield (session 4)
Rows mirrored about the RBL edge face storage node to storage node across it: read gate poly, the SN poly pad and
the SN li of one row against the same of the next, 0.29 um apart in poly and 0.42 um in li with nothing between
them outside the read strip. The extracted column had **80 aF** SN-SN there (and 16 aF across the WBL edge,
behind the two word lines). When the neighbour rows were written with the opposite data after ours, that moved a
held '0' by up to 0.145 V of its 0.3 V budget, and fs 85 C failed its 20 us row (docs/retention.md).
The shield puts RBL between them, on both planes:
- a **li strip** along the edge from li.3/2 off the column edge to the RBL li pad (it is the pad, extended);
- an **n diffusion** strip on the edge between the two read gates' poly (poly.4 each side), from difftap.9
  outside the write nwell (and licon.14 from the SN poly contact's corner) through the read strip to difftap.3/2
  from the column edge: it is the RBL drain diffusion, extended.
RBL is the quiet node to use: it is precharged in hold and returns to its level after every read, so its coupling
does not accumulate, while a neighbour's storage node keeps its new level. Extracted (gca_col16): SN-SN across the
RBL edge **80 -> 30 aF** (the rest is the SN poly pad's top edge inside the nwell, where no n diffusion may go),
SN-RBL 8 -> 86 aF, SN total wiring 0.32 -> 0.35 fF. Cost: +0.045 um of height at a given write L.

Area against the brief (`bitcell_area_ratio`, measured row in `build/reports/spec.tsv`):
1.989 / 4.176 um^2 (our logic-rule 6T, `blocks/sram6t.tcl`) = **47.6 %** (brief <= 60 %). The public SKY130
2T reference cell is 4.887 um^2: ours is 40.7 % of it. (Release 2 history: 1.035 um high at write L 0.25,
48.3 %; 0.965 um at L 0.18 without the shield, 45.1 %.)

Drawn against the Release 1 floorplan (1.805 x 1.035 = 1.868 um^2, 44.7 %, at write L 0.25): x is 0.145 um
wider because the floorplan missed lvtn.9; y is 0.015 um shorter (write L 0.06 um shorter, the shield 0.045 um
more). Net +0.121 um^2. Magic's full deck keeps LVTN 0.38 um from HVTP with both
layers 0.18 um around their gates, i.e. 0.74 um gate to gate, measured as a square (the pair must clear it
in x or in y). Clearing it in y would add 0.395 um to the pitch height (0.71 um^2), in x it costs 0.145 um
(0.15 um^2), so the strips move apart in x. The KLayout deck does not flag this spacing; Magic does (16 errors
on the first 2x2 draw). **The issue's aim (<= 45 %) is missed by 2.6 points**: 0.1 for lvtn.9 and 2.5 for the
shield, which is what makes fs 85 C retention pass (without it no write L met both retention rows); the brief's
60 % holds with 12.4 points to spare. What would reach 45 %: a read device in nfet_01v8 (no LVTN, 0.145 um back)
at the cost of read current, or a storage-node shield that costs no height (none found: the li strip needs li.3
from the SN poly contact).

## Array

R x C cells, odd rows mirrored in y (WBL contacts shared on one row edge, RBL contacts on the other), odd
columns mirrored in x (write strips share one nwell). A dummy row and a dummy column of real cells on every
edge, then a tap frame: a p-tap row (VSS metal1 rail) and an n-tap row inside the nwell strips (VDD metal1
rail) above and below. Pins: `WWL<i>` metal1 on the left (poly contact at the row end), `RWL<i>` metal1 on the
right, `WBL<j>`/`RBL<j>` metal2 at the bottom, `VDD`/`VSS` on the bottom rails. Storage nodes are labelled
`SN<i>_<j>` in the layout and named so in the schematic (benches probe them in both netlists).

Dummies (nothing floats):
- dummy rows: WWL = VSS (write device on, SN pulled towards its WBL), their own outer-edge WBL contact to VSS
  (metal1 into the rail, no via1 onto the column), RWL = VDD: the read device's gate is low and its far
  terminal sits at VDD, above any RBL level, so it stays off while it shares the RBL contact with the first
  active row (it loads RBL like an active cell does).
- dummy columns: WBL = VSS, RBL = VDD (their metal2 columns join the top and bottom rails and so also tie the
  two frames' rails together); their cells see the rows' real WWL and RWL.
- with R odd the top dummy row is lifted (`gcarray::gap`, from the frame: li.3 between its SN li and the last
  row's WBL li pad, difftap.3 between its write diffusion and that contact's diffusion; nsdm.1 unless Magic's implant merge closes the gap; 0.150 um with the default
  cell) so that it shares no contact it should not; it still shares RBL through a via1.
- WWL row-end contacts: the poly pad takes licon.8a (0.08) in x, so it is 0.27 um tall; the two rows that share
  a WBL edge have their word lines only wg0 + wg1 = 0.47 um apart (centre to centre) at write L 0.18, so each
  pad moves 5 nm away from that edge to keep poly.2 (0.21 um).

Latch-up: taps are only in the frame rows, so the row count is bounded by LU.3 (p diff to n tap, 15 um; the
n-tap row is the farther one): at most 25 rows with the default cell (`gca_25x1_lumax` signs off, 26 rows are
refused with the rule named). For 128-row sub-arrays (Phase 2) tap rows go inside the array.

Sign-off (`make signoff`, KLayout sky130A_mr.drc feol/beol/offgrid + Magic drc(full) + netgen):

| cell | rows x cols | KLayout | Magic | LVS | area um^2 |
|---|---|---|---|---|---|
| gca_1x1 (the cell in its tap frame) | 1 x 1 | 0 | 0 | match | 44.187 |
| gca_2x2 | 2 x 2 | 0 | 0 | match | 64.008 |
| gca_4x4 | 4 x 4 | 0 | 0 | match | 117.787 |
| gca_col16 (Release 3 read-path load) | 16 x 1 | 0 | 0 | match | 155.388 |
| gca_16x16 | 16 x 16 | 0 | 0 | match | 774.610 |
| gca_3x5_l04 (lw 0.4, wr 0.5) | 3 x 5 | 0 | 0 | match | 143.106 |
| gca_25x1_lumax | 25 x 1 | 0 | 0 | match | 223.870 |

The layout check (`signoff/layoutcheck.tcl`, intent `gcarray`) reads the extracted flat layout: every write
device pairs with one read gate through its own SN, both device grids are (R+2) x (C+2), the edge ring is all
dummies and every inner cell active (WWL*/WBL*/RWL*/RBL*), every dummy gate is tied, and every gate lies
within 15 um of a p-tap / n-tap contact (16x16: 9.56 um worst).

## Extraction (`make extract`, `signoff/extract_rc.tcl`)

Magic `extract all`, `extresist tolerance 10`, `ext2spice cthresh 0 extresist on`: every device, every ground
and coupling capacitance, and series R on the nets extresist splits. Output `build/extract/NAME/NAME_rcx.spice`
for gca_1x1, gca_4x4, gca_col16 and gca_16x16. Wire capacitance per line in the 16x16 (device capacitance is
in the models): WWL 10.3 fF, RWL 15.1 fF, WBL 9.2 fF, RBL 9.0 fF; storage-node wiring 0.6-0.7 fF.

Where R matters: WWL is poly along the row (about 35 um x 0.25 um, ~50 ohm/sq: ~7 kohm; with ~25 fF of gates
and wire the distributed RC is ~0.1 ns, 1 % of the 10 ns cycle, kept in the netlist); RWL (metal1), WBL and
RBL (metal2) are low-ohmic lines (tens of ohm of wire; what extresist adds on them is mostly the contact
stacks, licon ~150-250 ohm each, which sit in series with each cell's device and are kept). None of them moves
retention, which is set by leakage into pF-less nodes over microseconds; they matter for the write and read
timing benches of Release 3.

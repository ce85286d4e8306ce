# Array read test through the real read path (issue #9 item 7)

Regenerate: `make array-read` (full form: tt ss ff sf fs x 27/85 C at 1.8 V, the four patterns, every row, right after
the write and after the retention hold; `AR_CORNERS`, `AR_TEMPS`, `AR_VDDS`, `AR_PATTERNS` narrow it) ->
`build/reports/array_read.tsv` (per condition, pattern and phase) and `array_read_reads.tsv` (every bit);
`make array-read-corners` (the same, corner words only) -> `build/reports/array_read_corners.tsv`;
`make array-read-162` (1.62 V, tt ss ff 85 C, checkerboard, every row); `make array-read-short` and
`tests/t_96_array_read.sh` (CI). None of them is part of `make` (the full form is ~13 h on 2 cores, below).
Code: `benches/array_read/ar_run.tcl` (chains, job pool, tables), `ar_chain.tcl` (decks of one chain, evaluation),
`ret_hold.tsv` (the holds), `rmerge.tcl` (exploration only, below), `mk/array_read.mk`.

## Session 8 (2026-12-16): the reference scaled for the column pair; every row above 50 mV

Two changes since the tables further down (which are session 7's and stay as history):
- the read path's isolation control and input precharge (docs/read_path.md "Session 8": rp_iso's gates closed from
  SAE through the precharge, the latch inputs precharged to VDD by pfets);
- **the reference of the column pair is `rp_ref_pair`**, rp_ref with its read device at W 0.84 instead of 0.42
  (signoff/cellsets/array_read.tsv: DRC 0/0, LVS match, 355.8 um^2; extracted like every block). Why: every read column
  hangs its rp_iso, its latch input and its rp_bleq on the shared reference line, so with two columns RBL_ref carries
  about twice the per-column load that the read-path bench's single column gives it and falls slower; the reference
  then sat close to the '0' line. The read device's W scales with the columns sharing the line, 0.42 um per column
  (`ar_chain.tcl` picks rp_ref for one read column and rp_ref_pair for two, and stops on more: no reference for
  them is signed off). The read-path bench and its datasheets keep rp_ref (one column per reference line).

What it fixed: **sf 85 C all-0 after the hold**, session 7's failing row:

| VDD | session 7 (rp_ref, old isolation) | isolation change only (rp_ref) | both (rp_ref_pair) |
|---|---|---|---|
| 1.62 V | 26.5 mV | 42.8 mV (line gap 51.5 mV) | **89.4 mV** (line gap 112.9 mV) |
| 1.8 V | 48.1 mV | 65.7 mV | **126.6 mV** |
| 1.98 V | 62.0 mV | - | **160.0 mV** |

Screen of the hardest conditions with rp_ref_pair (corner words, rows 0 and 15 x both columns, WWL -0.3 V; margins at
the latch inputs at SAE, mV; every bit right in every phase):

| corner | T (C) | VDD | pattern | phase | hold (us) | bits | min margin | min line gap | t_access max (ns) |
|---|---|---|---|---|---|---|---|---|---|
| sf | 85 | 1.62 | all0 | after_write | 0 | 4/4 | 235.2 | 270.4 | 3.392 |
| sf | 85 | 1.62 | all0 | after_hold | 788.3 | 4/4 | 89.4 | 112.9 | 3.518 |
| sf | 85 | 1.8 | all0 | after_write | 0 | 4/4 | 256.0 | 287.7 | 2.881 |
| sf | 85 | 1.8 | all0 | after_hold | 753.1 | 4/4 | 126.6 | 154.9 | 2.953 |
| sf | 85 | 1.98 | all0 | after_write | 0 | 4/4 | 278.9 | 302.9 | 2.555 |
| sf | 85 | 1.98 | all0 | after_hold | 717.0 | 4/4 | 160.0 | 186.3 | 2.599 |
| sf | 27 | 1.98 | all1 | after_write | 0 | 4/4 | 229.6 | 184.4 | 2.698 |
| sf | 27 | 1.98 | all1 | after_hold | 2000 | 4/4 | 301.8 | 269.5 | 2.694 |
| ff | 27 | 1.98 | all1 | after_write | 0 | 4/4 | 325.5 | 326.8 | 2.237 |
| ff | 27 | 1.98 | all1 | after_hold | 2000 | 4/4 | 458.6 | 492.8 | 2.234 |
| fs | 85 | 1.62 | all0 | after_write | 0 | 4/4 | 238.5 | 252.8 | 3.36 |
| fs | 85 | 1.62 | all0 | after_hold | 29.8 | 4/4 | 238.5 | 252.8 | 3.36 |
| ss | 85 | 1.62 | icb | after_write | 0 | 4/4 | 314.7 | 341.1 | 4.493 |
| ss | 85 | 1.62 | icb | after_hold | 743.4 | 4/4 | 288.9 | 314.8 | 4.502 |
| tt | 27 | 1.8 | cb | after_write | 0 | 4/4 | 311.2 | 363.1 | 3.01 |
| tt | 27 | 1.8 | cb | after_hold | 2000 | 4/4 | 311.9 | 364.5 | 3.009 |

**`make array-read-corners` at 1.8 V, whole (session 8):** tt ss ff sf fs x 27/85 C x the four patterns (all-0,
all-1, checkerboard, inverse), the corner words (rows 0 and 15 x both columns), right after the write and after the
condition's hold: **40 chains, 80 read phases, 320/320 bits right, every phase >= 126.6 mV** (sf 85 C all-0 after the
753.1 us hold; build/reports/array_read_corners.tsv of that run). Per corner and temperature (worst over the four patterns):

| corner | T (C) | hold = retention (us) | bits right after write / after hold | min margin after write / after hold (mV; pattern of the hold minimum) | t_access max (ns) |
|---|---|---|---|---|---|
| tt | 27 | >2000 | 16/16 / 16/16 | 284.7 / 284.5 (all0) | 3.05 |
| tt | 85 | 416.8 | 16/16 / 16/16 | 263.2 / 256.5 (all0) | 3.06 |
| ss | 27 | >2000 | 16/16 / 16/16 | 340.6 / 340.4 (all0) | 3.77 |
| ss | 85 | 708.9 | 16/16 / 16/16 | 313.4 / 287.0 (all0) | 3.78 |
| ff | 27 | >2000 | 16/16 / 16/16 | 239.9 / 239.7 (all0) | 2.53 |
| ff | 85 | 83.7 | 16/16 / 16/16 | 226.0 / 225.0 (all0) | 2.56 |
| sf | 27 | >2000 | 16/16 / 16/16 | 243.5 / 242.0 (all0) | 3.11 |
| sf | 85 | 753.1 | 16/16 / 16/16 | 256.0 / 126.6 (all0) | 3.09 |
| fs | 27 | >2000 | 16/16 / 16/16 | 289.7 / 289.5 (all0) | 3.08 |
| fs | 85 | 27.0 | 16/16 / 16/16 | 263.8 / 263.8 (all0) | 3.11 |

**The same at 1.62 and 1.98 V, 85 C** (`make array-read-corners AR_TEMPS=85 AR_VDDS="1.62 1.98"`; the holds are
each supply's own worst-of-40 retention): **40 chains, 80 phases, 320/320 bits right, every phase >= 89.4 mV** (sf 1.62 V
all-0 after the 788.3 us hold). Smallest margin after the hold per corner (1.62 / 1.98 V): tt 234.7 / 275.1, ss 258.9 /
305.9, ff 205.6 / 246.8, sf 89.4 / 160.0, fs 238.5 / 282.3 mV, every one the all-0 pattern. 27 C at 1.62 / 1.98 V was
not run as a whole (27 C holds are censored at 2000 us and the 1.8 V run keeps >= 239.7 mV there).

**WWL at -0.24 V** (the underdrive band's worst end, the level the retention bench writes with; the array read's
default, -0.3 V, is the band's centre, and the real level shifter holds -0.27..-0.36 V, docs/retention.md), corner
words, the condition's hold:

| corner | T (C) | VDD | pattern | after write: margin (mV) | hold (us) | after hold: bits, margin (mV), line gap (mV), '0' stored (V) |
|---|---|---|---|---|---|---|
| sf | 85 | 1.62 | all0 | 221.0 | 788.3 | 4/4, **36.9**, 48.0, 0.977 |
| fs | 85 | 1.62 | all0 | 235.5 | 29.8 | 4/4, 235.6, 249.6, 0.602 |
| tt | 85 | 1.8 | cb | 288.6 | 416.8 | 4/4, 278.1, 309.2, 0.844 |
| ss | 85 | 1.62 | icb | 309.8 | 743.4 | 4/4, 264.9, 289.0, 0.953 |

- **sf 85 C 1.62 V all-0 after the 788.3 us hold keeps 36.9 mV, under the 50 mV read_margin limit**; every bit is still
  right, and the margin stays above the latch's 3-sigma offset at that common mode (15.1 mV, docs/sa.md).
- Hold sweep at that condition: 128.2 mV at 500 us, 83.2 mV at 650 us, 36.9 mV at 788.3 us. So the 50 mV margin
  is crossed at **~749 us** (interpolated). That is the read-limited retention there, 5 % short of the storage
  node's 788.3 us, and 31x the chip's 24.3 us (fs 85 C). The margin stays above the offset (15.1 mV) past 788 us.
- A stronger pair reference does not recover it. The pair reference's read device at W 1.0 and 1.26 (instead of
  0.84; cells generated, extracted, and put in place of rp_ref_pair for this test) gives 39.2 and 37.9 mV there.
  - The wider device's gate-source capacitance pulls SNREF down with the word line by as much as its width adds
    current.
  - At sf 27 C 1.98 V all-1 the '1' keeps 226.1 / 222.4 mV with these devices.
  - The limit is the weak '0' itself: at 0.977 V the '0' cell conducts like a weak '1'.
  - rp_ref_pair stays at 0.84.

- The '1' side, where a stronger reference pushes RBL_ref towards the '1' line, keeps >= 229.6 mV (sf 27 C 1.98 V
  all-1, the read bench's thinnest '1' condition).
- `tests/t_96_array_read.sh` (CI: tt ss ff 85 C 1.8 V checkerboard) 17/17: min margin 253.2 mV after the write,
  253.7 mV after the hold (session 7: 175.6 mV); the planted refsn_short fault 2/4 bits, -204.2 mV: caught.

## Device under test and why it is trimmed

**Array: `gca_16x2`**, 16 rows x 2 columns with its dummy edge rows and columns, generated by `lib/gcarray.tcl` like every
array (row added to `signoff/cellsets/gcarray.tsv`: DRC 0/0, LVS match), extracted by `signoff/extract_rc.sh` (C + R;
the bench merges each net's resistor-joined subnodes as the pattern test's `-rmerge` does: largest Elmore bound 0.1 ps
on a signal net, 63 ps on the supply mesh). The brief allows "an array of at most 16x16 or a trimmed one":
- the 16 rows keep the brief's 16-row bit line (its wiring, the 15 unselected cells and their read devices on RBL);
- both columns are edge columns: column 0 has the dummy column on its left and column 1 on its right, column 1 the
  other way round, so they stand for columns 0 and 15 of gca_16x16; in the checkerboards the neighbour data are the
  same as there (column 15's neighbour, column 14, carries column 0's data). Rows 0 and 15 are the edge rows. The
  **corner words** of the brief (rows 0/15 x columns 0/15 of the 16x16) are therefore rows 0/15 x columns 0/1 here;
- the extracted 16x16 runs ~37 min per pattern-test transient with an ideal read (docs/pattern_test.md); with the
  read path below each read cycle costs ~30 s, so 16 columns would cost ~8x the 2-column time (~100 h for the full form).
The cells are nominal (corner models, no mismatch): the hold uses the worst of 40 Monte Carlo cells' retention
(below), which a nominal cell outlasts, so the read after the hold is a read of the array at that age, not of the
worst cell.

**Read path (every block extracted, C + R, exactly as `rp_ext.tcl` uses them; docs/read_path.md "Session 6"):**
- per read column (both columns are read in every read cycle): `rp_pre` (PMOS precharge to VDD), `rp_bleq` (the
  first column's joins RBL, RBL_ref and RBL_rep; the second column's own block joins its RBL to RBL_ref, its second
  device has both ends on RBL_ref), `rp_iso` (input isolation and kick capacitors) and the sense amplifier
  `sa_strongarm` (extracted, fingers merged, C only: `build/rp/net/sa_rcx.spice`, the netlist every read-path bench uses);
- shared: the reference line (its `rp_pre`, the extracted 16-row column `gca_col16` as its load with every cell a weak
  '0' at 0.8 V, the reference generator `rp_ref` with its four equalizers and reference cell), the replica line
  (its `rp_pre`, the extracted replica column `rp_rep`) and the sense-enable path `rp_sae` (SAE, ISO, ISOB).
  The reference line carries both columns' `rp_iso` inputs and `rp_bleq` devices, as it would in the array.
- No schematic block is used in the figures below (`-blocks sch` exists and takes the rp_blocks.spice netlists,
  with the replica as a bench column).

## Ideal (bench-side) elements
- Supplies VDD, VSS (ideal sources); the reference column's WBL (0 V).
- **Write drivers**: WWL (to -0.3 V) and WBL (0 / VDD) of every row and column are ideal PWL sources with the pattern
  test's write timing (docs/pattern_test.md; the real level shifter and WBL driver are docs/write_test.md's subject).
- **Read word lines and control phases**: RWL of every row, the reference/replica word line RWLREF, PC, PCB, EQ, EQB and
  WREF are ideal PWL sources with 100 ps edges and rp_deck.tcl's read timing (the controller is not designed).
- **Initial storage-node levels** (.ic) at the start of each deck (below), and the reference column's weak '0's (0.8 V),
  as in rp_deck.tcl: the reference and replica cells are rewritten every cycle in the read-path design.

## Sequence (one chain = one corner, temperature, VDD and pattern; four ngspice decks in a row)
| deck | what | time step limit |
|---|---|---|
| write | every row written with the pattern, each cell over the opposite value ('1' targets start at 0.7 V, '0' targets at VDD); cycle 10 ns: WBL to data 0.1-0.2 ns, WWL to -0.3 V 0.3-0.5 ns, back 9.3-9.5, WBL back 9.6-9.7 | 100 ps |
| read1 | every row read (or rows 0 and 15: the corner words), both columns at once; cycle 10 ns: PC falls / PCB and WREF rise 0.2-0.3 ns, EQ falls 0.35-0.45, RWL and RWLREF fall 0.3-0.4, rise 7.0-7.1, PC/PCB/EQ/WREF restore 7.1-7.2, precharge to the next cycle | 50 ps |
| hold | HOLD us: WWL = RWL = VDD, precharge on, **WBL at VDD** (the adverse bias of a stored '0', the value that sets the retention time; the '1' of this cell holds > 2000 us) or at 0 V for the all-1 pattern (a '1''s adverse bias) | HOLD/400 |
| read2 | the reads of read1 again | 50 ps |

Only the array's storage nodes carry from deck to deck (.ic = the previous deck's last point); at the end of every deck
every other node is at its idle level (precharged lines, SAE low, word lines high) and is re-solved by the next deck's
operating point. Splitting lets the write and hold decks leave out the read path except each column's `rp_pre` (idle,
on, holding RBL at VDD; the rest hangs on the precharged lines and carries no current, and costs 10x the simulation
time) and take their own step limits. The age of a bit at its second read is at least HOLD (its write happened before
the end of the write deck).

**Hold = the worst-of-40 voltage-criterion retention of the same corner, temperature and VDD on the extracted column**
(`benches/array_read/ret_hold.tsv`, copied from docs/retention.md "Retention per corner/temp/VDD", rcx volt worst;
the read criterion is longer everywhere). A censored retention (">2000 us", every 27 C condition) is held for its
bound, 2000 us, and written ">2000".

## Figures (per read, evaluated by ar_chain.tcl from ngspice `meas`)
- **right**: the sense amplifier's output for the written value (QP for a '0', QM for a '1') rises past VDD/2 after
  SAE and before the word line rises (7.1 ns into the cycle), and the other output stays below VDD/2 over 0.3-7.0 ns.
- **margin**: the differential at the latch inputs (INP - INN) at SAE's rise through VDD/2, signed towards the right
  answer: the read_margin of spec/derived/read_path.tsv (limit >= 50 mV, the sa_resolve row's 50 mV).
- **line**: RBL - RBL_ref at the same instant, signed the same way (the window on the lines themselves).
- **t_access**: PC release (0.2 ns into the cycle) to the right output at VDD/2; **t_dev**: RWL at VDD/2 to SAE at VDD/2
  (the replica delay); **t_sa**: SAE to the output. The read cycle of rp_run.tcl's definition is t_access + the
  precharge phase (1.5 ns there; 2.8 ns here).
- V1 min / V0 max: the lowest '1' and highest '0' storage node at the end of the write deck / of the hold deck.

Numerics: `gmin=1e-15 method=gear reltol=1e-3 abstol=1e-13 chgtol=1e-17` (rp_deck.tcl's; the hold deck abstol
1e-14 as the retention benches). Read step limit 50 ps against rp_deck.tcl's 20 ps, checked on tt 85 C 1.8 V
checkerboard, corner words, both reads: margins moved by <= 2.2 mV, times by <= 5 ps (83 s against 103 s for a
two-read deck).

## Results (2026-12-16, session 6 read path, the shielded cell with write L 0.19; every block extracted)

**Every bit read right, right after the write and after the hold, in every run: 528 of 528 bit reads** (the ten
corner/temperature conditions at 1.8 V with the checkerboard at the corner words; the inverse checkerboard at 85 C;
all-0 / all-1 where listed; every row (32 bits per read) at tt 85 C, fs 85 C, ss 85 C, sf 85 C and sf 27 C; 1.62 V at
tt/ss/ff/sf 85 C, 1.98 V at sf 85 C). Right after the write the smallest latch-input margin is **153.5 mV** (sf 85 C
1.62 V, all-0).

**The margin falls under the limit at sf 85 C after the hold, with every bit still right**: all-0, corner words,
after the 753.1 / 788.3 / 717.0 us hold: **48.2 mV at 1.8 V, 26.5 mV at 1.62 V** (< 50 mV, read_margin), 62.0 mV at
1.98 V; the '0's at 0.93-0.98 V. The checkerboard at sf 85 C 1.8 V keeps 73.2 mV. `make array-read` marks such rows
`pass no`; the limit stays (a wrong-way read needs the margin to fall past the sense amplifier's 3-sigma offset,
8.6 mV, which it does not, but the row's limit is 50 mV). Every row of sf 85 C 1.8 V all-0 (32 bits): 32/32 right after the hold, margins 48.1-65.4 mV: row 15
(both columns) 48.1 / 48.2 mV under the limit, rows 1-14 55.1-55.3 mV, row 0 (the deck's first read) 65.4 mV.

Access time (PC release to the output) <= **3.64 ns** at 1.8 V (ss 85 C), <= 4.36 ns at 1.62 V (ss 85 C); replica delay t_dev 1.78-3.14 ns.

Per corner and temperature, worst over the patterns and rows run (VDD 1.8 V):

| corner | T (C) | patterns (rows) | hold = retention (us) | bits right after write / after hold | min margin after write / after hold (mV) | t_access max (ns) |
|---|---|---|---|---|---|---|
| ff | 27 | cb (0,15) | >2000 | 4/4 / 4/4 | 186.1 / 186.5 | 2.52 |
| fs | 27 | cb (0,15) | >2000 | 4/4 / 4/4 | 216.6 / 214.8 | 3.00 |
| sf | 27 | all1 (all), cb (0,15), all1 (0,15) | >2000 | 40/40 / 40/40 | 171.5 / 172.2 | 3.07 |
| ss | 27 | cb (0,15) | >2000 | 4/4 / 4/4 | 228.5 / 227.9 | 3.61 |
| tt | 27 | cb (0,15), all1 (0,15) | >2000 | 8/8 / 8/8 | 209.5 / 209.4 | 3.02 |
| ff | 85 | cb (0,15), icb (0,15), all1 (0,15) | 83.7 | 12/12 / 12/12 | 175.9 / 175.6 | 2.57 |
| fs | 85 | cb (all), cb (0,15), icb (0,15), all0 (0,15) | 27.0 | 44/44 / 44/44 | 167.0 / 167.2 | 3.05 |
| sf | 85 | all0 (all), cb (0,15), icb (0,15), all0 (0,15) | 753.1 | 44/44 / 44/44 | 154.3 / 48.1 | 3.04 |
| ss | 85 | icb (all), cb (0,15), icb (0,15) | 708.9 | 40/40 / 40/40 | 205.2 / 178.5 | 3.64 |
| tt | 85 | cb (all), cb (0,15), icb (0,15) | 416.8 | 40/40 / 40/40 | 190.8 / 184.6 | 3.01 |

Every run (VDD, pattern, rows read; "after write" and "after hold": bits right, min margin (mV), max access time (ns);
V1 min / V0 max: the storage nodes the reads saw, after the write deck / after the hold deck):

| corner | T (C) | VDD | pattern | rows | after write: bits | margin | t_access | hold (us) | after hold: bits | margin | t_access | V1 min / V0 max after write | after hold |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 85 | 1.8 | cb | all 16 | 32/32 | 190.8 | 3.014 | 416.8 | 32/32 | 184.6 | 3.009 | 1.9448 / 0.6429 | 1.7768 / 0.7979 |
| fs | 85 | 1.8 | cb | all 16 | 32/32 | 195.7 | 3.049 | 27.0 | 32/32 | 194.3 | 3.048 | 1.9199 / 0.524 | 1.7823 / 0.6017 |
| sf | 27 | 1.8 | all1 | all 16 | 32/32 | 369.4 | 3.072 | >2000 | 32/32 | 459.8 | 3.069 | 1.9792 / - | 1.9052 / - |
| ss | 85 | 1.8 | icb | all 16 | 32/32 | 205.2 | 3.641 | 708.9 | 32/32 | 178.5 | 3.637 | 1.9583 / 0.725 | 1.7762 / 0.9388 |
| sf | 85 | 1.8 | all0 | all 16 | 32/32 | 154.4 | 2.963 | 753.1 | 32/32 | 48.1 | 3.041 | - / 0.7157 | - / 0.9589 |
| tt | 85 | 1.8 | cb | 0, 15 | 4/4 | 191.4 | 3.014 | 416.8 | 4/4 | 186.8 | 3.009 | 1.9448 / 0.6429 | 1.7768 / 0.7979 |
| ss | 85 | 1.8 | cb | 0, 15 | 4/4 | 206.0 | 3.641 | 708.9 | 4/4 | 186.0 | 3.637 | 1.9572 / 0.725 | 1.7762 / 0.9387 |
| ff | 85 | 1.8 | cb | 0, 15 | 4/4 | 176.0 | 2.55 | 83.7 | 4/4 | 175.6 | 2.545 | 1.9289 / 0.5606 | 1.7822 / 0.6497 |
| sf | 85 | 1.8 | cb | 0, 15 | 4/4 | 176.7 | 3.04 | 753.1 | 4/4 | 73.2 | 3.044 | 1.9496 / 0.7456 | 1.7767 / 0.9671 |
| fs | 85 | 1.8 | cb | 0, 15 | 4/4 | 196.7 | 3.049 | 27.0 | 4/4 | 194.4 | 3.048 | 1.9199 / 0.524 | 1.7823 / 0.6016 |
| tt | 27 | 1.8 | cb | 0, 15 | 4/4 | 209.5 | 2.988 | >2000 | 4/4 | 209.4 | 2.985 | 1.945 / 0.7445 | 1.8618 / 0.7441 |
| ss | 27 | 1.8 | cb | 0, 15 | 4/4 | 228.5 | 3.606 | >2000 | 4/4 | 227.9 | 3.604 | 1.9555 / 0.8201 | 1.8798 / 0.8197 |
| ff | 27 | 1.8 | cb | 0, 15 | 4/4 | 186.1 | 2.516 | >2000 | 4/4 | 186.5 | 2.512 | 1.9369 / 0.6672 | 1.819 / 0.6751 |
| sf | 27 | 1.8 | cb | 0, 15 | 4/4 | 171.5 | 3.044 | >2000 | 4/4 | 172.2 | 3.042 | 1.9555 / 0.8483 | 1.8836 / 0.8477 |
| fs | 27 | 1.8 | cb | 0, 15 | 4/4 | 216.6 | 3.003 | >2000 | 4/4 | 214.8 | 3.001 | 1.9417 / 0.6249 | 1.7846 / 0.675 |
| tt | 85 | 1.8 | icb | 0, 15 | 4/4 | 191.5 | 3.014 | 416.8 | 4/4 | 186.8 | 3.009 | 1.9447 / 0.643 | 1.7768 / 0.7979 |
| ss | 85 | 1.8 | icb | 0, 15 | 4/4 | 205.9 | 3.641 | 708.9 | 4/4 | 185.8 | 3.637 | 1.9583 / 0.725 | 1.7762 / 0.9387 |
| ff | 85 | 1.8 | icb | 0, 15 | 4/4 | 175.9 | 2.55 | 83.7 | 4/4 | 175.7 | 2.545 | 1.9295 / 0.5606 | 1.7822 / 0.6497 |
| sf | 85 | 1.8 | icb | 0, 15 | 4/4 | 176.8 | 3.04 | 753.1 | 4/4 | 73.2 | 3.044 | 1.9495 / 0.7456 | 1.7767 / 0.9671 |
| fs | 85 | 1.8 | icb | 0, 15 | 4/4 | 196.7 | 3.049 | 27.0 | 4/4 | 194.2 | 3.048 | 1.9207 / 0.524 | 1.7823 / 0.6016 |
| sf | 27 | 1.8 | all1 | 0, 15 | 4/4 | 369.5 | 3.072 | >2000 | 4/4 | 457.5 | 3.069 | 1.9792 / - | 1.9052 / - |
| fs | 85 | 1.8 | all0 | 0, 15 | 4/4 | 167.0 | 2.983 | 27.0 | 4/4 | 167.2 | 2.983 | - / 0.4936 | - / 0.5854 |
| tt | 85 | 1.62 | cb | 0, 15 | 4/4 | 188.9 | 3.555 | 447.8 | 4/4 | 182.1 | 3.552 | 1.7655 / 0.6046 | 1.5991 / 0.769 |
| sf | 85 | 1.8 | all0 | 0, 15 | 4/4 | 154.3 | 2.963 | 753.1 | 4/4 | 48.2 | 3.041 | - / 0.7157 | - / 0.9589 |
| ff | 85 | 1.8 | all1 | 0, 15 | 4/4 | 444.7 | 2.574 | 83.7 | 4/4 | 553.4 | 2.563 | 1.957 / - | 1.7705 / - |
| tt | 27 | 1.8 | all1 | 0, 15 | 4/4 | 522.7 | 3.016 | >2000 | 4/4 | 606.4 | 3.012 | 1.9726 / - | 1.8716 / - |
| ss | 85 | 1.62 | cb | 0, 15 | 4/4 | 200.4 | 4.364 | 743.4 | 4/4 | 176.1 | 4.363 | 1.7753 / 0.6857 | 1.5987 / 0.9109 |
| ff | 85 | 1.62 | cb | 0, 15 | 4/4 | 175.1 | 2.96 | 93.4 | 4/4 | 173.5 | 2.956 | 1.749 / 0.5234 | 1.6035 / 0.6178 |
| sf | 85 | 1.62 | all0 | 0, 15 | 4/4 | 153.5 | 3.48 | 788.3 | 4/4 | 26.5 | 3.63 | - / 0.6805 | - / 0.9337 |
| sf | 85 | 1.98 | all0 | 0, 15 | 4/4 | 155.4 | 2.626 | 717.0 | 4/4 | 62.0 | 2.675 | - / 0.75 | - / 0.9843 |
| sf | 85 | 1.62 | cb | 0, 15 | 4/4 | 177.4 | 3.597 | 788.3 | 4/4 | 56.0 | 3.629 | 1.7713 / 0.7063 | 1.5992 / 0.9377 |

Observations:
- **The hold costs margin only where the '0' leaks up**: at sf 85 C the fast pfet and the 753.1 us hold at WBL = VDD
  lift the '0' from 0.72-0.75 to 0.96-0.97 V and the margin from 154-177 to 48-73 mV (1.62 V, 788.3 us: checkerboard
  177 -> 56 mV, all-0 154 -> 26.5 mV); at ss 85 C (708.9 us)
  205 -> 179 mV ('0' 0.725 -> 0.939 V). At fs 85 C (27.0 us) and ff 85 C (83.7 us) the hold is short and the margin
  moves by < 3 mV; at 27 C (2000 us held, retention >2000) by < 2 mV. The '1' margin grows after the hold (the '1's
  above VDD from the write release settle to ~1.78 V at WBL = VDD and the unselected '1's clamp the line less):
  all-1 at sf 27 C 369 -> 460 mV.
- **The shared reference line couples the columns**: at sf 85 C after the hold the same '0' (row 15) keeps 48.2 mV
  when the other column also reads a '0' (all-0) and 73.2 mV when it reads a '1' (checkerboard): at SAE the latch's
  reference input sits at 1.415 V in the first case and 1.394-1.404 V in the second (the falling '1' line pulls the
  reference line and the latch's reference input down through the shared rp_bleq / rp_iso devices and wiring). A
  16-column array with every column reading '0' is the case to check next (more columns on the reference line).
- The sf 85 C figure is of a nominal cell at the worst-of-40 cell's retention time: the '0' at 0.96 V is still below
  its voltage criterion (written level + 0.3 V = 1.02-1.05 V), yet its margin is already under 50 mV; a worst-of-40
  cell would sit higher still. This indicates that **at sf 85 C the read margin, not the storage-node criterion, limits
  retention** (for the 50 mV margin; read_path.md found the opposite at fs 85 C, where the '0' stays low). Not
  measured as a crossing time here (one hold per condition).
- **The smallest margin right after the write is a '0'** (154-229 mV); the '1' keeps 370-720 mV, least in the all-1
  column (369 mV at sf 27 C: the 15 unselected '1's clamp RBL). The first read after a deck's operating point gives a
  few mV more '0' margin than the later ones (tt 85 C, every row: row 0 212.9 mV, rows 1-15 190.8-191.6 mV).
- Corner words against every row: tt 85 C checkerboard 191.4 against 190.8 mV; fs 85 C 196.7 against 195.7 mV; ss 85 C
  inverse checkerboard after the hold 185.8 against 178.5 mV (the interior rows' '0's a few mV lower); sf 85 C all-0
  after the hold 48.2 against 48.1 mV (there the edge row 15 is the lowest, interior rows 55 mV). Access times do not
  depend on the row (within 5 ps).
- 1.62 V (checkerboard, corner words, after write / after hold): tt 85 C 188.9 / 182.1 mV, ss 85 C 200.4 / 176.1 mV
  (743.4 us), ff 85 C 175.1 / 173.5 mV (93.4 us); every bit right; access <= 4.36 ns (ss: t_dev 3.14 ns, t_sa 1.10 ns).

## Planted faults (all on tt 85 C, checkerboard, corner words, right after the write)

| fault (`-fault`) | what | unfaulted | faulted | caught |
|---|---|---|---|---|
| `refsn_short` | a net shorted in the layout: the reference cell's storage node shorted to VSS in a copy of the extracted rp_ref (every SNREF terminal renamed VSS; the reference read device is off, RBL_ref stays high) | 4/4 right, min margin 191.4 mV | **2/4 right**: both '0's read as '1' (-195.3 / -179.5 mV) | **yes: the CI fault of t_96** |
| `sae_short` | the replica delay path cut short (rp_deck.tcl's fault: rp_sae driven from the replica word line): SAE 1.02 ns earlier (t_dev 1.15 against 2.17 ns) | 191.4 mV | 4/4 right, '0' margins 92.5 / 84.6 mV ('1' 462 / 435 mV); at 1.62 V 94.8 / 84.9 mV, and after the 447.8 us hold at 1.62 V 88.5 / 79.3 mV | **no** (>= 50 mV everywhere) |
| `ref_lmin` | a key device mis-sized: the reference read device at L 0.15 instead of 0.45 in a copy of the extracted rp_ref | 191.4 mV | 4/4 right, '1' margins 172.6 / 208.0 mV at the latch, but the **lines are wrong for the '1'** (RBL - RBL_ref = -361 / -312 mV at SAE: RBL_ref 0.52 V falls below the '1' line) and the '1' decision takes 2.0-2.5 ns (t_sa, against 0.6-0.7 ns) | **no** |

What the two uncaught faults say about the read path (not about the test's assertions, which are the brief's):
- **sae_short**: the bench of read_path.md catches it (tt 85 C 1.62 V '0' 9.2-24.6 mV) because its '0' is the top of
  the written band, 0.9 V over a '0' background; the '0's written here are 0.52-0.75 V (V0 max after the write,
  table above), which draw little read current, so an early sense enable still leaves 79-95 mV. The array test reads
  what the write actually leaves; read_path.md's held state is the band's worst end. Both are kept.
- **ref_lmin**: the latch reads the '1' right with 173 mV although RBL_ref is 361 mV below the '1' line at SAE: the
  isolated latch inputs lag the falling lines (docs/read_path.md "Open problems": margins lean on the input-node
  dynamics). The column `min_line_mV` of the tables shows the line window beside the latch margin; it is reported,
  not asserted (the read_margin row is defined at the latch inputs).

## Benchmark (wall times, 2026-12-16; timings are reported, never asserted)
Each chain runs its decks one after the other, one ngspice thread each, on cores 2-7 shared with other helpers'
benches (load 12-15 on 8 cores); at most two ngspice processes of this test at a time.

| deck | corner words (rows 0, 15: 2 read cycles) | every row (16 read cycles) |
|---|---|---|
| write (16 write cycles, read path reduced to the precharge devices) | 15-53 s | 8-72 s |
| read1 / read2 (per deck) | 48-90 s | 217-596 s (14-37 s per read cycle, with the load) |
| hold (27-2000 us) | 4-17 s | 3-17 s |
| one chain | 168-238 s | 484-1170 s |

- `tests/t_96_array_read.sh` (4 chains in two lanes + 3 bad inputs): **381 s**.
- The full form `make array-read` (40 chains of every row) would take ~40 x 18 min / 2 lanes = **~6 h** at this load
  (five of its chains were run, one to three at a time beside the corner-word chains);
  `make array-read-corners` (40 corner-word chains) ~40 x 3.5 min / 2 = **~70 min**.
- What the time goes into: the extracted read-path blocks with their resistors (~6000 resistor subnodes: rp_iso 1214
  resistors per column, rp_ref 1397, rp_sae 746, rp_rep 687). The write deck without them runs 10x faster than with
  them. A C-only copy of the blocks (`benches/array_read/rmerge.tcl`, the pattern test's merge applied to the blocks)
  runs a two-read deck in 26 s against 83 s, but moves SAE 0.14 ns earlier and the margins by 5-7 mV (tt 85 C 1.8 V,
  corner words): the rp_sae / rp_iso wiring resistance is not negligible at that level (Elmore upper bounds 26-80 ps
  on ISO and RBLREP), so it is not used for any figure here; it stays as an exploration tool.
- KLU (`.option klu`) was slower than the default sparse solver on this deck (120 s against 83 s).

## CI short form (tests/t_96_array_read.sh, in `make test`)
tt ss ff at 85 C 1.8 V, checkerboard, rows 0 and 15 (the corner words, both columns), read right after the write and
after the condition's hold (416.8 / 708.9 / 83.7 us); two lanes of one ngspice each (lane 1: tt, ss; lane 2: ff, then
the planted fault refsn_short, write + read1 only). Asserts per corner and phase: every bit right; min latch-input
margin >= the read_margin limit read from spec/derived/read_path.tsv (50 mV); 6 phases present; the planted fault
caught (the unfaulted tt read passes, the faulted one reads a bit wrong or under the limit); three bad inputs refused
with the value named and nothing left behind. Result 2026-12-16 (JOBS=2, pinned to cores 2-7 shared with other
helpers' benches, load 12-15): **17/17 PASS**, the fault 2/4 bits right, min margin -195.3 mV.


## What is left (session 8)
- **16 columns on one reference line** are not built: the reference's read device scales with the columns sharing
  its line (rp_ref 1, rp_ref_pair 2; ar_chain refuses more). A 16x16 organised as eight column pairs needs eight
  references, each with its 16-cell load column (the line's matched load) - an area cost (one extra column per pair,
  rp_ref_pair 355.8 um^2) that the floorplan has to carry; a wider sharing needs its own reference cell, sized against
  the line's measured load, and the array read at that width.
- **The full form in full** (`make array-read`: every row, 40 chains) was not run this session; the corner words were run
  whole at 1.8 V (27 and 85 C) and at 85 C for 1.62 and 1.98 V (above).
- WWL -0.24 V: four conditions run (above); sf 85 C 1.62 V all-0 keeps 36.9 mV after the hold (read-limited
  retention ~749 us there against the 788.3 us voltage criterion). Mismatch cells in the array: not run (the hold is
  the worst-of-40 cell's retention, the array's cells are nominal).
- The replica delay path cut short (sae_short) is caught by t_93's read bench, not by this test.
- `benches/array_read/ret_hold.tsv` is a copy of docs/retention.md's worst-of-40 figures (the full retention set is
  not run in CI); a change of the retention figures has to be carried into it by hand.
  Checked on 2026-12-17 against a clean-clone `make`'s own full retention run:
  - build/measured/retention.tsv, worst over VDD per corner and temperature.
  - All ten worst-over-VDD holds of ret_hold.tsv are equal to it, e.g. fs 85 C 24.3 us and sf 85 C 717.0 us.
  - The per-VDD holds are not in that file; they come from docs/retention.md's table.

## [history, session 7] What was left
- **sf 85 C all-0 after the hold is under the read_margin limit (48.2 mV at 1.8 V, 26.5 mV at 1.62 V)**: not fixed (the read path's reference
  centring at sf / the shared reference line's coupling; docs/read_path.md's next knobs: reference L, earlier SAE).
- **The full form in full**: `make array-read` is 40 chains of every row (~6 h on 2 lanes at this load); run here:
  every row at tt 85 C (checkerboard), fs 85 C (checkerboard), ss 85 C (inverse checkerboard), sf 27 C (all-1) and
  sf 85 C (all-0, see above), 5 of its 40 chains; the corner words at all ten corner/temperature conditions with the checkerboard, at
  85 C with the inverse too, and all-0 / all-1 at a few (tables above). `make array-read-corners` (~70 min) was not
  run as one target: its chains were run in the groups above, with the same scripts.
- 1.62 V at tt/ss/ff/sf 85 C and 1.98 V at sf 85 C only (corner words); WWL -0.24 V (the band's worst end) not run.
- The worst-of-40 cell itself (mismatch) is not in the array: the hold is its retention time, the cells are nominal.
- 16 columns: the trimmed array has 2 (both edge columns); a reference line loaded by 16 columns' rp_iso and rp_bleq
  (instead of 2), all reading '0', is not simulated; the coupling seen above says it should be.
- The replica delay path cut short (sae_short) is not caught by this test (above); the line window (min_line_mV) is
  reported, not asserted.

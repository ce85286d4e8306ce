# Hand analysis: write-device sizing and retention (Release 1, issue #4)

Regenerate: `make device-table` (benches -> `analysis/*.tsv`, ~15 s), `make size-write`, `make cell-tran`,
`make spec-check`. Benches: `benches/bench_wdev.sch`, `bench_rdev.sch`, `bench_cell.sch` (written by
`benches/make_sch.tcl`), control scripts `benches/*.ctl`. Options: `gmin=1e-15 method=gear`.

## Bias assumed
Hold: WWL = VDD, nwell = VDD, RWL = RBL = VDD. Stored '1' held with WBL = 0 (idle level); stored '0' held with
WBL = VDD, because WBL is shared by the rows of a column and can carry the opposite data for a whole retention
period while other rows are written. Write: WWL = -0.24 V (worst end of -0.3 V +/- 60 mV) for 9.6 ns, the '0'
written over a previous '1'. Storage node = read-device gate (hold bias) + write-device SN junction/overlap
+ 0.2 fF wiring estimate (0.69-0.75 fF in total); no extra capacitor.

## Device table findings
- Read device nfet_01v8_lvt W0.42 L0.15 gate capacitance: 0.26-0.29 fF in hold, 0.31-0.47 fF in read (all
  corners, 27/85 C, 1.62-1.98 V; `analysis/read_table.tsv`). The models have no gate tunnelling current.
- '0' side in hold: GIDL at the SN drain (gate at VDD over a low SN; 2 pA at SN = 0, dropping x3 per 0.1 V)
  plus nwell junction leakage, ~4 fA at 27 C and 0.3 pA at 85 C. These do not depend on L.
- '1' side: subthreshold current to WBL at Vsg = 0; it falls x10 per ~0.1 V of droop and meets the
  junction current near VDD - 0.13 V, so a '1' settles there instead of decaying further.
- With WBL = VDD, a stored '0' gets subthreshold current from WBL: at ff 85 C it is 9.6 pA at L = 0.15 and
  0.45 pA at L = 0.25. This is what rules out the minimum L.
- Weak '0': the pfet stops near Vwwl + |Vtp(body)|, and long L writes a poorer '0' within 10 ns. At ss 27 C,
  1.62 V, WWL -0.24 V, the written '0' is 0.77 V at L = 0.15, 0.81 V at L = 0.25, 1.18 V at L = 0.75 and
  1.31 V at L = 1. Wider W makes it slightly worse, because release feedthrough grows with W.

## Non-physical model bins (pfet_01v8_hvt W = 0.42, `analysis/nonphysical.tsv`)
Only the ss corner, at 27 and 85 C and every VDD. Off-current at Vsg = 0:

| L (um) | ss 27 C, 1.8 V | ss 85 C, 1.8 V | neighbours |
|---|---|---|---|
| 0.45 | 5.7 uA | 6.8 uA | 0.25: 26 aA, 0.75: 3 aA |
| 0.5  | 0.47 uA | 0.92 uA | |
| 0.35 | 0.56 fA (21x L = 0.25) | 77 fA (11x) | non-monotonic in L |

The design keeps out of 0.35 to 0.5 um. A flag is set when the current is above 1 nA, or more than 3x the
current of the next shorter L.

## Chosen size
`size_write.tcl` tries the candidates from the smallest W*L upward and keeps the first that passes: **L = 0.25 um,
W = 0.42 um**. L = 0.15 and 0.18 fail the '0' hold with WBL = VDD at fs/ff 85 C. L = 0.35 to 0.5 lie in the
non-physical range. L >= 0.75 writes too poor a '0'.

Release 2 (session 4) added L = 0.19 and 0.20 um to the characterisation (`benches/make_sch.tcl`,
`benches/wdev.ctl`: 13 lengths; the tt_mm mismatch factors were re-drawn with the larger bench, so they moved
by a few %). With them the same search stops at **L = 0.19 um**, which is also the drawn cell's write L, chosen
independently on the extracted column (docs/retention.md, "Write L"). The table below is Release 1's (L 0.25);
`make size-write` prints the current one.

Predicted retention, worst of 40 cells (tt_mm factors), worst VDD. "2000" means not reached within the 2 ms
integration window.

| corner | Tret 27 C (us) | Tret 85 C (us) | V0 written 27/85 C at 1.62 V | availability 27 / 85 C |
|---|---|---|---|---|
| tt | >2000 | 592 | 0.760 / 0.652 | 0.99936 / 0.99784 |
| ss | >2000 | 697 | 0.808 / 0.713 | 0.99936 / 0.99816 |
| ff | >2000 | 347 | 0.712 / 0.596 | 0.99936 / 0.99631 |
| sf | >2000 | 727 | 0.845 / 0.738 | 0.99936 / 0.99824 |
| fs | >2000 | 150 | 0.660 / 0.557 | 0.99936 / 0.99148 |

The limits are 200 us at 27 C and 20 us at 85 C. At 85 C the limiting case is the rising '0' with WBL = VDD.
At 27 C nothing crosses within 2 ms. Planted fault: with `-L 0.15 -W 0.42`, fs/ff 85 C retention is 1.4-6 us.
The script prints RESULT: FAIL and exits 2.

Read reference: the SN-equivalent level is Vref = VDD - 0.55 V. A VDD/2 reference leaves no margin for the
weak '0' (0.45-0.93 V over corners). This is a hand-analysis choice for the Release 3 replica reference, not a
spec revision.

## Transient against the script (VDD 1.8 V, WWL -0.3 V, nominal devices, t0 = end of WWL release)

| corner | T | V0 tran / script | '0' retention tran / script | V1 tran / script |
|---|---|---|---|---|
| tt | 27 | 0.700 / 0.701 | >400 / 2000 us | 2.080 / 1.844 |
| tt | 85 | 0.596 / 0.595 | >400 / 654 us | 2.082 / 1.842 |
| fs | 27 | 0.598 / 0.597 | >400 / 2000 us | 2.087 / 1.843 |
| fs | 85 | 0.496 / 0.498 | 251.3 / 252.4 us (+0.4 %) | 2.085 / 1.842 |
| ff | 27 | 0.650 / 0.649 | >400 / 2000 us | 2.075 / 1.844 |
| ff | 85 | 0.540 / 0.542 | >400 / 473 us | 2.073 / 1.842 |

- Written '0': the script and the transient agree within 3 mV.
- Retention that crosses within 400 us: they agree within 0.4 %.
- Known error: the script's '1' feedthrough is about 0.24 V low. It assumes the channel restores SN until
  WWL passes VDD - |Vtp|, but the 200 ps edge does not allow that. Retention is not affected, because the '1'
  droop is counted from min(V1w, VDD).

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

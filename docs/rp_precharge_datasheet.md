
# CACE Summary for rp_pre

**netlist source**: rcx

|      Parameter       |         Tool         |     Result      | Min Limit  |  Min Value   | Typ Target |  Typ Value   | Max Limit  |  Max Value   |  Status  |
| :------------------- | :------------------- | :-------------- | ---------: | -----------: | ---------: | -----------: | ---------: | -----------: | :------: |
| restore start to all three lines within 50 mV of VDD (and staying there) | ngspice              | rbl_precharge_time   |             any |   1.378 ns |            ​ |          ​ |       1.5 ns | >1.6 ns (censored) |   Fail ❌    |
| abs(V(RBL) - V(RBL_ref)) at the end of the precharge (rp_bleq) | ngspice              | rbl_eq_residual      |               ​ |          ​ |            ​ |          ​ |         5 mV |  11.840 mV |   Fail ❌    |
| abs(V(RBL_rep) - V(RBL_ref)) at the end of the precharge | ngspice              | rbl_eq_residual_rep  |               ​ |          ​ |            ​ |          ​ |          any |  58.518 mV |   Pass ✅    |
| largest abs(V(line) - VDD) at the end of the precharge | ngspice              | rbl_pre_dev          |               ​ |          ​ |            ​ |          ​ |          any |  91.354 mV |   Pass ✅    |
| highest line level above VDD during the precharge | ngspice              | rbl_pre_over         |               ​ |          ​ |            ​ |          ​ |          any | 143.909 mV |   Pass ✅    |
| lowest line level at the restore start (what the precharge starts from) | ngspice              | rbl_pre_start        |             any |    0.058 V |            ​ |          ​ |          any |    0.151 V |   Pass ✅    |

## Plots

Drawn by the project from the same CACE run (benches/read_path/cace/rp_plot.py; CACE 2.5.6 draws the raw SI values under
the display unit). Solid 27 C, dashed 85 C; a triangle is a censored value (not reached in the simulated window); dotted: the limit.

### rbl_precharge_time_ns

![rbl_precharge_time_ns](rp_precharge_cace/rbl_precharge_time_ns.png)

### rbl_eq_residual_mV

![rbl_eq_residual_mV](rp_precharge_cace/rbl_eq_residual_mV.png)

### rbl_eq_residual_rep_mV

![rbl_eq_residual_rep_mV](rp_precharge_cace/rbl_eq_residual_rep_mV.png)

### rbl_pre_over_mV

![rbl_pre_over_mV](rp_precharge_cace/rbl_pre_over_mV.png)

### rbl_pre_dev_mV

![rbl_pre_dev_mV](rp_precharge_cace/rbl_pre_dev_mV.png)

## Every condition (build/reports/rp_precharge_datasheet.tsv)

| corner | temp_C | vdd | rbl_precharge_time_ns | rbl_pre_dev_mV | rbl_pre_over_mV | rbl_pre_start_V | rbl_eq_residual_mV | rbl_eq_residual_rep_mV |
|---|---|---|---|---|---|---|---|---|
| tt | 27 | 1.62 | >1.6 | 67.28 | 81.43 | 0.07198 | 7.787 | 39.77 |
| tt | 27 | 1.8 | 1.561 | 45.28 | 109.4 | 0.07362 | 7.351 | 21.37 |
| tt | 27 | 1.98 | 1.458 | 28.19 | 134 | 0.07979 | 5.013 | 11.63 |
| tt | 85 | 1.62 | >1.6 | 71.24 | 89.53 | 0.09201 | 9.136 | 40.62 |
| tt | 85 | 1.8 | 1.595 | 49.21 | 114.6 | 0.08754 | 8 | 23.18 |
| tt | 85 | 1.98 | 1.496 | 32.9 | 138.2 | 0.08777 | 5.805 | 13.75 |
| ss | 27 | 1.62 | >1.6 | 64.08 | 61.53 | 0.07511 | 2.145 | 53.2 |
| ss | 27 | 1.8 | >1.6 | 78.56 | 100.3 | 0.06355 | 10.31 | 45 |
| ss | 27 | 1.98 | >1.6 | 56.07 | 126.3 | 0.0656 | 9.176 | 27.04 |
| ss | 85 | 1.62 | >1.6 | 77.38 | 77.22 | 0.1056 | 4.012 | 58.52 |
| ss | 85 | 1.8 | >1.6 | 85.71 | 107.2 | 0.08079 | 11.64 | 48.74 |
| ss | 85 | 1.98 | >1.6 | 64.48 | 131.2 | 0.07426 | 10.43 | 31.54 |
| ff | 27 | 1.62 | 1.575 | 47.37 | 90.35 | 0.09477 | 7.253 | 23.55 |
| ff | 27 | 1.8 | 1.456 | 27.23 | 114.9 | 0.09557 | 4.76 | 11.41 |
| ff | 27 | 1.98 | 1.378 | 16.91 | 139.5 | 0.1002 | 3.099 | 6.334 |
| ff | 85 | 1.62 | 1.572 | 47.15 | 96.49 | 0.1169 | 7.416 | 22.77 |
| ff | 85 | 1.8 | 1.463 | 28.71 | 120 | 0.1126 | 5.021 | 11.93 |
| ff | 85 | 1.98 | 1.383 | 18.87 | 143.9 | 0.1118 | 3.45 | 7.091 |
| sf | 27 | 1.62 | >1.6 | 87.97 | 88.61 | 0.1252 | 10.27 | 56.15 |
| sf | 27 | 1.8 | >1.6 | 67.76 | 113.8 | 0.1207 | 10.57 | 34.69 |
| sf | 27 | 1.98 | 1.56 | 44.29 | 138.6 | 0.1193 | 7.678 | 19.74 |
| sf | 85 | 1.62 | >1.6 | 91.35 | 96.17 | 0.1506 | 11.84 | 55.16 |
| sf | 85 | 1.8 | >1.6 | 68.24 | 119.7 | 0.1423 | 10.8 | 34.21 |
| sf | 85 | 1.98 | 1.573 | 47.49 | 143.4 | 0.1369 | 8.216 | 21.1 |
| fs | 27 | 1.62 | 1.525 | 42.68 | 62.78 | 0.05792 | 3.781 | 24.64 |
| fs | 27 | 1.8 | 1.476 | 30.96 | 99.9 | 0.05891 | 4.898 | 13.98 |
| fs | 27 | 1.98 | 1.38 | 19.09 | 128.7 | 0.06695 | 3.41 | 7.466 |
| fs | 85 | 1.62 | >1.6 | 50.99 | 74.18 | 0.0738 | 5.404 | 28.75 |
| fs | 85 | 1.8 | 1.515 | 36.88 | 106.5 | 0.06622 | 5.893 | 16.82 |
| fs | 85 | 1.98 | 1.435 | 24.1 | 132.7 | 0.06815 | 4.27 | 9.664 |

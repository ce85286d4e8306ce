
# CACE Summary for rp_pre

**netlist source**: rcx

|      Parameter       |         Tool         |     Result      | Min Limit  |  Min Value   | Typ Target |  Typ Value   | Max Limit  |  Max Value   |  Status  |
| :------------------- | :------------------- | :-------------- | ---------: | -----------: | ---------: | -----------: | ---------: | -----------: | :------: |
| restore start to all three lines within 50 mV of VDD (and staying there) | ngspice              | rbl_precharge_time   |             any |   0.498 ns |            ​ |          ​ |       1.5 ns |   0.710 ns |   Pass ✅    |
| abs(V(RBL) - V(RBL_ref)) at the end of the precharge (rp_bleq) | ngspice              | rbl_eq_residual      |               ​ |          ​ |            ​ |          ​ |         5 mV |   0.517 mV |   Pass ✅    |
| abs(V(RBL_rep) - V(RBL_ref)) at the end of the precharge | ngspice              | rbl_eq_residual_rep  |               ​ |          ​ |            ​ |          ​ |          any |   1.564 mV |   Pass ✅    |
| largest abs(V(line) - VDD) at the end of the precharge | ngspice              | rbl_pre_dev          |               ​ |          ​ |            ​ |          ​ |          any |   2.823 mV |   Pass ✅    |
| highest line level above VDD during the precharge | ngspice              | rbl_pre_over         |               ​ |          ​ |            ​ |          ​ |          any |   9.852 mV |   Pass ✅    |
| lowest line level at the restore start (what the precharge starts from) | ngspice              | rbl_pre_start        |             any |    0.060 V |            ​ |          ​ |          any |    0.150 V |   Pass ✅    |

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
| tt | 27 | 1.62 | 0.6304 | 2.289 | 6.649 | 0.07341 | 0.406 | 1.251 |
| tt | 27 | 1.8 | 0.5827 | 1.154 | 7.725 | 0.07336 | 0.175 | 0.498 |
| tt | 27 | 1.98 | 0.5439 | 0.511 | 8.794 | 0.07899 | 0.061 | 0.162 |
| tt | 85 | 1.62 | 0.6195 | 2.311 | 6.311 | 0.0947 | 0.416 | 1.245 |
| tt | 85 | 1.8 | 0.5792 | 1.257 | 7.353 | 0.08788 | 0.196 | 0.548 |
| tt | 85 | 1.98 | 0.5537 | 0.628 | 8.443 | 0.08736 | 0.08 | 0.214 |
| ss | 27 | 1.62 | 0.7099 | 2.102 | 6.4 | 0.08941 | 0.271 | 1.37 |
| ss | 27 | 1.8 | 0.6422 | 2.639 | 7.44 | 0.06805 | 0.474 | 1.455 |
| ss | 27 | 1.98 | 0.5999 | 1.522 | 8.466 | 0.06686 | 0.24 | 0.69 |
| ss | 85 | 1.62 | 0.6834 | 2.28 | 6.003 | 0.1186 | 0.326 | 1.463 |
| ss | 85 | 1.8 | 0.638 | 2.823 | 7 | 0.0898 | 0.517 | 1.564 |
| ss | 85 | 1.98 | 0.5965 | 1.809 | 8.029 | 0.07853 | 0.297 | 0.848 |
| ff | 27 | 1.62 | 0.5706 | 1.213 | 6.714 | 0.09413 | 0.195 | 0.561 |
| ff | 27 | 1.8 | 0.5252 | 0.485 | 7.766 | 0.09472 | 0.061 | 0.167 |
| ff | 27 | 1.98 | 0.4977 | 0.207 | 8.868 | 0.09895 | 0.018 | 0.046 |
| ff | 85 | 1.62 | 0.5578 | 1.164 | 6.468 | 0.1164 | 0.19 | 0.522 |
| ff | 85 | 1.8 | 0.5252 | 0.514 | 7.537 | 0.1117 | 0.069 | 0.177 |
| ff | 85 | 1.98 | 0.5072 | 0.245 | 8.61 | 0.1108 | 0.026 | 0.06 |
| sf | 27 | 1.62 | 0.6895 | 2.393 | 7.614 | 0.1246 | 0.425 | 1.416 |
| sf | 27 | 1.8 | 0.6194 | 1.763 | 8.701 | 0.1198 | 0.296 | 0.859 |
| sf | 27 | 1.98 | 0.5798 | 0.894 | 9.852 | 0.1183 | 0.125 | 0.349 |
| sf | 85 | 1.62 | 0.6562 | 2.603 | 7.265 | 0.1502 | 0.481 | 1.499 |
| sf | 85 | 1.8 | 0.5969 | 1.762 | 8.356 | 0.1415 | 0.297 | 0.843 |
| sf | 85 | 1.98 | 0.58 | 0.971 | 9.511 | 0.1359 | 0.138 | 0.382 |
| fs | 27 | 1.62 | 0.5908 | 1.825 | 5.542 | 0.06262 | 0.304 | 0.925 |
| fs | 27 | 1.8 | 0.5455 | 0.767 | 6.579 | 0.06005 | 0.105 | 0.293 |
| fs | 27 | 1.98 | 0.52 | 0.31 | 7.614 | 0.06673 | 0.031 | 0.077 |
| fs | 85 | 1.62 | 0.5784 | 1.91 | 5.224 | 0.08192 | 0.332 | 0.969 |
| fs | 85 | 1.8 | 0.5526 | 0.94 | 6.262 | 0.06963 | 0.142 | 0.378 |
| fs | 85 | 1.98 | 0.5282 | 0.444 | 7.332 | 0.06907 | 0.055 | 0.134 |

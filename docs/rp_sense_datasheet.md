
# CACE Summary for rp_iso

**netlist source**: rcx

|      Parameter       |         Tool         |     Result      | Min Limit  |  Min Value   | Typ Target |  Typ Value   | Max Limit  |  Max Value   |  Status  |
| :------------------- | :------------------- | :-------------- | ---------: | -----------: | ---------: | -----------: | ---------: | -----------: | :------: |
| differential at the latch inputs at SAE, signed towards the right answer (wrong read <= 0) - rp_iso + sa_strongarm | ngspice              | read_margin          |           50 mV | 126.678 mV |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| t_wl + t_dev + t_sa + t_pre (1e9 ns = no right decision, censored >8.5 ns) | ngspice              | read_cycle           |               ​ |          ​ |            ​ |          ​ |        10 ns |   5.620 ns |   Pass ✅    |
| RWL at VDD/2 to SAE at VDD/2 - rp_rep + rp_sae | ngspice              | sae_delay            |             any |   1.378 ns |            ​ |          ​ |      6.85 ns |   2.765 ns |   Pass ✅    |
| reference between the lines at SAE, min of the two gaps below - rp_ref | ngspice              | ref_line_gap         |            0 mV |  40.685 mV |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| V(RBL) - V(RBL_ref) at SAE, '0' read | ngspice              | ref_gap_0            |             any | 278.271 mV |            ​ |          ​ |          any | 498.534 mV |   Pass ✅    |
| V(RBL_ref) - V(RBL) at SAE, '1' read | ngspice              | ref_gap_1            |             any |  40.685 mV |            ​ |          ​ |          any | 383.699 mV |   Pass ✅    |
| reference storage node SNREF at SAE (lower of the two reads) | ngspice              | ref_snref            |             any |    1.111 V |            ​ |          ​ |          any |    1.425 V |   Pass ✅    |
| RBL_ref at SAE (lower of the two reads) | ngspice              | ref_rblref           |             any |    1.131 V |            ​ |          ​ |          any |    1.486 V |   Pass ✅    |
| highest level of the losing latch output in the read (a right read keeps it below VDD/2) | ngspice              | sa_losing_peak       |               ​ |          ​ |            ​ |          ​ |          any |    0.029 V |   Pass ✅    |

## Plots

Drawn by the project from the same CACE run (benches/read_path/cace/rp_plot.py; CACE 2.5.6 draws the raw SI values under
the display unit). Solid 27 C, dashed 85 C; a triangle is a censored value (not reached in the simulated window); dotted: the limit.

### read_margin_mV

![read_margin_mV](rp_sense_cace/read_margin_mV.png)

### read_cycle_ns

![read_cycle_ns](rp_sense_cace/read_cycle_ns.png)

### sae_delay_ns

![sae_delay_ns](rp_sense_cace/sae_delay_ns.png)

### ref_line_gap_mV

![ref_line_gap_mV](rp_sense_cace/ref_line_gap_mV.png)

### ref_gap_0_mV

![ref_gap_0_mV](rp_sense_cace/ref_gap_0_mV.png)

### ref_gap_1_mV

![ref_gap_1_mV](rp_sense_cace/ref_gap_1_mV.png)

### ref_snref_V

![ref_snref_V](rp_sense_cace/ref_snref_V.png)

### sa_losing_peak_V

![sa_losing_peak_V](rp_sense_cace/sa_losing_peak_V.png)

## Every condition (build/reports/rp_sense_datasheet.tsv)

| corner | temp_C | vdd | read_margin_mV | read_cycle_ns | sae_delay_ns | ref_line_gap_mV | ref_gap_0_mV | ref_gap_1_mV | ref_snref_V | ref_rblref_V | sa_losing_peak_V |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 27 | 1.62 | 298 | 4.902 | 2.169 | 252 | 386.4 | 252 | 1.159 | 1.164 | 0.01765 |
| tt | 27 | 1.8 | 287.1 | 4.342 | 1.861 | 222.2 | 434.5 | 222.2 | 1.268 | 1.279 | 0.01987 |
| tt | 27 | 1.98 | 263 | 3.971 | 1.66 | 200.3 | 472.5 | 200.3 | 1.372 | 1.405 | 0.02211 |
| tt | 85 | 1.62 | 296.5 | 4.823 | 2.164 | 272.8 | 328 | 272.8 | 1.177 | 1.213 | 0.02053 |
| tt | 85 | 1.8 | 289.9 | 4.333 | 1.889 | 249.6 | 373.9 | 249.6 | 1.285 | 1.333 | 0.02293 |
| tt | 85 | 1.98 | 267.9 | 4.006 | 1.707 | 229.1 | 411.6 | 229.1 | 1.388 | 1.461 | 0.0255 |
| ss | 27 | 1.62 | 324.5 | 5.62 | 2.765 | 344.8 | 425.3 | 344.8 | 1.19 | 1.198 | 0.01848 |
| ss | 27 | 1.8 | 332.4 | 4.946 | 2.326 | 283.8 | 466.2 | 283.8 | 1.299 | 1.277 | 0.02068 |
| ss | 27 | 1.98 | 320.5 | 4.46 | 2.043 | 259 | 498.5 | 259 | 1.407 | 1.398 | 0.02296 |
| ss | 85 | 1.62 | 337 | 5.531 | 2.761 | 362.9 | 362.9 | 363.6 | 1.209 | 1.244 | 0.02166 |
| ss | 85 | 1.8 | 350.7 | 4.927 | 2.367 | 318.9 | 402.2 | 318.9 | 1.317 | 1.339 | 0.02382 |
| ss | 85 | 1.98 | 332.9 | 4.502 | 2.109 | 295.2 | 435.6 | 295.2 | 1.425 | 1.459 | 0.02643 |
| ff | 27 | 1.62 | 262.1 | 4.299 | 1.743 | 200.8 | 346.4 | 200.8 | 1.129 | 1.168 | 0.01649 |
| ff | 27 | 1.8 | 239.7 | 3.873 | 1.523 | 176.3 | 399.3 | 176.3 | 1.235 | 1.289 | 0.01852 |
| ff | 27 | 1.98 | 206.5 | 3.596 | 1.378 | 148.6 | 439.4 | 148.6 | 1.336 | 1.409 | 0.02068 |
| ff | 85 | 1.62 | 255.7 | 4.264 | 1.748 | 216.3 | 295.4 | 216.3 | 1.147 | 1.211 | 0.01946 |
| ff | 85 | 1.8 | 236.1 | 3.887 | 1.55 | 196.7 | 344.1 | 196.7 | 1.252 | 1.336 | 0.02218 |
| ff | 85 | 1.98 | 208.2 | 3.638 | 1.417 | 171.9 | 383.1 | 171.9 | 1.353 | 1.458 | 0.02522 |
| sf | 27 | 1.62 | 209.5 | 4.977 | 2.274 | 118.9 | 341.4 | 118.9 | 1.111 | 1.131 | 0.01481 |
| sf | 27 | 1.8 | 165.7 | 4.41 | 1.924 | 69.99 | 414.6 | 69.99 | 1.227 | 1.228 | 0.01712 |
| sf | 27 | 1.98 | 126.7 | 4.022 | 1.705 | 40.69 | 464.5 | 40.69 | 1.337 | 1.348 | 0.01942 |
| sf | 85 | 1.62 | 207.2 | 4.865 | 2.224 | 147.5 | 278.3 | 147.5 | 1.139 | 1.185 | 0.01752 |
| sf | 85 | 1.8 | 169.8 | 4.368 | 1.927 | 112.9 | 340.6 | 112.9 | 1.251 | 1.296 | 0.02005 |
| sf | 85 | 1.98 | 138.9 | 4.032 | 1.735 | 86.6 | 387.7 | 86.6 | 1.358 | 1.418 | 0.02263 |
| fs | 27 | 1.62 | 339 | 4.96 | 2.172 | 370.7 | 388.2 | 370.7 | 1.197 | 1.188 | 0.02082 |
| fs | 27 | 1.8 | 368.7 | 4.362 | 1.865 | 353.1 | 426.8 | 353.1 | 1.301 | 1.311 | 0.02265 |
| fs | 27 | 1.98 | 371.7 | 3.981 | 1.663 | 336 | 461.1 | 336 | 1.403 | 1.44 | 0.02487 |
| fs | 85 | 1.62 | 320.5 | 4.891 | 2.188 | 343.1 | 343.1 | 383.7 | 1.21 | 1.231 | 0.02365 |
| fs | 85 | 1.8 | 350.6 | 4.373 | 1.909 | 373.7 | 379 | 373.7 | 1.314 | 1.357 | 0.02597 |
| fs | 85 | 1.98 | 375.6 | 4.036 | 1.724 | 359.7 | 412.7 | 359.7 | 1.416 | 1.486 | 0.02869 |


# CACE Summary for rp_iso

**netlist source**: rcx

|      Parameter       |         Tool         |     Result      | Min Limit  |  Min Value   | Typ Target |  Typ Value   | Max Limit  |  Max Value   |  Status  |
| :------------------- | :------------------- | :-------------- | ---------: | -----------: | ---------: | -----------: | ---------: | -----------: | :------: |
| differential at the latch inputs at SAE, signed towards the right answer (wrong read <= 0) - rp_iso + sa_strongarm | ngspice              | read_margin          |           50 mV | 188.310 mV |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| t_wl + t_dev + t_sa + t_pre (1e9 ns = no right decision, censored >8.5 ns) | ngspice              | read_cycle           |               ​ |          ​ |            ​ |          ​ |        10 ns |   5.281 ns |   Pass ✅    |
| RWL at VDD/2 to SAE at VDD/2 - rp_rep + rp_sae | ngspice              | sae_delay            |             any |   1.332 ns |            ​ |          ​ |      6.85 ns |   2.701 ns |   Pass ✅    |
| reference between the lines at SAE, min of the two gaps below - rp_ref | ngspice              | ref_line_gap         |            0 mV |   5.813 mV |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| V(RBL) - V(RBL_ref) at SAE, '0' read | ngspice              | ref_gap_0            |             any | 302.060 mV |            ​ |          ​ |          any | 567.987 mV |   Pass ✅    |
| V(RBL_ref) - V(RBL) at SAE, '1' read | ngspice              | ref_gap_1            |             any |   5.813 mV |            ​ |          ​ |          any | 415.326 mV |   Pass ✅    |
| reference storage node SNREF at SAE (lower of the two reads) | ngspice              | ref_snref            |             any |    1.109 V |            ​ |          ​ |          any |    1.422 V |   Pass ✅    |
| RBL_ref at SAE (lower of the two reads) | ngspice              | ref_rblref           |             any |    1.155 V |            ​ |          ​ |          any |    1.489 V |   Pass ✅    |
| highest level of the losing latch output in the read (a right read keeps it below VDD/2) | ngspice              | sa_losing_peak       |               ​ |          ​ |            ​ |          ​ |          any |    0.265 V |   Pass ✅    |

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
| tt | 27 | 1.62 | 297 | 4.642 | 2.112 | 258.9 | 427.7 | 258.9 | 1.155 | 1.176 | 0.01868 |
| tt | 27 | 1.8 | 330.8 | 4.182 | 1.808 | 199.3 | 491.9 | 199.3 | 1.263 | 1.26 | 0.02067 |
| tt | 27 | 1.98 | 314.9 | 3.854 | 1.608 | 162.6 | 545.7 | 162.6 | 1.368 | 1.371 | 0.02275 |
| tt | 85 | 1.62 | 261.9 | 4.607 | 2.118 | 293.8 | 367.9 | 293.8 | 1.174 | 1.238 | 0.02146 |
| tt | 85 | 1.8 | 291.2 | 4.191 | 1.84 | 247.9 | 424.8 | 247.9 | 1.282 | 1.335 | 0.02366 |
| tt | 85 | 1.98 | 309 | 3.897 | 1.655 | 218.3 | 475.5 | 218.3 | 1.386 | 1.451 | 0.02608 |
| ss | 27 | 1.62 | 335.8 | 5.281 | 2.681 | 372.8 | 460.7 | 372.8 | 1.188 | 1.233 | 0.2649 |
| ss | 27 | 1.8 | 373.7 | 4.713 | 2.267 | 298.3 | 522.9 | 298.3 | 1.296 | 1.299 | 0.02176 |
| ss | 27 | 1.98 | 387.9 | 4.303 | 1.986 | 246.7 | 568 | 246.7 | 1.403 | 1.392 | 0.02391 |
| ss | 85 | 1.62 | 300.7 | 5.251 | 2.701 | 400.2 | 400.2 | 415.3 | 1.207 | 1.302 | 0.1541 |
| ss | 85 | 1.8 | 331.9 | 4.734 | 2.319 | 353.1 | 454.5 | 353.1 | 1.315 | 1.378 | 0.02502 |
| ss | 85 | 1.98 | 344.9 | 4.362 | 2.056 | 309.7 | 496.7 | 309.7 | 1.422 | 1.478 | 0.02724 |
| ff | 27 | 1.62 | 254.1 | 4.125 | 1.696 | 183.8 | 388.5 | 183.8 | 1.125 | 1.155 | 0.01726 |
| ff | 27 | 1.8 | 284.4 | 3.757 | 1.476 | 139.4 | 460.7 | 139.4 | 1.231 | 1.254 | 0.01918 |
| ff | 27 | 1.98 | 246.9 | 3.505 | 1.332 | 106.1 | 523 | 106.1 | 1.333 | 1.368 | 0.02133 |
| ff | 85 | 1.62 | 224.5 | 4.108 | 1.701 | 215.2 | 334.1 | 215.2 | 1.144 | 1.213 | 0.02009 |
| ff | 85 | 1.8 | 253.5 | 3.775 | 1.5 | 184 | 397 | 184 | 1.249 | 1.324 | 0.02253 |
| ff | 85 | 1.98 | 250.6 | 3.547 | 1.368 | 158.9 | 453.6 | 158.9 | 1.35 | 1.444 | 0.02569 |
| sf | 27 | 1.62 | 223.6 | 4.658 | 2.188 | 159.4 | 351.1 | 159.4 | 1.109 | 1.173 | 0.01602 |
| sf | 27 | 1.8 | 246.5 | 4.213 | 1.858 | 62.23 | 460.4 | 62.23 | 1.223 | 1.222 | 0.01808 |
| sf | 27 | 1.98 | 188.3 | 3.887 | 1.645 | 5.813 | 540.2 | 5.813 | 1.332 | 1.314 | 0.02026 |
| sf | 85 | 1.62 | 198.7 | 4.612 | 2.162 | 184.9 | 302.1 | 184.9 | 1.136 | 1.225 | 0.01855 |
| sf | 85 | 1.8 | 243.5 | 4.205 | 1.87 | 116.3 | 390.6 | 116.3 | 1.247 | 1.3 | 0.02073 |
| sf | 85 | 1.98 | 198.2 | 3.911 | 1.677 | 73.01 | 461.5 | 73.01 | 1.355 | 1.404 | 0.02318 |
| fs | 27 | 1.62 | 313.2 | 4.716 | 2.123 | 364.6 | 427 | 364.6 | 1.194 | 1.188 | 0.02142 |
| fs | 27 | 1.8 | 340.9 | 4.207 | 1.815 | 333.9 | 473 | 333.9 | 1.299 | 1.297 | 0.0232 |
| fs | 27 | 1.98 | 359.2 | 3.866 | 1.612 | 310.1 | 516 | 310.1 | 1.4 | 1.417 | 0.02549 |
| fs | 85 | 1.62 | 283 | 4.678 | 2.143 | 377.1 | 377.1 | 406.1 | 1.209 | 1.253 | 0.02463 |
| fs | 85 | 1.8 | 306.5 | 4.229 | 1.858 | 382.2 | 417.8 | 382.2 | 1.313 | 1.366 | 0.02672 |
| fs | 85 | 1.98 | 323.3 | 3.923 | 1.67 | 362.6 | 457.5 | 362.6 | 1.415 | 1.489 | 0.02929 |

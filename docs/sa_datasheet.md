
# CACE Summary for sa_strongarm

**netlist source**: rcx

|      Parameter       |         Tool         |     Result      | Min Limit  |  Min Value   | Typ Target |  Typ Value   | Max Limit  |  Max Value   |  Status  |
| :------------------- | :------------------- | :-------------- | ---------: | -----------: | ---------: | -----------: | ---------: | -----------: | :------: |
| input offset abs(mean) + 3 sigma, 40 fixed-seed MC samples, Vcm = VDD - 0.15 V | ngspice              | off                  |               ​ |          ​ |            ​ |          ​ |        30 mV |  15.848 mV |   Pass ✅    |
| smallest input difference every MC sample resolves (max abs(Vos) of 40 samples) | ngspice              | res                  |               ​ |          ​ |            ​ |          ​ |        50 mV |  11.500 mV |   Pass ✅    |
| CLK to output at VDD/2, 50 mV input of either polarity, Vcm = VDD - 0.15 and VDD - 0.72 V (worst) | ngspice              | tres                 |               ​ |          ​ |            ​ |          ​ |       1.5 ns |   0.847 ns |   Pass ✅    |

## Plots

Drawn by the project from the same CACE run (benches/read_path/cace/rp_plot.py; CACE 2.5.6 draws the raw SI values under
the display unit). Solid 27 C, dashed 85 C; a triangle is a censored value (not reached in the simulated window); dotted: the limit.

### off_mV

![off_mV](sa_cace/off_mV.png)

### res_mV

![res_mV](sa_cace/res_mV.png)

### tres_ns

![tres_ns](sa_cace/tres_ns.png)

## Every condition (build/reports/sa_datasheet.tsv)

| corner | temp_C | vdd | off_mV | res_mV | tres_ns |
|---|---|---|---|---|---|
| tt | 27 | 1.62 | 13.09 | 9.5 | 0.7445 |
| tt | 27 | 1.8 | 13.98 | 10.5 | 0.5215 |
| tt | 27 | 1.98 | 15.28 | 10.5 | 0.4658 |
| tt | 85 | 1.62 | 13.41 | 9.5 | 0.7468 |
| tt | 85 | 1.8 | 14.34 | 10.5 | 0.5685 |
| tt | 85 | 1.98 | 15.48 | 11.5 | 0.4911 |
| ss | 27 | 1.62 | 12.67 | 8.5 | 0.8397 |
| ss | 27 | 1.8 | 13.38 | 9.5 | 0.6266 |
| ss | 27 | 1.98 | 14.88 | 10.5 | 0.5224 |
| ss | 85 | 1.62 | 12.99 | 9.5 | 0.8473 |
| ss | 85 | 1.8 | 13.9 | 10.5 | 0.6238 |
| ss | 85 | 1.98 | 15.16 | 10.5 | 0.5584 |
| ff | 27 | 1.62 | 13.44 | 9.5 | 0.6328 |
| ff | 27 | 1.8 | 14.69 | 10.5 | 0.4812 |
| ff | 27 | 1.98 | 15.48 | 11.5 | 0.4319 |
| ff | 85 | 1.62 | 13.73 | 9.5 | 0.6453 |
| ff | 85 | 1.8 | 14.89 | 10.5 | 0.5053 |
| ff | 85 | 1.98 | 15.68 | 11.5 | 0.4435 |
| sf | 27 | 1.62 | 13.41 | 9.5 | 0.685 |
| sf | 27 | 1.8 | 14.68 | 10.5 | 0.5388 |
| sf | 27 | 1.98 | 15.59 | 11.5 | 0.4625 |
| sf | 85 | 1.62 | 13.88 | 9.5 | 0.692 |
| sf | 85 | 1.8 | 14.89 | 10.5 | 0.5612 |
| sf | 85 | 1.98 | 15.85 | 11.5 | 0.4762 |
| fs | 27 | 1.62 | 12.72 | 9.5 | 0.7874 |
| fs | 27 | 1.8 | 13.7 | 9.5 | 0.5768 |
| fs | 27 | 1.98 | 15.07 | 10.5 | 0.4856 |
| fs | 85 | 1.62 | 13.23 | 9.5 | 0.7948 |
| fs | 85 | 1.8 | 13.86 | 10.5 | 0.5771 |
| fs | 85 | 1.98 | 15.2 | 10.5 | 0.5068 |

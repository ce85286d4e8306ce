
# CACE Summary for sa_strongarm

**netlist source**: rcx

|      Parameter       |         Tool         |     Result      | Min Limit  |  Min Value   | Typ Target |  Typ Value   | Max Limit  |  Max Value   |  Status  |
| :------------------- | :------------------- | :-------------- | ---------: | -----------: | ---------: | -----------: | ---------: | -----------: | :------: |
| input offset abs(mean) + 3 sigma, 40 fixed-seed MC samples, Vcm = VDD - 0.6 V | ngspice              | off (read as a YAML boolean)                    |               ​ |          ​ |            ​ |          ​ |        30 mV |          ​ |   Error ❗   |
| smallest input difference every MC sample resolves (max abs(Vos) of 40 samples) | ngspice              | res                  |               ​ |          ​ |            ​ |          ​ |        50 mV |   5.500 mV |   Pass ✅    |
| CLK to output at VDD/2, 50 mV input of either polarity, Vcm = VDD - 0.6 and VDD - 0.85 V (worst) | ngspice              | tres                 |               ​ |          ​ |            ​ |          ​ |       1.5 ns |   1.301 ns |   Pass ✅    |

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
| tt | 27 | 1.62 | 7.314 | 5.5 | 1.056 |
| tt | 27 | 1.8 | 7.898 | 5.5 | 0.6442 |
| tt | 27 | 1.98 | 8.617 | 5.5 | 0.4783 |
| tt | 85 | 1.62 | 7.367 | 5.5 | 1.009 |
| tt | 85 | 1.8 | 7.975 | 5.5 | 0.6401 |
| tt | 85 | 1.98 | 8.964 | 5.5 | 0.5321 |
| ss | 27 | 1.62 | 7.259 | 5.5 | 1.301 |
| ss | 27 | 1.8 | 7.731 | 5.5 | 0.7426 |
| ss | 27 | 1.98 | 8.48 | 5.5 | 0.529 |
| ss | 85 | 1.62 | 7.455 | 5.5 | 1.203 |
| ss | 85 | 1.8 | 7.961 | 5.5 | 0.7421 |
| ss | 85 | 1.98 | 8.617 | 5.5 | 0.5944 |
| ff | 27 | 1.62 | 7.224 | 5.5 | 0.8496 |
| ff | 27 | 1.8 | 7.912 | 5.5 | 0.5377 |
| ff | 27 | 1.98 | 8.788 | 5.5 | 0.4576 |
| ff | 85 | 1.62 | 7.472 | 5.5 | 0.8566 |
| ff | 85 | 1.8 | 8.075 | 5.5 | 0.5836 |
| ff | 85 | 1.98 | 8.964 | 5.5 | 0.4762 |
| sf | 27 | 1.62 | 7.224 | 5.5 | 0.901 |
| sf | 27 | 1.8 | 7.912 | 5.5 | 0.5874 |
| sf | 27 | 1.98 | 8.88 | 5.5 | 0.4604 |
| sf | 85 | 1.62 | 7.49 | 5.5 | 0.9067 |
| sf | 85 | 1.8 | 8.157 | 5.5 | 0.6364 |
| sf | 85 | 1.98 | 8.979 | 5.5 | 0.5263 |
| fs | 27 | 1.62 | 7.292 | 5.5 | 1.198 |
| fs | 27 | 1.8 | 7.713 | 5.5 | 0.6435 |
| fs | 27 | 1.98 | 8.48 | 5.5 | 0.4785 |
| fs | 85 | 1.62 | 7.455 | 5.5 | 1.149 |
| fs | 85 | 1.8 | 7.961 | 5.5 | 0.6923 |
| fs | 85 | 1.98 | 8.635 | 5.5 | 0.5417 |


# CACE Summary for wwl_ls

**netlist source**: rcx

|      Parameter       |         Tool         |     Result      | Min Limit  |  Min Value   | Typ Target |  Typ Value   | Max Limit  |  Max Value   |  Status  |
| :------------------- | :------------------- | :-------------- | ---------: | -----------: | ---------: | -----------: | ---------: | -----------: | :------: |
| WWL level during the 10 ns write pulse (WE + 1.5 ns .. WE fall) | ngspice              | wwl                  |         -360 mV | -353.270 mV |            ​ |          ​ |      -240 mV | -261.284 mV |   Pass ✅    |
| WWL droop over the write pulse | ngspice              | droop                |               ​ |          ​ |            ​ |          ​ |        15 mV |   3.493 mV |   Pass ✅    |
| WE rise to WWL within 15 mV of its level | ngspice              | tset                 |               ​ |          ​ |            ​ |          ​ |       1.5 ns |   1.317 ns |   Pass ✅    |
| WE fall to WWL above VDD - 0.1 V | ngspice              | trst                 |               ​ |          ​ |            ​ |          ​ |       1.5 ns |   0.984 ns |   Pass ✅    |
| energy per write (write and restore, from the block's VDD) | ngspice              | efj                  |               ​ |          ​ |            ​ |          ​ |      1200 fJ | 954.146 fJ |   Pass ✅    |


## Plots

## underdrive_histogram

![underdrive_histogram](wwl_ls_cace/underdrive_histogram.png)

## energy_vs_vdd

![energy_vs_vdd](wwl_ls_cace/energy_vs_vdd.png)

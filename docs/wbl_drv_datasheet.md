
# CACE Summary for wbl_drv

**netlist source**: rcx

|      Parameter       |         Tool         |     Result      | Min Limit  |  Min Value   | Typ Target |  Typ Value   | Max Limit  |  Max Value   |  Status  |
| :------------------- | :------------------- | :-------------- | ---------: | -----------: | ---------: | -----------: | ---------: | -----------: | :------: |
| VDD - top of usable follower range | ngspice              | hr                   |               ​ |          ​ |            ​ |          ​ |       0.42 V |    0.369 V |   Pass ✅    |
| open-loop DC gain at VIN = VDD - 0.45 V | ngspice              | a0                   |           40 dB |  46.113 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| phase margin with the WBL column load | ngspice              | pm                   |          60 deg | 66.700 deg |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| WBL settling to 10 mV of its level (write '1' and '0') | ngspice              | ts                   |               ​ |          ​ |            ​ |          ​ |       9.0 ns |   7.820 ns |   Pass ✅    |
| input offset, 3 sigma of 40 fixed-seed MC samples | ngspice              | s3                   |               ​ |          ​ |            ​ |          ​ |        30 mV |  15.215 mV |   Pass ✅    |
| quiescent current per column (bias branch included) | ngspice              | iq                   |               ​ |          ​ |            ​ |          ​ |       100 uA |  78.372 uA |   Pass ✅    |


## Plots

## headroom_vs_vdd

![headroom_vs_vdd](wbl_drv_cace/headroom_vs_vdd.png)

## pm_vs_temperature

![pm_vs_temperature](wbl_drv_cace/pm_vs_temperature.png)

## settle_vs_vdd

![settle_vs_vdd](wbl_drv_cace/settle_vs_vdd.png)

## iq_vs_vdd

![iq_vs_vdd](wbl_drv_cace/iq_vs_vdd.png)

Table 5. The worst of each row on the schematic and after extraction.

| row | limit | worst on the schematic | at | worst after extraction | at | change | met after extraction |
|---|---|---|---|---|---|---|---|
| gain (dB) | at least 14 dB | 17.25 | hot | 16.50 | tt | -0.75 | yes |
| loss (dB) | at most -10 dB | -12.75 | hot | -11.25 | tt | +1.50 | yes |
| imbalance_mc (dB) | at most 0.5 dB | 0.25 | tt sample 2 | 0.50 | tt sample 1 | +0.25 | yes |
| ip3 (dBm, stretch) | at least -8 dBm | -7.50 | tt | **-8.25 (miss)** | tt | -0.75 | **no (miss)** |

The row vce has values on the schematic only, so it is not compared.

The row mu has no value on either netlist, so it is not compared.

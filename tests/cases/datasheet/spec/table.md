| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| gain | at least 12 | 13.429 | dB | ss_hot | 13.429 | 15.951 | met on the schematic |
| s11 | at most -8 | -9.8887 | dB | ss_hot | -10.406 | -9.8887 | met on the schematic |
| nf | at most 5 |  | dB |  |  |  | not measured |
| iip3 | at least -10 |  | dBm |  |  |  | not measured |
| power | at most 20 | 16.332 | mW | tt | 16.332 | 16.332 | met on the schematic |
| imbalance_mismatch | at most 1 | 0.3 | dB | tt sample 2 | 0.1 | 0.3 | met on the schematic |
| A printed figure with no short name | no limit | 7 |  | ss_hot | 7 | 7 | measured on the schematic (stretch) |

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Channel power, idle | at most 36 | 21.3 | uW | tt | 21.3 | 21.3 | met on the schematic |
| Charge sensitivity | 60 to 160 | 97.1 | mV/fC | ss_cold | 97.1 | 112.0 | met on the schematic |

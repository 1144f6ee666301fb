| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Transimpedance at 149.3 MHz | at least 106 | 107.38 | dBOhm | ss_hot | 107.38 | 112.9 | met on the schematic |
| Transimpedance phase at 149.3 MHz | at least -20, at most 20 | -10.9 | deg | tt | -10.9 | -3.8 | met on the schematic |
| Least Vds - Vdsat at 85 C and 1.08 V | at least 50 | 10.6 | mV | ss_hot temp=85 vdd=1.08 | 10.6 | 60.2 | missed on the schematic |

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| input noise, 0.1 to 100 Hz | at most 30 | 14.294 | pA | fast rs=10000 | 10.918 | 14.294 | met on the schematic |
| cell potential error, \|mean\| + 3 sigma | at least -15, at most 15 | -2.4812 | mV | slow, 3sigma of 30 samples | -2.4812 | 1.5663 | met on the schematic |
| supply current | at most 8 | 3.2708 | uA | typical | 3.2708 | 3.2708 | met on the schematic |
| supply_current_stretch | at most 4 | 4.5 | uA | typical | 4.5 | 4.5 | missed on the schematic (stretch) |
| whole circuit, cell potential error | at most 15 | 0.34334 | mV | typical | 0.34334 | 0.34334 | met on the schematic |
| whole circuit, cell potential error | at most 15 | 0.9994 | mV | fast | 0.34334 | 0.9994 | met on the schematic |
| \|model against transistor noise\| | at most 1.5 |  | dB |  |  |  | not measured |
| readout error on every mismatch sample | at most 0.5 | 0.011297 | % | slow sample 7 | 0.0048837 | 0.011297 | met on the schematic |
| cell potential error of the model | at most 15 | 21.5 | mV | fast | 3.2 | 21.5 | missed on the schematic |

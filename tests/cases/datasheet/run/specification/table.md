| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| 16 DC inputs, largest error after a two-point endpoint fit | at most 2 | 0.4686 | LSB | tt | 0.47 | 0.4686 | met on the schematic |
| effective loop gain with two iterations | at least 60 | 106.8 | dB | ss_cold | 106.8 | 114.5 | met on the schematic |
| phase margin in the phiA feedback configuration | at least 55 | 70.278 | deg | ss_cold | 70.278 | 80.837 | met on the schematic |
| phase margin of the common-mode loop | at least 45 | 55.856 | deg | ss_cold | 55.856 | 67.491 | met on the schematic |
| supply current in power-down | at most 200 | 54.819 | nA | ss_cold | 54.819 | 54.819 | met on the schematic |
| power at 250 kS/s | at most 2 | 0.7832 | mW | tt | 0.7832 | 0.7832 | met on the schematic |
| SNDR from the model | at least 57 |  | dB |  |  |  | not measured |
| INL from the model | at most 0.5 |  | LSB |  |  |  | not measured (stretch) |
| input-referred noise, an estimate from .noise | at most 250 | 266.2 | uV | ss_cold | 220.5 | 266.2 | missed on the schematic (stretch) |
| failures of the logic bench | at most 0 | 0 |  | tt | 0 | 0 | met |
| setup slack at the slow corner | at least 0 |  | ns |  |  |  | not measured |
| known-answer sampling network against sqrt(2kT/0.6 pF), both sides, at the corner temperature | at most 2 | 0.1106 | % | ss_cold | 0.05922 | 0.1106 | met on the schematic |
| held residue noise to 1 THz against 100 GHz | at most 1 | 0.132 | % | ss_cold | 0.09603 | 0.132 | met on the schematic |
| phiA settled to 1 mV after the opposite 0.5 V residue, worst of both signs | at most 125 | 68.21 | ns | ss_cold | 26.37 | 68.21 | met on the schematic |
| phiA settled to 1 mV after the opposite 0.5 V residue, fixed-seed mismatch samples | at most 125 | 78.41 | ns | ss_cold sample 3 | 59.42 | 78.41 | met on the schematic |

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
| input-referred noise, an estimate from .noise | at most 250 | 322.53 | uV | ss_cold | 289.91 | 322.53 | missed on the schematic (stretch) |
| failures of the logic bench | at most 0 | 0 |  | tt | 0 | 0 | met |
| setup slack at the slow corner | at least 0 |  | ns |  |  |  | not measured |

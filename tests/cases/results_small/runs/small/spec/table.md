| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Open-loop gain | at least 60 | 63.799 | dB | ss_hot | 63.799 | 67.638 | met on the schematic |
| Offset sigma | at most 1.5 | 0.70011 | mV | tt, sigma of 50 samples | 0.70011 | 0.70011 | met on the schematic |
| THD, stretch | at most -76 | -73.182 | dBc | ss_hot | -88.555 | -73.182 | missed on the schematic (stretch) |
| Supply current | at most 2.1 | 1.723 | mA | tt | 1.5879 | 1.723 | met on the schematic |
| Model against transistors | at most 10 |  | % |  |  |  | not measured |
| Failures of the logic bench | at most 0 | 0 |  | tt | 0 | 0 | met |
| Screen trip in every sample | at least 3, at most 6 | 4.9345 | mV | tt sample 1 | 3.9718 | 4.9345 | met on the schematic |
| THD with GAIN high | at most -70 | -72.917 | dBc | ss_hot gain=1 | -85.61 | -72.917 | met on the schematic |

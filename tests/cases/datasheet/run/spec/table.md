| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Open-loop gain | at least 50 | 50.2 | dB | ss | 50.2 | 52.5 | met on the schematic |
| Input offset, every mismatch sample | at most 2 | 1.5 | mV | tt sample 2 | -0.3 | 1.5 | met on the schematic |
| Balance, 3 sigma | at least -2, at most 2 | 1.2 | % | tt, 3sigma of 30 samples | -0.8 | 1.2 | met on the schematic |
| Ripple \| peak to peak | at most 1 | 1.5 | mV | tt | 1.5 | 1.5 | missed on the schematic (stretch) |
| Leakage | at most 1 | 3 | nA | ff | 0.4 | 3 | missed on the schematic |
| Model against transistors | at most 2 |  | % |  |  |  | not measured |

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| small-signal transimpedance at 1 kHz, untrimmed | at least 97, at most 103 | 99.971 | dBohm | typ imic=5u | 99.971 | 99.971 | met on the schematic |
| input-referred noise current, 100 Hz to 10 kHz | at most 300 | 312.5 | pA rms | typ imic=5u | 312.5 | 312.5 | missed on the schematic |
| total harmonic distortion for a 1 uA peak at 1 kHz | at most 1 |  | % |  |  |  | not measured |
| supply rejection, worst point from 100 Hz to 10 kHz | at least 36 | 44.1 | dB | typ imic=5u | 44.1 | 44.1 | met on the schematic |
| JFET drain node held by the FVF input cell | at least 0.6 | 0.63775 | V | fast imic=15u | 0.63775 | 0.661 | met on the schematic |
| output settled after a supply ramp | at most 20 | 4.2 | ms | typ imic=5u | 4.2 | 4.2 | met on the schematic |
| real-number model against the transistors, transimpedance at 1 kHz | at most 0.5 | 0.073 | dB | fast | 0.021 | 0.073 | met |

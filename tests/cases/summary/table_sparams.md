| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| least \|S21\| from 59 to 62 GHz | at least 10 | 5 | dB | tt | 5 | 5 | missed on the schematic |
| greatest \|S11\| from 59 to 62 GHz | at most -8 | -17.595 | dB | tt | -17.595 | -17.595 | met on the schematic |
| least Rollett K from 1 to 120 GHz | at least 1 | 2.4349 |  | tt | 2.4349 | 2.4349 | met on the schematic |
| greatest \|Delta\| from 1 to 120 GHz | at most 1 |  |  |  |  |  | not measured |
| output collector impedance magnitude at 121 GHz over that at 60.5 GHz, stage biased, RF ports in 50 ohm | at most 1 | 0.61632 |  | tt | 0.61632 | 0.61632 | met on the schematic |

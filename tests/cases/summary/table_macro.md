| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| whole macro with test logic acting, 60.5 GHz gain at the lowest drive step | at least 10 | 17.3 | dB | tt | 17.3 | 17.3 | met on the schematic |
| whole macro with test logic acting, 60.5 GHz gain at the lowest drive step | at least 10 | 9.5 | dB | tt | 9.5 | 9.5 | missed on the schematic |

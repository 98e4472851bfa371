| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Residue | at most 1 | 0.2 | % | ss_3v0_m20 | 0.07 | 0.2 | met on the schematic |
| Residue in mismatch | at most 1 | 0.3 | % | tt sample 2 | 0.01 | 0.3 | met on the schematic |
| Phase margin in mismatch | at least 60 | 61 | deg | tt sample 1 | 61 | 75 | met on the schematic |
| Model agreement | at most 2 |  | % |  |  |  | not measured |
| Largest \|V_GS\| of any device | at most 3.6 | 3.64 | V | ff_3v6_85 | 3.05 | 3.64 | missed on the schematic |

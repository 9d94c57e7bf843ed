<!-- written by tests/cases/mc_make_cases.py -->
| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| loop gain at mid tuning under device mismatch, every sample | at least 2 | 5.1 |  | tt sample 2 | 5.1 | 5.4 | met on the schematic |
| differential peak amplitude at mid tuning under device mismatch, every sample | at least 0.4 | 1.09 | V | tt sample 3 | 1.09 | 1.12 | met on the schematic |

<!-- written by tests/cases/mc_make_cases.py -->
| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| core power from VDD, bias reference branch included, in steady oscillation | at most 1.8 | 1.7323 | mW | ff_cold tune=0.5 | 1.7084 | 1.7323 | met on the schematic |
| differential peak amplitude at mid tuning under device mismatch, every sample | at least 0.4 | 1.28 | V | ff_cold sample 1 | 1.28 | 1.28 | met on the schematic |

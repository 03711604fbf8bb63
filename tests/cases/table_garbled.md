| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| OTA1 differential loop phase margin with its integrator load | at least 55 | 72.103 | deg | typ | 72.103 |

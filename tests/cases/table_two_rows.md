| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| model after tuning: peak SNDR in 24 kHz; thermal term estimated from .noise | at least 72 | 74.2 | dB | slow | 74.2 | 78.9 | met |
| OTA1 common-mode feedback loop phase margin | at least 45 | 58.9 | deg | fast | 58.9 | 69.5 | met on the schematic |

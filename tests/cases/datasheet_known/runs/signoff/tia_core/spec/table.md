| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| bandwidth of tia_core alone | at least 500 | 1150.7 | Hz | slow | 1150.7 | 3018.2 | met |

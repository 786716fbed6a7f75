| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Core gain | at least 7, at most 12 | 8.6097 | dB | tt | 8.6097 | 8.6097 | met |

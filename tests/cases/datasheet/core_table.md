| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Read-phase settling, on the extracted core | at most 2 | 1.261 | us | slow | 0.84 | 1.261 | met |

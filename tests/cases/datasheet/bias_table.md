| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Bias start-up to within 1% of final, on the extracted bias | at most 2 | 1.648 | us | slow | 0.957 | 1.648 | met |

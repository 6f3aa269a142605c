| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| TIA phase margin, extracted core | at least 55 | 70 | deg | tt | 70 | 70 | met |

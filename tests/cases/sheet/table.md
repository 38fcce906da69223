| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| VPP in regulation | 4.9 to 5.1 | 4.93 | V | ss_cold | 4.93 | 5.02 | met |

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Baseband differential DC error at the transconductor output, share of full-scale tone current, 3 sigma, before trim, on the extracted core | at least -3, at most 3 | -2 | % | ff_cold, 3sigma of 30 samples | -2 | 1.9 | met |

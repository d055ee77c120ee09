| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output power at the top gain setting, into 100 ohm after the balun | at least -3 | -2 | dBm | ss_hot | -2 | 1 | met on the schematic |
| Divider start-up from the operating point to full quadrature swing | at most 10 | 0.9 | ns | ss_hot | 0.4 | 0.9 | met on the schematic |

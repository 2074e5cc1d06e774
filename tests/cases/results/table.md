| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Gain error from +-0.125 V DC inputs, no trim | at most 0.5 | 0.0006 | % | ss_hot | 9e-05 | 0.0006 | met on the schematic |
| Model against transistors, differential output, 32-step ramp | at most 2 |  | mV |  |  |  | not measured |
| Icarus reset test, outputs unknown after reset | at most 0 |  | outputs |  |  |  | not measured |
| Clock generator routed by the stock flow, violations | at most 0 |  | violations |  |  |  | not measured |
| Worst on-resistance of the input and Q switches | at most 3 | 1.2935 | kOhm | ss_cold | 0.23435 | 1.2935 | met on the schematic |

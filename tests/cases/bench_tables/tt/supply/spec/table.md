| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| supply current at rest, input and output at 1.5 V, load connected, taken from a transient | at most 900 | 835.07 | uA | tt | 835.07 | 835.07 | met on the schematic |

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Total power from every supply and the reference over the 100-code run, transistors | at most 1.4 | 0.61143 | mW | tt | 0.61143 | met on the schematic |

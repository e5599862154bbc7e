| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Each element's MSB current over the current of its six LSBs and dummy together, source and sink sides, the drawn and extracted array alone at DC with its outputs at mid supply | at least 0.99, at most 1.01 | 0.995 |  | tt | 0.995 | 1.002 | met |

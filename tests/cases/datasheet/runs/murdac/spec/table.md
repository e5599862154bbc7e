| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Worst sample error of the whole DAC against the ideal sum of both paths after one gain and offset fit, 100 codes, transistors with the DIFF-DAC extracted once drawn | at most 0.5 | 0.012 | LSB | tt | 0.0089174 | 0.012 | met on the schematic |
| Main unit-current sigma over mean of the 32 units, untrimmed, fixed-seed mismatch, transistors, averaged over the samples | at most 0.5 | 0.1959 | % | tt, mean of 10 samples | 0.1959 | 0.1959 | met on the schematic |
| Differential output current noise from 20 Hz to 20 kHz at mid code, a .noise estimate for a clocked circuit, transistors with the DIFF-DAC extracted once drawn | at most 1.9 | 1.6247 | nA | ff_hot | 1.3325 | 1.6247 | met on the schematic |
| Total power from every supply and the reference over the 100-code run, transistors | at most 1.4 | 0.61143 | mW | tt | 0.61143 | 0.61143 | met on the schematic |
| Combined OBN from 20 kHz to 3.125 MHz with a -60 dBFS 1 kHz tone, model with each corner's block weights and fixed-seed mismatch | at most -55 |  | dBFS |  |  |  | not measured |
| OBN of the main path alone less the combined OBN, model with each corner's block weights and fixed-seed mismatch | at least 20 | 21.5 | dB | tt, sample 2 | 21.5 | 24.5 | met on the schematic |

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Worst main unit's distance from the mean of the 32, in % of the mean, for the sources and for the sinks, the drawn and extracted array at DC with its drains at mid supply, fed through its supply straps, no mismatch | at most 0.1 | 1.4685e-09 | % | ss_cold | 0 | 1.4685e-09 | met |
| Mean main unit current over each DIFF-DAC MSB current (pa6, pb6 against the sources, na6, nb6 against the sinks), both drawn arrays extracted, on one bias at DC with their outputs at mid supply | at least 0.995, at most 1.005 | 0.99977 |  | ff_hot | 0.99977 | 0.99986 | met |
| Distance of each main unit's source and sink centroids from the centre of their polarity's active devices, read from the GDS | at most 1 | 0 | um | tt | 0 | 0 | met |
| Each main unit's current error under a linear gradient of 1 %/mm in its worst direction, in % of one unit, read from the GDS | at most 0.02 | 0 | % | tt | 0 | 0 | met |
| Each main unit's current error under a radial gradient of 1 % at the array's corner, less the array's mean, in % of one unit, read from the GDS | at most 0.05 | 0.0035203 | % | ss_cold | 0.0025893 | 0.0035203 | met |

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Demodulated output | at least 90, at most 110 | 92 | mV | ss_cold | 92 | 107 | met on the schematic |
| Supply current, typical | at most 220 | 150 | uA | tt | 150 | 150 | met on the schematic |
| Offset before trim, reported only | no limit | -4 | mV | tt sample 1 | -4 | 3 | measured on the schematic (stretch) |
| TIA phase margin | at least 55 | 60 | deg | ff_hot | 60 | 80 | met on the schematic |
| Input noise at 1 kHz | at most 3 | 2.6 | pA/rtHz | ss_cold | 2 | 2.6 | met on the extracted core |
| Bias start-up time | at most 50 | 30 | us | ss_cold | 10 | 30 | met on the schematic |
| Model gain against the transistors | at most 2 |  | % |  |  |  | not measured |
| Self-checking bench failures | at most 0 | 0 |  | tt | 0 | 0 | met |
| Routing violations | at most 0 |  |  |  |  |  | not measured |
| Output offset after trim, mismatch samples | at most 2 | 0.873 | mV | tt sample 2 | 0.205 | 0.873 | met on the schematic |
| Recovery after a light pulse | at most 139 | 6.8 | ms | ff_hot | 0 | 6.8 | met on the schematic |
| Model noise from the blocks against the whole core | at most 3 | 0.4 | % | ss_cold | 0.1 | 0.4 | met |

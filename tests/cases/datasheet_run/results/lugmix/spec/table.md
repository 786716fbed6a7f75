| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Conversion gain | at least 6 | 7.7075 | dB | ff_cold | 7.7075 | 9.648 | met on the schematic |
| Output correction from mid-code to code 0 | at most -50 | -61.517 | mV | ff_cold | -72.251 | -61.517 | met on the schematic |
| Residual offset | at most 6 | 1.4783 | mV | ss_hot sample 1 | -1.2683 | 1.4783 | met on the schematic |
| Offset before trim | no limit | 9.3993 | mV | ss_cold sample 1 | -17.45 | 22.213 | measured on the schematic (stretch) |
| Clock cycles from TEST_EN to DONE | at most 8 | 7.0094 | cycles | ss_hot | 7.0093 | 7.0094 | met on the schematic |
| Supply current | at most 3.5 |  | mA |  |  |  | not measured |
| Model gain error | at most 1 |  | dB |  |  |  | not measured |
| Controller bench | at most 0 |  | failures |  |  |  | not measured |
| Setup slack | at least 0 |  | ns |  |  |  | not measured |
| Noise figure | at most 16 | 29.45 | dB | ff_cold | 27.641 | 29.45 | missed on the schematic (stretch) |
| Offset after write-back | at most 6 | 0.78375 | mV | ss_hot | 0.22332 | 0.78375 | met on the schematic |

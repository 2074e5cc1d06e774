| Differential loop phase margin, phase-2 feedback network | at least 60 | 106.43 | deg | ss_cold | 106.43 | 110.2 | met on the schematic |
| Gain error from plus and minus 0.5/gain V DC inputs, gains 2 and 8, no trim | at most 0.5 | 0.31255 | % | ff_hot gain=8.0 | 0.0123 | 0.31255 | met on the schematic |
| Differential loop phase margin, phase-2 feedback network, gains 2 and 8 | at least 60 | 97.25 | deg | ss_cold gain=2.0 | 97.25 | 131.9 | met on the schematic |

| Analog supply current in operation, typical | at most 1 | 0.44721 | mA | tt | 0.44721 | 0.44721 | met on the schematic |
| Analog supply current in operation, gains 2 and 8, analog core | at most 1 | 0.61 | mA | tt gain=8.0 | 0.43 | 0.61 | met on the schematic |

# Minimum reset with the CMFB running from the pins

In reset the outputs are shorted and X sits on vicm, so only the CMFB sets the output common mode, and it corrects its error once a sample. The reset must therefore last long enough for the sense capacitors to lose a power-up error before the first sample.

The analog core with pulse phases was started with the supplies on, every node at 0 except the outputs and vcmfb, whose initial values put the sense capacitors 0.6 V above or below their steady charge, and a full-scale input. The table gives the output common mode of the first sample after reset against the input common mode (limit 30 mV). Every sample was within 0.1% of 1.2 V of the last one.

| Corner | Start error | Reset 3.25 us | Reset 4.25 us | Reset 5.25 us |
|---|---|---|---|---|
| ff_hot | -0.6 V | -45.6 mV | -21.3 mV | -13.2 mV |
| ff_hot | +0.6 V | -2.9 mV | | |
| tt | -0.6 V | | -10.2 mV | |
| ss_cold | -0.6 V | | -9.2 mV | |
| ss_cold | +0.6 V | | +1.3 mV | |
| ss_hot | -0.6 V | | -12.0 mV | |

A reset of 4.25 us after the supplies settle is the shortest that gave a valid first sample, and 5.25 us leaves 17 mV of margin at ff_hot for mismatch and the clock generator. Measured from the -5.9 mV that the common mode settles to at ff_hot, the error kept 0.39 and then 0.47 of its value from one sample of reset to the next, faster than the loss of a third per sample that the architecture assumed. A start below the steady charge is the slower one.

The start-up and reset-to-valid rows of the whole stage, with the clock generator and the supply ramp, must confirm the value.

# Phase-1 margin without the ADC capacitor was at the limit

## What failed

The first loop_dm run at tt (schematic, real switches and capacitor array) gave 55.6 degrees in phase 1 with the 2 pF ADC capacitors released, against a limit of 55. Without the ADC load the crossover rose to 78.6 MHz, where the fold and booster poles add their phase. The same run showed the output common mode 15.7 mV higher at the end of phase 1 than the operating point, close to the 20 mV bound that voids the margins.

An earlier run of the same testbench had reported a 39 kHz crossover in phase 1. That was a testbench fault: `alter vphi1_dc {dvdd}` does not evaluate the parameter and set the phase-1 sources to 0 V, so the P switches never closed. The testbench now reads the supply from the operating point and alters the sources with that value.

## Cause

Phase 1 feeds back through C4 alone, so its loop is about as fast as phase 2 with a far lighter load once the ADC lets go. The common-mode step comes from X's common mode, which falls by about 0.12 V from phase 2 to phase 1. The tail current changes with it, and vcmfb must move to rebalance the sinks. Because Cc was small against the 1.6 pF of sink gates on vcmfb, the outputs moved five times as far as vcmfb.

## Fix

A 0.8 pF MIM capacitor now loads each OTA output, and the CMFB capacitors were doubled to Cc = 0.4 pF and Cs = 0.8 pF. The loop testbenches now give these margins (degrees) on the schematic:

| Corner | dm phase 2 | dm phase 1 | dm phase 1, no ADC | cm phase 2 | cm phase 1 | cm phase 1, no ADC |
|---|---|---|---|---|---|---|
| tt | 115.5 | 85.3 | 79.3 | 82.8 | 88.5 | 83.8 |
| ss_cold | 101.5 | 86.1 | 82.4 | 75.9 | 88.9 | 85.6 |
| ss_hot | 118.2 | 86.5 | 83.0 | 79.4 | 89.0 | 85.1 |
| ff_hot | 110.5 | 85.4 | 78.7 | 84.8 | 88.8 | 83.9 |

The largest difference between the operating point and the transient is now 9.3 mV at tt and 15.8 mV at ff_hot, both in phase 1. The extra load costs phase-2 speed that the budget can spare.

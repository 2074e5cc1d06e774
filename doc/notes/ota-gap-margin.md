# Loop margin in cycle 15 at ss_cold

## What failed

Once R and Q stayed on their phase-2 connection through cycle 15 (phi2h), loop_dm measured that state at 39.1 degrees at ss_cold on the schematic, against 55, and 55.9 degrees at tt. Phase 2 after the strobe, with the ADC released and P floating, gave 41.9 degrees at ss_cold.

## Cause

In cycle 15 the ADC has released its capacitor, the CMFB has released its sense capacitors and P floats, so each output carries only its 0.8 pF compensation capacitor, the CMFB's Cc and wiring. The crossover moves from 34 MHz in phase 2 to about 84 MHz, where the fold and booster poles take their phase. At ss_cold the CMFB's small switches add a pole-zero pair near 10 to 25 MHz that flattens the loop gain and pushes the crossover further out.

## Fix

The compensation capacitors grow from 19.85 x 19.85 um to 28 x 28 um (1.6 pF each). On the schematic the cycle-15 margin is then 66.0 degrees at ss_cold and 79.6 degrees at tt, the margin after the strobe 68.9 degrees at ss_cold, and the phase-2 margin stays above 107 degrees. The phase-2 crossover at tt falls from 19.3 to 14.4 MHz, which the settling row can spare.

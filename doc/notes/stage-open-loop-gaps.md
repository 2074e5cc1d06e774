# Output slewed in the gap after phase 2

## What failed

The sine bench on the schematic at tt printed the output at the end of cycle 15, 0.81 V from the value sampled at the strobe, and the OTA slewed about 0.85 V twice a sample.

## Cause

R and Q left their phase-2 connection when phi2 fell at the start of cycle 15, which left about 22 mV on X. Until phi1a closed P onto X in cycle 0, the OTA had no feedback and amplified that at its full open-loop gain. The sampled value was not affected, because X's charge is fixed once phi1a opens, but the output swung while the ADC converted.

## Fix

R and Q now follow phi2h, which is high in cycles 8 to 15, so C2 keeps the loop closed until phi1 returns. The vicm switches of R and Q take p1 from a nor2 of phi1 and p2h, so they close only once p2h has fallen. phi2 still ends with cycle 14 and now drives only the CMFB. The settle bench measures the differential output at the end of every cycle from the strobe to the next rise of phi2 against the strobed value. Cycles 6 and 7, where the OTA still runs without feedback, hold within a few millivolts because nothing touches X then.

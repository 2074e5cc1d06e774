# The first gain-8 column of the OTA layout broke spacing and latch-up rules

## What failed

The first build of the OTA layout with the gain-8 units matched its schematic in LVS, but DRC failed on
three rules. Metal2 spacing (met2.2, m2.2) failed in the PMOS stack of switch drivers near y = 33.3 um
on both sides. Magic's latch-up rules reported LU.3 on the PMOS booster devices of both sides
(x = ±26.7 to ±27.5 um, y = 45.4 um) and LU.2 on every strip of both tail units.

## Cause

The via pads of the stack were kept 0.6 um from the centre of each strap that crosses the stack. The
avdd straps are 0.7 um wide, so the inverter below the NOR pair (centred at y = 33.82 um) left only
0.11 um of metal2 to the avdd strap at y = 32.9 um.

The tap rings moved out from ±34.97 to ±66.0 um to enclose the new column, and the substrate ring's
bottom side moved down to -6.3 um for the NMOS stack. The old ring side had been the nearest n-tap
of the booster devices and the nearest p-tap of the region where the tail units now sit, so both
ended up more than 15 um from any tap.

## Fix

The PMOS cells of the stack moved up (centres 33.97 to 48.07 um), so that every via pad keeps 0.75
um from the centre of an avdd strap. An n-tap strip at x = ±35.3 um (y = 30.5 to 46.9 um) now lies
beside the boosters, and a p-tap strip at x = ±51.1 um (y = 8 to 26 um), tied to the tail unit's
avss strap, lies between the tail unit and the stack. KLayout and Magic then reported no violation,
and LVS still matched.

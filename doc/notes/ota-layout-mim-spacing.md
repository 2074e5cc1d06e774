# The OTA's compensation capacitors sat too close together

## What failed

The two compensation capacitors (cap_mim_m3_1 over the PMOS sources, then 19.85 by 19.85 um and now 28 by 28 um) were first placed with their capm edges 1.5 um apart, which is what KLayout's capm.2b asks for (1.2 um between the bottom plates, each grown by 0.14 um). Magic's full rules reported capm.11 along both inner edges.

## Cause

Magic's capm.11 keeps metal3 that does not surround a capm at least 1.34 um from its edge. The generator's bottom plate extends 0.2 um beyond capm, so the other capacitor's plate stood 1.3 um away. The rule does not look at nets, so it applies although both plates are on avss.

## Fix

The capm edges are now 1.6 um apart, with 1.2 um between the metal3 plates, and both decks pass.

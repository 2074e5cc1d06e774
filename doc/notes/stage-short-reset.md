# First two samples off after a short reset

## What failed

The settle bench, which holds rst_n low for 250 ns, read the first strobe at -0.631 V and the second at -0.629 V on the schematic at tt, against -0.600 V from the third on (a full-scale input of -0.15 V).

## Cause

In reset the CMFB ties each output to its input pin and vcmfb to vcmb through its small switches, and X sits on vicm. The ties need a few hundred nanoseconds at tt, longer at ss_cold, to pull the outputs to the pins. After a reset of 250 ns the output common mode is still away from its final value, and the CMFB needs a sample or two to correct it, while the OTA runs with less gain.

## Fix

The reset must be held for at least two sample periods, which the datasheet states. The start-up bench holds it for 2.25 us after the supply settles and reads a valid first sample. Benches that hold reset for 250 ns to save time read their figures from the third sample on.

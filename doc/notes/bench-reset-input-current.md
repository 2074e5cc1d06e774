# Input current in reset

The reset input-current bench runs the analog core with the phases that the
clock generator gives in reset: phi1, phi1a and phi2a held high, phi2h low and
phi2 running at the sample rate. Three samples of operation come first, rst_n
falls in cycle 3 of the fourth sample, and reset starts at the edge that begins
cycle 4 and lasts the minimum reset. The bench reads the current in each 5 kOhm
source resistor and prints the largest mean, over every microsecond window
that starts from the fall of rst_n in steps of 62.5 ns, of either pin.

## What failed

The first run, on the core in which the CMFB's phase-1 drive was phi1 itself,
gave 2.44 uA at tt with a full-scale input (+0.15 V), in the first microsecond
of reset. With phi1 and phi2 both high in reset, the CMFB's switches tie each
output to its own input pin in every phase 2 of the running count.

## Fix

The switch block's drivers now exclude phi2 from the CMFB's phase-1 drive and
short outp to outn in reset. The same bench then gives 0.027 uA with a zero
input and 0.094 uA at full scale at tt (OTA and CMFB extracted, the rest
schematic).

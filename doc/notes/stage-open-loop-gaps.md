# Output slews in the phase gaps

The sine bench on the schematic at tt prints the output 60 ns after phi2
falls, at the end of cycle 15. It lies 0.81 V from the value sampled at the
strobe.

Once phi2 falls, the Q switches have opened and P floats, so the OTA has no
feedback until phi1a closes P onto X again. The OTA then amplifies whatever
differential voltage X holds beyond its own offset at its full open-loop gain,
and the outputs move towards a rail within the 62.5 ns gap. The same is
expected in cycles 6 and 7, after phi1a falls, and was not measured.

By analysis, the stored charge is not affected: X is held by the OTA's
feedback through C4 when phi1a opens, whatever P carried before. The output
sampled at the strobe is therefore correct, and the settle bench, which
includes the slew back at the start of phase 2, meets its row with 0.004% at
tt. The OTA does slew twice each sample, which the capacitive reset was meant
to avoid. The ADC must sample on the fall of `sample`, 31 ns before phi2
falls, and never after it.

# Noise operating points on false points

## What failed

In the CI run of commit f3f87de the noise bench stopped at tt, 125 C, in gains 2
and 4, because its phase-2 operating point lay 516 and 803 mV from the transient
(the outputs at 0.38 and 1.70 V). With the compensation-plate switches made PMOS
the same happened at ff_hot in every gain (976 mV). The bench checks each
operating point against the transient and stops when they differ by more than
20 mV, so no figure was taken from a false point.

## Cause

The operating points of the noise states missed ngspice's gmin and source
stepping and fell back on its transient operating point, which settles the
circuit from the sources' values at time zero. There the switches that give X and
vcmfb their DC paths are open, so the common mode floats and the CMFB latches.
Which corners miss depends on small changes of the core, so a fixed node shunt
(1e11 Ohm) that had served every corner before no longer did.

## Fix

The bench tries a shunt of 1e11, 1e10 and 1e9 Ohm on every node in turn and keeps
the first operating point within 20 mV of the transient, for each of the two
phases. All 12 runs (four corners at 125 C, gains 2, 4 and 8) then met the row,
from 77.17 to 127.6 uV, with the analog core's OTA and CMFB extracted. ff_hot in
gain 8 needed 1e9 Ohm in phase 2 and gave 83.14 uV. At 1 kHz, the lowest
frequency of the estimate, X's own capacitance of about 2.9 pF is 55 MOhm, so a
1e9 Ohm shunt changes X's impedance by about 5% there and less above.

In the CI run of commit 02c80dd, ff_hot needed 1e9 Ohm in phase 2 in every gain,
and signoff noted that an operating point of the noise bench converged only by
the transient fallback. Those are the first shunts tried at ff_hot, whose points
the bench rejected before it tried the next.

# Gain 8 with a source above 5 kOhm

## What failed

The source sweep on commit 2f4cfd6 (`make source-sweep`, analog core, OTA and
CMFB extracted, the rest schematic) keeps both limits in gains 2 and 4 up to
20 kOhm, the largest source swept. Gain 8 keeps them only up to 5 kOhm. At its
worst corner, ss_hot, it gives:

| Source (kOhm) | Gain error (%) | Settling (%) |
|---|---|---|
| 5 | 0.058 | 0.074 |
| 10 | 0.486 | 0.290 |
| 20 | 3.52 | 0.989 |

## Cause

Every sample moves C1's 4 pF in gain 8 through the source by the whole input,
and gain 8 has the lowest feedback factor (0.103), so the output is still
settling at the strobe. The gain error is the same incomplete settling, as in
Howcap architecture, Gain modes.

## Fix

None is needed for the specification, which names a 5 kOhm source, and the
datasheet gives the largest source of each gain. The mode8 OTA units add speed
in gain 8 (note "Gain 8's OTA units"). The sweep on commit 84c9d68, with them,
still keeps both limits in gain 8 only up to 5 kOhm at ss_hot:

| Source (kOhm) | Gain error (%) | Settling (%) |
|---|---|---|
| 5 | 0.016 | 0.025 |
| 10 | 0.275 | 0.124 |
| 20 | 2.91 | 0.584 |

At 10 kOhm the source's own time constant with C1 (40 ns with 4 pF, before the
switch) is of the order of the loop's, which is the likely limit. No run
separated the two.

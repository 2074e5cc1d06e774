# Gain 8 missed 0.1% settling on the present OTA

## What failed

A 1.2 V differential output step in gain 8 (from -0.6 V to +0.6 V, input step
of 0.15 V) was run on the analog core with the clock generator's measured
edges, 6.25 us of reset and the step inside phase 1 of sample 3. The error
400 ns after phi2 rises, against the same instant four samples later, was
0.093% at tt, 0.124% at ss_cold, 0.242% at ss_hot and 0.102% at ff_hot. The
limit is 0.1% at every corner.

## Cause

First taken to be the OTA: gain 8 has twice gain 4's input capacitance on X and
a feedback factor of 0.103 against 0.175, and the hand model of the
architecture gave a 59 ns time constant. A gain-8 bias step (25% more current
in every mirror when mode8 is high) was drawn up for that. The true cause was
the idle gain-2 compensation plates, which clamped the output below avss in
gains 4 and 8 (stage-comp-plate-clamp.md); the same fault slowed gain 4.

## Fix

The clamp fix of stage-comp-plate-clamp.md. With it gain 8 settles to 0.074%
at its worst corner (ss_hot) on the present OTA, and the bias step was not
built.

The gain-8 units were added later, when the drawn switches and array were still to add their load
(note "Gain 8's OTA units"), and gain 8 now settles to 0.025% at ss_hot.

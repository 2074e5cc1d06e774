# The loop and noise benches found false operating points in gain 8

## What failed

With the sink units' gates on vcmb, behind one pass switch and one pull-down, the loop benches at tt
in gain 8 gave no phase margin: their phase-2 operating point lay 156 mV from the transient (the
outputs at 0.74 V against 0.90 V), after gmin and source stepping had failed and the transient
fallback had settled on a false point. The noise bench at tt, 125 C, in gain 8 failed the same way
in its AC and noise analyses. With the sink units on vcmfb both benches had converged.

## Cause

The pull-down (Mvcmb_off, on units_off) and the pass switch (Mvcmb_on, on units_on) are never on
together in the circuit, but the operating-point solver passes through states in which the
cross-coupled NOR pair is not yet resolved. There the pull-down drew vcmb, a high-impedance node of
the bias block's replica, towards avss, and the stepping lost its way. Scratch copies of the tt loop
run (in /tmp, not committed) showed it: without the two pull-downs, or with vcmb buffered by an ideal
source, the operating point came within 7.5 mV of the transient.

## Fix

Every pull switch of the unit gates is now two devices in series, one on the off signal and one on
the inverse of the on signal (Mvbp_hold, Mpgate_hold, Mngate_hold, Mvcmb_hold, Mvbn_hold), so that
it conducts only while its pass switch is surely open. Break-before-make still holds in both
directions, because each pull switch needs both of its gates and loses either when the units turn
on. Making the sink pull-down alone two devices cured the loop bench at tt but left the loop
benches at ss_hot with a false point (94 mV), so every pull switch got the second device. The loop
benches then converged at all four corners in gains 2, 4 and 8, and the noise bench at 125 C
everywhere except two runs listed in the note "Gain 8's OTA units".

The cross-coupled NOR pair of the drivers still makes gmin stepping fail in many of these
operating points, which then converge only by source stepping or the transient fallback. In the
noise bench at tt, 125 C, in gain 2 that fallback fails in the AC analyses. A scratch copy of that
run with the pair's feedback cut converged at every step. Drivers without a latch (mode8 and a copy
two gate delays late into a NAND and a NOR) were built and tried, but then the loop benches at tt in
gain 8 fell on a point 59 mV from the transient, so the latch was kept.

# The loop and noise benches found false operating points with the gain-8 drivers

## What failed

With the sink units' gates on vcmb, behind one pass switch and one pull-down, the loop benches at tt
in gain 8 gave no phase margin: their phase-2 operating point lay 156 mV from the transient (the
outputs at 0.74 V against 0.90 V), after gmin and source stepping had failed and the transient
fallback had settled on a false point. The noise bench at tt, 125 C, in gain 8 failed the same way
in its AC and noise analyses. With the sink units on vcmfb both benches had converged.

Making every pull switch two devices in series (below) cured those runs, but then the noise bench
at tt, 125 C, in gain 2, where the units are off, lost its AC operating points in the same way, and
gmin stepping failed in nearly every operating point of the noise and loop benches.

## Cause

Two things made the operating points hard. First, the pull switches (for example Mvcmb_off, on
units_off) and their pass switches (Mvcmb_on, on units_on) are never on together in the circuit,
but the solver passes through states in which the drivers are not resolved. There a pull switch
drew its bias line, such as vcmb, a high-impedance node of the bias block's replica, towards a rail.
Second, the drivers were a cross-coupled NOR pair, whose positive feedback defeats gmin stepping.
Scratch copies of the failing runs (in /tmp, not committed) showed both: the tt loop run converged
within 7.5 mV without the two sink pull-downs, or with vcmb buffered by an ideal source, and the tt
noise run in gain 2 converged at every step, within 12 mV, once the NOR pair's feedback was cut.

## Fix

Every pull switch of the unit gates is now two devices in series, one on the off signal and one on
the inverse of the on signal (Mvbp_hold, Mpgate_hold, Mngate_hold, Mvcmb_hold, Mvbn_hold), so that
it conducts only while its pass switch is surely open. The drivers hold no latch. Two inverters on
avdd give mode8 back two gate delays late, the on signal is mode8 and its late copy (a NAND and an
inverter), and the off signal is neither of them (a NOR). When mode8 rises the off signal falls at
once and the on signal follows only after the late copy, and when mode8 falls the on signal falls at
once and the off signal rises only after the late copy, so break-before-make holds in both
directions. Each pull switch, which needs both of its gates, adds to that margin.

# Noise estimate low by a silent source and the wrong phase-2 state

The noise bench gave 81.6, 80.9 and 83.6 uV at tt, ss_hot and ff_hot at 125 C.
Three things in the bench made that figure low:

- The core fixture keeps the two 5 kOhm source resistors noiseless, so C1's
  phase-2 kT/C entered only through the switch's share of the series resistance.
- Phase 2 was analysed with phi2a closed (P on vicm), although P floats at the
  strobe, so the ADC capacitor and the OTA saw another load than when the ADC samples.
- The weight of X's charge (1.3125 times V(xp, xn)) was typed in. Its own comment
  (0.25 pF of parasitics) gives 1.375, and the netlist gives more.

The bench now makes the source resistors noisy with `alter` before the noise runs,
and analyses phase 2 with phi2 and phi2h closed and phi2a open, read from the
transient at the strobe of the eighth sample. It takes the capacitances from three
AC runs in the same deck: the closed-loop gain from the input and C2 from a current
into X (both at 10 kHz in the phase-2 state), and everything on X from a current
into X at 1 MHz in cycle 6, where P is open. The weight of X is the whole X
capacitance over C1, the weight of Q is C2 over C1, and phase 2 is referred to
the input through the measured closed-loop gain, which `scripts/noise_sum.py`
reads from the log. A run whose closed-loop gain lies more than 2% from the
nominal gain prints no figure, so a mode that the fixture does not set is caught.

At tt and 125 C the AC runs give C1 2.000 pF, C2 0.501 pF and 2.866 pF on X
(0.366 pF beyond C1 and C2), a weight of 1.433. On the core before the mode
switches the estimate rose to 98.0 uV at tt, 95.5 uV at ss_hot and 102.1 uV at
ff_hot (OTA and CMFB extracted, the rest schematic), inside the 150 uV limit.
In gain 4 at ff_hot on the core with the mode switches, the phase-2 operating
point (P floating) then failed gmin and source stepping and fell back on a false
point with both outputs at 1.87 V, 976 mV from the transient, so the bench
refused to print a figure. A DC-only path for P alone moved the failure to the
AC runs of gains 2 and 8, where the closed-loop gain check caught it, and a
shunt alone (`option rshunt=1e11`) moved it to gain 2 at tt. The bench now
gives P a DC-only path to its transient value, like X, in the operating points in
which P floats, and shunts every node to ground with 1e11 Ohm before the noise
states. Every gain then runs at every corner, with the operating points within
0.33 mV of the transient in phase 2 and 16 mV in phase 1. The estimate at 125 C,
in uV:

| Gain | tt | ss_hot | ff_hot |
|---|---|---|---|
| 2 | 122.4 | 121.0 | 126.7 |
| 4 | 96.8 | 94.6 | 100.3 |
| 8 | 79.5 | 76.9 | 82.6 |

With the path on P the phase-2 closed-loop gain reads 3.9998 in gain 4 against
3.9928 with P left to its leakage, so the figures lie about 1% below those of the
first runs.

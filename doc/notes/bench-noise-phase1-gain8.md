# The noise bench rejects gain 8's phase-1 operating point at ff_hot

## What failed

With the gain-8 units, the noise bench at ff_hot, 125 C, in gain 8 stops without a figure: its
phase-1 operating point lies 21.96 mV from the transient, against the bench's limit of 20 mV, for
each of the three node shunts it tries. At tt the same check gives 19.41 mV and passes. In gain 4 at
tt it gives 12.7 mV.

## Cause

The bench sets vcmfb in its operating points from the CMFB's phase-2 steady state (vcmb plus the
output common mode less the input's). In phase 1 the refresh capacitors are away, the sense
capacitors alone hold vcmfb, and the output common mode moves when X's common mode steps by about
0.15 V between the phases, because the tail current follows the tail node. In gain 8 the tail
carries half as much current again while the CMFB still steers only gain 4's sinks, so the move is
about 1.5 times that of gain 4. The difference is a common-mode offset of the operating point
(both outputs 22 mV low, X and vcmfb within 0.01 mV of the transient), not a false point.

## Fix

The noise bench now takes the CMFB's phase-1 offset from the transient, as the loop benches do: the
DC path of vcmfb adds cmshift, the transient's vcmfb less vcmb and the output common mode less the
input's, read before phi1a opens. With it the phase-1 operating point lies 0.016 mV from the
transient at tt in gain 4 (12.7 mV before), and gain 8 at ff_hot, 125 C, gives 94.41 uV with the
gain-8 units (`signoff sim`, OTA and CMFB extracted). Gain 4 at tt, 125 C, stays at 96.9 uV.

# Supply-rejection seeds lost to the start of the run

## What failed

In the CI run of commit f3f87de, 9 of the 20 mismatch seeds of the psrr bench gave
no rejection figure at tt, because the spare DFT bins lay only 0.7 to 9.2 dB
below the ripple bin, against the 10 dB that the bench demanded.

## Cause

Two things. The first sample read (sample 5) was still settling: in seed 2 the
output moved 4.3 uV from sample 5 to sample 6 and less than 0.5 uV a sample
after that. The core fixture no longer holds vcmfb during reset, because the
reset of the stage now runs the CMFB's two phases itself, and a reset of 250 ns
from the reset state's operating point leaves a few samples of common-mode
settling. Second, a seed with a small ripple bin failed the 10 dB test even
when its floor was far below the 60 dB row: reading samples 6 to 15, seed 12 had
a ripple bin of 94.0 dB and a floor of 102.7 dB.

## Fix

The bench reads samples 6 to 15, still one ripple period, and the script gives
a lower bound when the floor lies within 10 dB of the ripple bin. The bound adds
twice the largest spare bin to the ripple bin, because a slow drift over one
period puts up to 1.9 times its second bin into the first. With both changes,
on the analog core at tt with the OTA and CMFB extracted, all 20 seeds gave a figure (`signoff sim signoff/howcap.toml psrr --corner tt` on
the working tree of the commit that made the change). The worst was 72.51 dB (seed 15, from its
ripple bin), against 60 dB and the 70 dB stretch, and only seed 12 gave its bound
(89.22 dB).

# The sink units on vcmfb upset the first sample at gain 8

## What failed

In the first build of the gain-8 units every unit gate, the sinks' included, was switched onto the
bias gate of the device it copies, so the sink units took vcmfb. The gain-change bench at ss_hot
(analog core, OTA and CMFB extracted) then missed its row: both changes into gain 8 (from 2 and
from 4) gave a first sample 14.1 mV above a later one with the same input (1.18% of 1.2 V against
0.1%). At tt the same bench gave 0.0033 mV.

## Cause

vcmfb is a capacitive node of the CMFB. When the units switch in at cycle 2, the sink units' gates
(about 0.4 pF a side) charge from avss to vcmfb and take that charge from the CMFB's sense
capacitors. vcmfb fell by 100 mV, and the loop lifted the output common mode by 0.19 V to restore
it. The CMFB refresh removes two thirds of such an error each sample, so the output common mode was
still 56 mV high at the first strobe at the new gain. outp then sat near 1.29 V, beyond the PMOS
stacks' 60 mV of headroom at ss_hot, and the OTA's gain collapsed on that side. vbp and vbn also
stepped by about 0.1 V when the source and tail units switched in, but the bias block restored both
within 1 us.

## Fix

The sink units' gates now take vcmb, the sink bias of the bias block that the CMFB steers vcmfb to,
through the same switch pair, so switching them in takes no charge from the CMFB's capacitors and
the CMFB keeps exactly the sink gates and loop gain of gain 4. vcmb dips by 0.14 V instead and the
bias block restores it within about 1 us. In a scratch copy of the ss_hot run with only that
connection changed, the output common mode was 16 mV high at the first strobe at gain 8 (against
56 mV), and vcmfb settled 20 mV above vcmb in gain 8, because the sink units no longer follow it.
The rebuilt OTA gave 0.027 mV (0.0023%) on the gain-change bench at ss_hot.

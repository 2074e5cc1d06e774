# Loop bench transient far from its operating point after the new reset

## What failed

With the reset that keeps phi2 running and shorts the outputs, the loop_dm bench at tt gave no phase margin. Its transient ended with the output common mode at 0.983 V in phase 2 and 1.167 V in phase 1, so X in phase 2 missed the operating point by 20.9 mV against the bench's 20 mV limit.

## Cause

The old reset tied each output to its own input pin through the CMFB's switches, so the output common mode was right at the end of the 500 ns reset. The new reset leaves the common mode to the CMFB, which removes a third of its error each sample. The transient starts from an operating point in which nothing sets the charge of the CMFB's sense capacitors, and two samples are far too few to forget it.

## Fix

Until 400 ns, before the first phase 1, the loop fixture pulls vcmfb through 10 kOhm towards the level that puts the output common mode on the input common mode, from the same controlled source that sets vcmfb in the AC runs. The path opens before the first sample and stays open in the operating points and the AC runs. The transient then ended within 4.9 mV of the operating point at tt in gain 4 (6.3 mV with the old reset), and the margins moved by less than 1.3 degrees.

# Model ramp one step ahead of its samples

The first model run at tt (`signoff sim signoff/howcap.toml model --corner tt`,
analog core with the OTA and CMFB extracted and the other blocks from their
schematics) read -0.1403 V of input at the first strobe of the ramp, where the
ramp should start at -0.15 V.

The staircase took its first step at 2.48 us. After the 2.25 us reset, cycle 0
starts at 2.28 us, so 2.48 us lies in phase 1 of the first sample and every
sample got the input meant for the next one. The comparison itself was not
wrong, because the model is fed the input that the transistors saw at each
strobe, but the ramp covered only 31 of its 32 steps.

The staircase now takes its first step at 3.48 us, in phase 1 of the second
sample. The next run of the same command read -0.15 V at the first strobe and
+0.15 V at the 32nd.

# Supply rejection read from the first period after a settled start

## What failed

The psrr bench now reads samples 3 to 12 from a settled start. At tt over its 20 seeds the worst rejection fell from 72.51 dB (samples 6 to 15 in the CI run of commit 02c80dd) to 70.04 dB (seed 15), and 4 of the 20 seeds (4, 6, 11 and 15) gave the lower bound because their floor lay within 10 dB of the ripple bin. The row of 60 dB is met, and the 70 dB stretch by 0.04 dB.

## Cause

The settled start sets the output common mode, but not the differential output, which each seed's mismatch sets. After the release of reset the differential output still settles slowly, and the first ripple period reads that drift. Seeds 1 to 4 were run over two ripple periods (samples 3 to 22), once with the ripple and once with a DC supply:

| Seed | Drift without ripple, first step and last step | First period, with ripple | Second period, with ripple |
|---|---|---|---|
| 1 | 0.025 and -0.001 uV a sample | 80.63 dB, floor 117.73 dB | 80.47 dB, floor 127.63 dB |
| 2 | 0.161 and 0.001 uV a sample | 75.70 dB, floor 101.06 dB | 75.09 dB, floor 112.57 dB |
| 3 | 0.476 and 0.008 uV a sample | 78.92 dB, floor 94.53 dB | 76.93 dB, floor 112.00 dB |
| 4 | -0.752 and -0.007 uV a sample | 86.78 dB from the ripple bin (79.06 dB bound), floor 89.67 dB | 88.70 dB, floor 107.28 dB |

Without ripple the drift decays by about 0.8 a sample, and it puts up to 1.2 uV into the ripple bin of the first period (seed 4) against 0.1 uV in the second. The rejection read from the first period therefore moves by up to 2 dB either way. The floor check catches the seeds where the drift is largest and gives their bound.

## Fix

None in this change. The bench keeps the first period after two samples, which the run-time budget allows, and its floor check. Reading the second period instead would need a 22.25 us record, 98 s a seed against 56 s with trapezoidal integration on this machine, about 14 CPU-minutes more over the 20 seeds.

In the CI run of commit 84c9d68 the operating point that reads vcmb for the
settled start converged only through ngspice's transient fallback in seed 10
(vcmb 0.6999 V, against 0.6890 V in seed 1), and signoff noted it. That point
only sets the starting value of vcmfb. The transient's own operating point
converged by gmin stepping in that seed, and its samples 3 to 12 lie within
8.2 uV of each other, ripple included. The loop benches' operating points at ss_cold
(gain 4 and gain 2) and at ss_hot (gain 2) also converged through the fallback in
that run; they were not looked into further here.

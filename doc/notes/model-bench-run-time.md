# Model bench run time with three modes

## What failed

The first model bench with the gain modes fitted each mode from its own run of the gain sequence and step (14.3 us of the analog core) and compared the model with the transistors on two ramps of 34.3 us, gains 4 and 8. `signoff sim signoff/howcap.toml model --corner tt` took 580 s on one thread, against the 600 s budget of the bench.

| Run | Maximum step | Time |
|---|---|---|
| gain sequence and step, gain 4 | 1 ns | 80 s |
| gain sequence and step, gain 2 | 1 ns | 62 s |
| gain sequence and step, gain 8 | 1 ns | 59 s |
| ripple (supply rejection deck) | its own | 133 s |
| noise (noise deck) | its own | 30 s |
| ramp, gain 4 | 2 ns | 114 s |
| ramp, gain 8 | 2 ns | 103 s |

## Cause

The steps were set by the maximum step, not by the circuit. The core is driven by pulse phases, whose edges set their own breakpoints, so between edges a longer step loses nothing.

## Fix

Copies of the runs were made with longer steps at tt and compared with the runs above.

| Run | Maximum step | Time | Change |
|---|---|---|---|
| gain sequence and step, gain 4 | 2 ns | 56 s | time constant 23.56 to 23.52 ns, held samples within 0.1 uV |
| gain sequence and step, gain 2 | 5 ns | 32 s | time constant 15.43 to 15.36 ns, with both edges at the same value |
| ramp, gain 4 | 5 ns | 84 s | every strobe within 1 uV |
| ramp, gain 4 | 10 ns | 63 s | every strobe within 1 uV |
| ramp, gain 8 | 10 ns | 80 s | first strobe 17 uV, the others within 6 uV |
| ramp, gain 8 | 5 ns | 88 s | first strobe 4 uV, the others within 1 uV |

The 5 ns limit coarsens the crossing times that give the time constant, so the gain decks keep 2 ns. The ramps take 5 ns, because 10 ns moved the first strobe of gain 8, which sets its figure, by 2% of that figure. The times were measured while other simulations shared the machine.

With these limits, `signoff sim signoff/howcap.toml model --corner tt` took 464 s: 40, 51 and 54 s for the gain runs of gains 4, 2 and 8, 101 s for the ripple, 27 s for the noise, and 95 and 96 s for the ramps of gains 4 and 8. The ripple and noise runs use the supply rejection and noise decks as they stand, so their share moves with those decks.

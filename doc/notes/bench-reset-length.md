# Benches that keep a 250 ns reset

## What failed

The minimum reset is 5.25 us, and the start-up, offset, gain, settle, step, loop,
reset-input, gain-change and model benches hold `rst_n` low that long. Four benches
were moved to it as well and were put back to 250 ns:

| Bench | Run with a 5.25 us reset | Result |
|---|---|---|
| psrr | tt, 20 seeds, analog core | 5 of 20 seeds gave no figure, because the DFT floor rose to within 10 dB of the ripple bin (the script needs 10 dB) |
| noise | tt, 125 C, gain 4, analog core | The phase-2 operating point converged 1034 mV away from the transient and the run stopped |
| current | tt, whole stage | 0.44714 mA against 0.44721 mA, with the run time up from 377 to 643 s |
| sine | tt, whole stage | 0.0043% error and a 26.4 ns delay, as with 250 ns, with the run time up from 1234 to 1428 s |

## Cause

Each of these benches starts from the operating point of the reset state and reads
its figure from later samples (the psrr bench from samples 5 to 14, the noise bench
from the eighth, the current bench from strobes 2 to 6 and the sine bench from 5 to
20), so a longer reset only moves the samples that are read. After a 5.25 us reset
the output still drifted by about 0.1 uV a sample in samples 5 to 14, which the
psrr bench, resolving microvolts, reads as low-frequency content. The noise bench's
operating point depends on the transient values that it reads, and at tt it fell
onto a false point that its checks rejected. The whole-stage benches pay about
53 s of run time for each simulated microsecond on a loaded machine.

## Fix

None in the benches. They keep the 250 ns reset from the reset state's operating
point, and the row `bench_reset_length` of `signoff/pending` lists them. The
whole-stage start-up bench covers the minimum reset from power-up, and the offset,
gain and reset-input benches cover it on the analog core.

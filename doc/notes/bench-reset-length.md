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

Each of these benches started from the operating point of the reset state and read
its figure from later samples (the psrr bench from samples 5 to 14, the noise bench
from the eighth, the current bench from strobes 2 to 6 and the sine bench from 5 to
20), so a longer reset only moves the samples that are read. After a 5.25 us reset
the output still drifted by about 0.1 uV a sample in samples 5 to 14, which the
psrr bench, resolving microvolts, reads as low-frequency content. The noise bench's
operating point depends on the transient values that it reads, and at tt it fell
onto a false point that its checks rejected. The whole-stage benches pay about
53 s of run time for each simulated microsecond on a loaded machine.

The reset state's operating point is far from the operating one because vcmfb has
no DC path in it. The sense capacitors then hold whatever charge the solver gives
them, and the CMFB needs several samples to correct it.

## Fix

The sine, current and psrr benches now start settled. The operating point before
the transient holds both outputs at 0.9 V and vcmfb at vcmb (an `.ic` whose value
is read from an `op` run first), which is the steady charge of the sense
capacitors. The reset of 250 ns then leaves the output common mode at the input's
from the first strobe. The sine bench reads samples 3 to 10, the psrr bench
samples 3 to 12 and the current bench strobes 1 to 5.

| Bench | Start | Reset | Samples read | Record |
|---|---|---|---|---|
| sine | settled | 250 ns | 3 to 10 | 10.25 us |
| current | settled | 250 ns | strobes 1 to 5 | 5.25 us |
| psrr | settled | 250 ns | 3 to 12 | 12.25 us |
| noise | reset state's operating point | 250 ns | the eighth | 8.22 us |
| startup | supplies from 0, every node at 0 | 5.25 us beyond the 1 us supply ramp | six strobes after the release | 12.25 us |
| reset_input, gain_change, offset, gain, settle, step, model | reset state's operating point | 5.25 us | | |

At tt, with the present netlist, the sine bench's output common mode lay 2.7 to
3.2 mV below the input's from its first strobe read (6.2 mV at ff_hot), the current bench gave
0.44714 mA, as the 5.25 us reset had, against 0.44721 mA from the reset state, and
the psrr bench gave 70.04 dB at its worst seed (a lower bound, seed 15) against
72.51 dB when it read samples 6 to 15. The stretch of 70 dB is met by 0.04 dB.

The noise bench keeps the reset state's operating point, and the row
`bench_reset_length` of `signoff/pending` still lists the benches that do not hold
the minimum reset. The whole-stage start-up bench covers the minimum reset from
power-up, and the offset, gain and reset-input benches cover it on the analog core.

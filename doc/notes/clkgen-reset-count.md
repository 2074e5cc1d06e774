# phi2 undefined in reset from power-up

## What failed

The reset phases keep the cycle counter running, so that phi2 rises in cycles 8 to 14 of the running count while phi1, phi1a and phi2a are held. With phi2 checked for x and z from the first falling edge in reset, as the reset test checked every output before, the test printed `reset_unknowns = 1` on the RTL and on the gate netlist, with phi2 unknown from 88.75 ns to the release.

## Cause

A count that runs on through reset cannot be defined by reset. Each reset edge maps the count to the next one, which is a one-to-one map, so an unknown count stays unknown in a logic simulator. A loaded value at some reset edge would need a known history of `rst_n` before the power-up reset, and every register holding that history starts unknown too. In silicon the flip-flops power up to some count and phi2 runs from there, which is what the CMFB needs, and the first rising edge that samples `rst_n` high sets cycle 0 whatever the count was.

## Fix

The reset test checks phi2 from the release of reset, the held phases and the strobe from the falling edge after the first rising edge, and the mode bits from the second rising edge. It then applies a second reset of 40 cycles, in which phi2 must stay defined. The self-checking testbench does not compare phi2 before the first release, and counts phi2 at both levels in reset as a coverage item. The strobe register is gated by the registered `rst_n` (`running`), so `sample` is low in reset even while the count is unknown.

## Run

`make clkgen-bench` on the RTL and on `build/clkgen/clkgen.v`: `reset_unknowns = 0` and `bench_failures = 0` after the change.

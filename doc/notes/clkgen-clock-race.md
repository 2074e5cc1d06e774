# Counter skip on the slow clock edge at ff, 1.98 V, 125 C

## What failed

At ff, 1.98 V, 125 C the whole-stage gain and sine benches found their fourth strobe 62.5 ns late. A transient of the stage showed the counter holding 9 for two cycles at 2.906 us, so some samples lasted 17 cycles. The bench's clock has 1 ns edges and then drove every flip-flop directly.

## Cause

The first reading was a race through the flip-flops during the slow clock edge. A later study of the same netlist showed that the skip was an integration error of the simulator at trtol 20, as described in `doc/notes/clkgen-counter-step.md`: with every flip-flop on the 1 ns input clock it skipped 3 times in 124 edges at trtol 20, each time with the clock at rest, and not at all at trtol 7 or with a 0.5 ns step.

## Fix

The synthesis script drives every register from one clkbuf_4 on the clock input, which gives the flip-flops a sharp edge and does no harm. The stage fixture now runs at the default trtol of 7, which removed the skip.

# Counter race on the slow clock edge

At ff, 1.98 V, 125 C the whole-stage gain and sine benches found their fourth
strobe 62.5 ns late. A transient of the stage showed the counter holding 9 for
two cycles: on the rising clock edge at 2.906 us, bit 0 fell and rose again
while the clock was still between 0.4 and 1.3 V, and bit 1 never rose. Some
samples then lasted 17 cycles.

The bench's clock has 1 ns edges and drove every flip-flop directly. The
waveform points to a race through the flip-flop: during such a slow edge a
dfxtp_1's master and slave latches can both be partly open, and at the fast
corner the counter's feedback through one gate is quick enough to pass. Such a
hold failure grows with the clock's transition time.

The synthesis script now drives every register from one clkbuf_4 on the clock
input, so the flip-flops see the buffer's own edge in place of the bench's 1
ns ramp. The same stage transient at ff, 1.98 V, 125 C (schematic) then
counted 130 edges without a skip.

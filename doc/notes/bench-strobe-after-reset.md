# Strobe counted during reset

The first gain run at tt gave a gain error of 0.56%, over the 0.5% limit.
The output of the fourth sample read 0.5056 V against 0.5000 V for the
eighth.

The `sample` flip-flop comes out of the transient's operating point in a
random state, here high, and the first reset edge clears it at 63 ns. The
bench counted that fall as the first strobe, so it read the third sample,
whose output common mode was still 180 mV high while the CMFB settled.

Every stage bench now counts strobes and phase edges only after 300 ns
(`td=300n`), when reset has released the clock generator, and the start-up
bench only after 1.8 us. The gain error at tt is then 0.00036% on the
schematic (`signoff sim ... gain --corner tt`).

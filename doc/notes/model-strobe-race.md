# Model output read in the strobe's own time step

The first trial of the model testbench printed, at each fall of `sample`, the
output of the previous sample. With a gain of 4, 1 mV of offset and a time
constant of 100 ns, the first valid strobe read 0.108 V where the equation gives
0.397 V, and every later strobe read the value one sample late.

The model updates `outp` and `outn` in a block triggered by the same fall of
`sample`, and Icarus ran the testbench's block first. The testbench now reads
the outputs 1 ns after the strobe. Any other block that takes the model's
output at the strobe must wait in the same way, and the model says so where it
updates its outputs.

# Model output read in the strobe's own time step

The first trial of the model in Icarus printed, at each fall of `sample`, the
output of the sample before. With a gain of 4, 1 mV of offset, a time constant
of 100 ns and 0.1 V of input, the first valid strobe read 0.108 V where the
model's equation gives 0.397 V.

Two faults met there. The model updates `outp` and `outn` in a block triggered
by the same fall of `sample`, and Icarus ran the testbench's block first, so the
testbench read the previous value. That previous value came from a false strobe
at 62.5 ns, where `sample` leaves its unknown state in reset, timed from a false
start of phase 2 when `phi2` first went high in reset.

The testbench now reads the outputs 1 ns after each strobe, and the model says
so where it updates them, because any other reader must wait in the same way.
The model counts a rise of `phi2` only while `rst_n` is high and takes no strobe
before it, so the first output is that of the first sample after reset.

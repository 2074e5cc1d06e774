# DC paths that carried current through the transient

The noise bench gives X and vcmfb DC paths through 1e9 H inductors for its
operating point. With the paths in place during the transient, the bench
stopped at 1e-16 s with "timestep too small". The operating point at t = 0 is
in reset, where the switches tie X to vicm, so 7.5 uA flowed through each
inductor, and an inductor of that size keeps its current for the whole run.

Each DC path now runs through a switch that is open during the transient (its
control source is 0 in the transient and 1 in `.op` and `.noise`). The
operating points of both phases then lie within 13.4 and 1.5 mV of the
transient at tt, 125 C, on the schematic.

# Model stopped on known mode bits

The first run of the model with its gain pins at 10 stopped at 2531.25 ns with "mode bits 10 at phase 2", although mode8 was 1 and mode2 was 0. The check at the rise of phi2 was written as `$isunknown({mode2, mode8}) || (mode2 && mode8)`.

Icarus Verilog returns 1 from `$isunknown` on a concatenation even when every bit is 0 or 1. A four-line test with two known bits printed 1 for `$isunknown({a, b})` and 0 for `$isunknown(a) || $isunknown(b)`.

The model now tests each mode bit on its own, and the same run printed the three samples at gain 8. Where a bench looks for x or z, it tests one bit or one whole signal at a time.

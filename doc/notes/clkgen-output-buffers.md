# Undriven outputs after the buffer insertion

## What failed

After every output port was moved off its flip-flop and given a `buf_4`, `check -assert` in `rtl/synth.ys` stopped with "Wire clkgen.\phi1 is used but has no driver", once for each of the five outputs.

## Cause

Yosys had read the liberty only inside `dfflibmap` and `abc`, so it did not know the pin directions of the `buf_4` cells that `insbuf` had placed. Their X pins looked like inputs, and the ports had no driver.

## Fix

The script reads the liberty as black boxes (`read_liberty -lib`) before anything else. The check then passes, and `hierarchy -purge_lib` drops the unused cell definitions before the netlists are written. The buffers stay because the typical liberty gives a `dfxtp_1` a rise time of about 0.6 ns into 60 fF of wiring and phase drivers, against under 0.2 ns for a `buf_4`.

## Run

`yosys -q -s` on the synthesis script in a scratch copy of the tree, first without and then with `read_liberty -lib`.

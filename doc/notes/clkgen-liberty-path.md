# Liberty path in the clock generator synthesis

## What failed

The first synthesis script named the liberty as `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib`. Yosys 0.69 stopped at `read_liberty` and again at `dfflibmap` with "File `$PDK_ROOT/...' not found or is a directory".

## Cause

Yosys hands file names to its commands exactly as written and does not expand environment variables in them. Make's own default (`PDK_ROOT ?= /opt/pdk`) is not exported either, so a recipe cannot rely on the variable being set.

## Fix

`rtl/synth.ys` now begins with a shell escape that links the liberty into `build/clkgen`:

```
!ln -sf "${PDK_ROOT:-/opt/pdk}/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib" build/clkgen/sky130_fd_sc_hd__tt_025C_1v80.lib
```

Every later command (`read_liberty`, `dfflibmap`, `abc`, `stat`) reads the link. The shell expands `PDK_ROOT` and falls back to `/opt/pdk` when it is unset. The Makefile creates `build/clkgen` before it calls Yosys, so the link always has a folder. If the PDK is missing, the link dangles and `read_liberty` stops with a clear error.

## Run

`TMPDIR=/tmp yosys -q -s rtl/synth.ys -l build/clkgen/yosys.log` in a scratch copy of the tree, with `PDK_ROOT=/opt/pdk` and with the variable unset, both mapping 35 cells.

# Power-gating cell in the clock generator logic

## What failed

The first mapping placed `sky130_fd_sc_hd__lpflow_isobufsrc_1` in the decode of phi1a and phi2a, where ABC used it as an AND gate with one inverted input.

## Cause

The typical liberty lists the lpflow isolation and keep-alive cells beside the ordinary gates, and ABC picks them by area. They are meant for power-domain boundaries, some of them have an extra KAPWR supply, and a core block on one supply should not contain them.

## Fix

`abc` in `rtl/synth.ys` now runs with `-dont_use sky130_fd_sc_hd__lpflow_*`. The same decode is then built from `nor2_1`, `o21ai_0` and `o31ai_1`.

## Run

Scratch synthesis of `rtl/clkgen.sv` with `dfflibmap` and `abc -liberty` and no cell filter, read from the netlist that `write_verilog` gave.

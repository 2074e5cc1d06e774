# Clock generator checks

The clock generator (`rtl/clkgen.sv`) is a 4-bit cycle counter with a registered decode of each phase and a strobe register on the falling clock edge. Its logic is checked in Icarus Verilog against a reference model of the clocking table in the Clocking section of the Howcap overview, and its layout is made by the stock OpenROAD flow for sky130hd to show that it routes and closes timing at both ends of the supply and temperature range.

## Running the checks

You can run each check from the project's root with one command.

| Command | What it runs | Figures |
|---|---|---|
| `make clkgen-bench` | The testbench and the reset test on the RTL and on the synthesised gate netlist `build/clkgen/clkgen.v` | `bench_failures`, `reset_unknowns` |
| `make clkgen-flow` | The stock flow in `build/clkgen_flow/flow/`, the timing of the routed block at each corner, and the testbench on the routed netlist | `route_violations`, `setup_slack_ns`, `hold_slack_ns`, `routed_bench_failures` |
| `signoff sim signoff/howcap.toml clkgen --out DIR` | The first command as the `clkgen` command bench | as above |
| `signoff sim signoff/howcap.toml clkgen_flow --out DIR` | The second command as the `clkgen_flow` command bench | as above |

Both benches set `no_corners`, because a logic simulation has no process corner and the flow script loads its own slow and fast Liberty files. Each script exits non-zero when a tool or a source is missing, a compile or a run fails, or a figure line is missing. The flow takes 2 cores unless you set `NUM_CORES`.

## Testbench

`benches/clkgen_tb.sv` holds the reference model, written from the clocking table and not from the RTL. The model starts cycle 0 at the first rising edge that samples `rst_n` high and counts 16 cycles a sample. Each output is described by the first and last cycle in which it is high and by its level in reset. The strobe `sample` is counted in falling edges, so it is expected high from the fall in cycle 8 to the fall in cycle 14 and low from the first falling edge after reset is applied.

Every output is compared with the model 5 ns before each rising and each falling edge, which catches a strobe that moves on the wrong edge. `rst_n` changes a quarter period after a rising edge. The stimulus is as follows:

1. Reset is held for 40 cycles from power-up and released for three samples.
2. Reset is asserted once in each of the 16 cycles, for 1, 2 and 5 rising edges, with 20 cycles of running after each release.
3. Reset is asserted at random over 2000 cycles (seed 20261224) for 1 to 24 edges.

`bench_failures` counts every mismatch, and adds one for each coverage item that was never reached: each output checked at both levels, a reset in each cycle of the sample, and a reset while `sample` is high. The first 20 mismatches are printed with their time, output and cycle, and you find the whole log in the run folder under `logic/`.

The gate netlist runs with the kit's cell models (`primitives.v` and `sky130_fd_sc_hd.v` with `-DFUNCTIONAL -DUNIT_DELAY=#1`), so every cell adds 1 ns and the outputs settle about 3 ns after the clock edge.

## Reset test

`benches/clkgen_reset_tb.sv` starts with every register unknown and `rst_n` low. From the falling edge that follows the first rising edge, it checks all six outputs for x and z before every clock edge through 40 cycles of reset and three samples after the release. `reset_unknowns` is the number of outputs that were ever unknown, or 6 when no check was made.

## Stock flow

`scripts/clkgen_flow.sh` runs `make -f $FLOW_HOME/Makefile` with `flow/clkgen/config.mk` in a fresh folder under `build/`, and never writes into `$FLOW_HOME`. The flow reads the RTL with its `read_slang` front end and synthesises it with its own script, so the routed netlist is not the netlist in `build/clkgen/`, which the transistor-level benches use. The routed netlist is therefore run through the testbench and the reset test as well, and `routed_bench_failures` is the sum of their figures.

| Setting | Value |
|---|---|
| Clock | 62.5 ns on `clk`, 0.25 ns uncertainty, 1 ns input transition |
| `rst_n` input delay | 12.5 ns maximum, 0 minimum |
| Output delay | 12.5 ns maximum, 0 minimum, on every output |
| Output load | 60 fF on every output |
| Slow corner | `sky130_fd_sc_hd__ss_100C_1v60` |
| Fast corner | `sky130_fd_sc_hd__ff_n40C_1v95` |
| Hold repair margin | 0.15 ns |
| Die and core | 60 x 60 um die, 40 x 40 um core, placement density 0.35 |
| Seed | `OR_SEED = 1` |

The die is larger than the 64 cells need, because the platform's met5 straps have a 27.2 um pitch and a smaller core gets no strap.

After the flow, `flow/clkgen/timing.tcl` loads one corner at a time in OpenROAD with the routed database, the flow's final SDC and its extracted parasitics (`6_final.spef`, from OpenRCX with the platform's rules), propagates the clock and sets `set_timing_derate -early 0.95 -late 1.05`. Note that the same extraction serves both corners. `scripts/flow_figures.py` then reads the reports. It takes `route_violations` as the detailed router's DRC count plus the nets that break the antenna rule, and fails when the DRC report lists a different number of violations. It takes the worst setup and hold slack over both corners, and fails when a report is missing, holds an error, names an unconstrained endpoint or has no slack for a check.

## Results

The figures below come from `signoff sim signoff/howcap.toml clkgen --out build/work/clkgen/bench` and `signoff sim signoff/howcap.toml clkgen_flow --out build/work/clkgen/flow` on commit c602c97, with the flow on 2 cores of an 8-core machine shared with other runs. The logic figures come from simulation of the RTL and of the gate netlist, and the slack from the routed layout with its extracted parasitics.

| Figure | Limit | Value | Where |
|---|---|---|---|
| `bench_failures` | at most 0 | 0 | RTL and `build/clkgen/clkgen.v`, 48419 checks each |
| `reset_unknowns` | at most 0 | 0 | RTL and `build/clkgen/clkgen.v` |
| `route_violations` | at most 0 | 0 | routed block |
| `setup_slack_ns` | at least 0 | 15.8774 | slow corner, the `sample` output path launched on the falling edge |
| `hold_slack_ns` | at least 0 | 0.1217 | fast corner, counter bit 3 into the `phi2` register |
| `routed_bench_failures` | | 0 | routed netlist `6_final.v` |

The other corner gave a setup slack of 17.3873 ns (fast) and a hold slack of 0.9276 ns (slow). The `clkgen` bench ran in 1.7 s and the `clkgen_flow` bench in 59 s, of which the flow took 56 s.

## Planted fault

`tests/faults/phi1a_late_fall.patch` makes phi1a fall with phi1, and its `[[fault]]` entry expects the row `clkgen_bench` to fail. On a copy of commit c602c97 with the patch applied and the gate netlist rebuilt (`make -B build/clkgen/clkgen.spice`), `signoff sim signoff/howcap.toml clkgen` printed `bench_failures = 868` (434 on each view, with phi1a high in cycle 6) and missed the row. `signoff run --only faults` was not run, because it would also rerun the Q-gate fault at every corner.

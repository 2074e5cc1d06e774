# Clock generator checks

The clock generator (`rtl/clkgen.sv`) is a 4-bit cycle counter with a registered decode of each phase, a strobe register on the falling clock edge, and a two-stage gain register that drives the mode bits. Its logic is checked in Icarus Verilog against a reference model of the clocking table in the Clocking section of the Howcap overview, and its layout is made by the stock OpenROAD flow for sky130hd to show that it routes and closes timing at both ends of the supply and temperature range.

## Ports

The SPICE subcircuit `clkgen` of the gate netlist has its ports in the order of this table. In SystemVerilog the two gain pins are the bus `gain[1:0]`, and `scripts/gates_to_spice.py` writes `gain[1]` as `gain1` and `gain[0]` as `gain0`.

| Port | Direction | Description |
|---|---|---|
| clk | input | 16 MHz master clock |
| rst_n | input | Synchronous reset, active low |
| gain1, gain0 | input | Gain select: 00 gives 4, 01 gives 2, 10 gives 8, 11 gives 4 |
| dvdd, dvss | supply | Cell supply and ground |
| phi1, phi1a, phi2, phi2a, phi2h | output | Phases, as in the Clocking section of the Howcap overview |
| sample | output | ADC strobe |
| mode2 | output | High connects C2b to X (gain 2) |
| mode8 | output | High connects C1b to X (gain 8) |

## Reset and gain register

The counter runs through reset, so that phi2 keeps its cycles 8 to 14 at the sample rate and the CMFB goes on taking its common mode from the input pins. The other phases are held. The first rising edge that samples `rst_n` high begins cycle 0 whatever the count was.

| Output | While `rst_n` is low (from the first rising edge that samples it low) |
|---|---|
| phi1, phi1a, phi2a | high |
| phi2h | low |
| phi2 | high in cycles 8 to 14 of the running count |
| sample | low from the falling edge that follows |
| mode2, mode8 | the pins as they were two rising edges earlier |

The gain pins pass through two registers. The code register takes the pins at the rising edge that begins cycle 0, and the mode register decodes the code at the rising edge that begins cycle 2, when R and Q have been on vicm for two cycles. In reset both registers load at every rising edge. A pin change is therefore applied at cycle 2 of the first sample whose cycle 0 comes after it, and the first sample at the new gain is the one after that.

| Code | mode2 | mode8 | Gain |
|---|---|---|---|
| 00 | 0 | 0 | 4 |
| 01 | 1 | 0 | 2 |
| 10 | 0 | 1 | 8 |
| 11 | 0 | 0 | 4 |

The mode bits are never both high. A direct change between gains 2 and 8 swaps both flip-flops at one edge, so each output is gated by the other flip-flop and the falling bit goes low a gate delay before the rising bit goes high.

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

`benches/clkgen_tb.sv` holds the reference model, written from the clocking table and the gain table above and not from the RTL. The model starts cycle 0 at the first rising edge that samples `rst_n` high, counts 16 cycles a sample, and goes on counting through reset. Each phase is described by the first and last cycle in which it is high and by its level in reset, where phi2 follows the running count. The strobe `sample` is counted in falling edges, so it is expected high from the fall in cycle 8 to the fall in cycle 14 and low from the first falling edge after reset is applied. The model's code and mode registers load as in the table of the gain register.

Every output is compared with the model 5 ns before each rising and each falling edge, which catches a strobe that moves on the wrong edge. phi2 is not compared until the first release of reset, because the count has no defined value before it. A mismatch is also counted whenever `mode2` and `mode8` are both high at any instant. `rst_n` and the gain pins change a quarter period after a rising edge. The stimulus is as follows:

1. Reset is held for 40 cycles from power-up while the gain pins step through the codes every third edge, then released for three samples.
2. The gain pins are changed in each of the 16 cycles of the sample in turn, once a sample through a sequence of 13 codes that holds every ordered pair of unequal codes.
3. Reset is asserted once in each of the 16 cycles, for 1, 2 and 5 rising edges, with 20 cycles of running after each release. During reset the pins move to a random code at about one edge in three.
4. Reset is asserted at random over 4000 cycles (seed 20261224) for 1 to 24 edges, and between resets the pins move to a random code at about one cycle in twelve.

`bench_failures` counts every mismatch, and adds one for each coverage item that was never reached: each output checked at both levels, phi2 checked at both levels in reset, a reset in each cycle of the sample, a reset while `sample` is high, a pin change in each cycle of the sample and one in reset, each of the four codes applied to the mode bits in operation, and each of the six changes between gains 2, 4 and 8. The first 20 mismatches are printed with their time, output, cycle and pins, and you find the whole log in the run folder under `logic/`.

The gate netlist runs with the kit's cell models (`primitives.v` and `sky130_fd_sc_hd.v` with `-DFUNCTIONAL -DUNIT_DELAY=#1`), so every cell adds 1 ns and the outputs settle about 3 ns after the clock edge.

## Reset test

`benches/clkgen_reset_tb.sv` starts with every register unknown, `rst_n` low and the pins at 10. It looks for x and z on the outputs before every clock edge, each from the point where it must be defined:

| Outputs | Checked from |
|---|---|
| phi1, phi1a, phi2a, phi2h, sample | the falling edge that follows the first rising edge |
| mode2, mode8 | the second rising edge |
| phi2 | the release of reset |

Note that phi2 cannot be defined earlier, because the count runs through reset from its power-up value. After 40 cycles of reset and three samples of operation, reset is applied again for 40 cycles with the pins at 01, which shows that every output stays defined through a reset once the count is known, and one more sample follows. `reset_unknowns` is the number of outputs that were ever unknown when checked, or 8 when no check was made.

## Stock flow

`scripts/clkgen_flow.sh` runs `make -f $FLOW_HOME/Makefile` with `flow/clkgen/config.mk` in a fresh folder under `build/`, and never writes into `$FLOW_HOME`. The flow reads the RTL with its `read_slang` front end and synthesises it with its own script, so the routed netlist is not the netlist in `build/clkgen/`, which the transistor-level benches use. The routed netlist is therefore run through the testbench and the reset test as well, and `routed_bench_failures` is the sum of their figures.

| Setting | Value |
|---|---|
| Clock | 62.5 ns on `clk`, 0.25 ns uncertainty, 1 ns input transition |
| `rst_n` and `gain` input delay | 12.5 ns maximum, 0 minimum |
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

The figures below come from `signoff sim signoff/howcap.toml clkgen` and `signoff sim signoff/howcap.toml clkgen_flow` on commit 6bd2060, with the flow on 2 cores of an 8-core machine shared with other runs. The logic figures come from simulation of the RTL and of the gate netlist, and the slack from the routed layout with its extracted parasitics.

| Figure | Limit | Value | Where |
|---|---|---|---|
| `bench_failures` | at most 0 | 0 | RTL and `build/clkgen/clkgen.v`, 157385 checks each |
| `reset_unknowns` | at most 0 | 0 | RTL and `build/clkgen/clkgen.v`, 288 checks each |
| `route_violations` | at most 0 | 0 | routed block |
| `setup_slack_ns` | at least 0 | 15.8671 | slow corner, the `sample` output path launched on the falling edge |
| `hold_slack_ns` | at least 0 | 0.1302 | fast corner, `running` into bit 1 of the code register |
| `routed_bench_failures` | | 0 | routed netlist `6_final.v` |

The other corner gave a setup slack of 17.3823 ns (fast) and a hold slack of 0.8620 ns (slow, `rst_n` into `running`). The routed netlist holds 70 cells, 24 of them delay cells that the flow added to meet the hold margin. The `clkgen` bench ran in under 2 s and the `clkgen_flow` bench in 76 s, of which the flow took 72 s.

## Planted faults

Two patches plant a slip in the logic, and each `[[fault]]` entry expects the row `clkgen_bench` to fail. Each was checked on a copy of commit 6bd2060 with the patch applied by `patch -p1` and the gate netlist rebuilt (`make -B build/clkgen/clkgen.spice`), and on the clean copy `signoff sim signoff/howcap.toml clkgen` printed `bench_failures = 0`.

| Patch | Slip | `bench_failures` on the copy |
|---|---|---|
| `tests/faults/phi1a_late_fall.patch` | phi1a falls with phi1 | 2128 (1064 on each view, phi1a high in cycle 6) |
| `tests/faults/mode_from_pins.patch` | the mode register decodes the pins, not the registered code | 4848 (2424 on each view, 1658 of them in operation with the mode bits a sample early after a pin change in cycle 0 or 1, the rest in reset with the mode bits an edge early) |

`signoff run --only faults` was not run, because it would also rerun the circuit faults at every corner.

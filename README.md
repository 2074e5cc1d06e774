# Howcap

Howcap is a fully differential capacitive-reset switched-capacitor gain stage for the rail and shunt sense path of a power-management chip on SKY130. It amplifies a differential input of up to 0.3 V peak-to-peak at a 0.9 V common mode by 4, at 1 MS/s from a 1.8 V supply (1.62 to 1.98 V, -40 to 125 C), and drives the chip's SAR ADC with 1.2 V peak-to-peak at the input common mode.

During reset the OTA's output is held near its last value by a capacitor in its feedback path, while the OTA's offset is stored on the input capacitors. The OTA therefore never slews from zero each sample, and neither its offset nor its 1/f noise is amplified. Sampling is delay-free: the output valid at the end of phase 2 belongs to the input of the same phase 2.

The user guide, with the pins, clocking, reset, plots, areas and results, is the [datasheet](doc/datasheet.md).

```
            +----------- clkgen (SystemVerilog, sky130_fd_sc_hd) <-- clk 16 MHz, rst_n
            | phi1 phi1a phi2 phi2a phi2h                   +--> sample (ADC strobe)
            v
 inp,inn --> switches --R,Q,P--> caparray --X+,X---> ota --> outp,outn --> ADC (2 pF each)
   |            ^                                     ^  |
   |            +---------- outp,outn ----------------|--+
   +--(reference, phi1)--> cmfb <---------------------+  (vcmfb)
 ibias 20 uA --> bias --> vbn vbnc vbp vbpc vicm vcmb --> ota, cmfb, switches
```

## Results

The analog figures below were simulated in ngspice through `signoff`, the clock generator's logic rows in Icarus Verilog and its route and slack rows by the stock OpenROAD flow. The OTA and the CMFB come from their extracted layouts (capacitance only) in every bench that holds them, and the bias, switches, capacitor array and clock generator from their schematics, with estimated wire loads between the blocks. The OTA alone (4775 um2) and the CMFB alone (2104 um2) pass DRC, LVS and their own rows on their extracted layouts in `signoff/ota.toml` and `signoff/cmfb.toml`. The behavioural model's figures come from the model bench described below. Every row of the specification is met in the run below. The one item still open, the run time of the whole-stage benches, is listed in `signoff/pending`, and the runs at the crossings of the specification's ranges are in `doc/crossings.md`.

<!-- results begin -->
These figures come from `signoff run signoff/howcap.toml` in a CI run of `.ci/run` (signoff 1.6c) on commit 8ca1be2, whose verdict was SIGNOFF PASS. Where gives the corner or the mismatch sample of the worst figure, Status is the verdict that signoff printed for the row, and Source names the netlists that the figure was simulated from. signoff prints "on the schematic" whenever any block of a run is a schematic, so rows whose OTA and CMFB were simulated from their extracted layouts say so too. This block is written by `scripts/readme_results.py`.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Source |
|---|---|---|---|---|---|---|---|---|
| Whole stage, worst sample error against 4 x input, typical | at most 1 | 0.0045 | % | tt | 0.0045 | 0.0045 | met on the schematic | Extracted layout (ota, cmfb), schematic (bias, switches, caparray) and sky130_fd_sc_hd cells |
| Whole stage, worst sample error against 4 x input, every corner | at most 1 | 0.0061 | % | ss_hot | 0.0045 | 0.0061 | met on the schematic | Extracted layout (ota, cmfb), schematic (bias, switches, caparray) and sky130_fd_sc_hd cells |
| Samples from power-up to the first of a run of valid outputs | at most 20 | 5 | samples | tt | 5 | 5 | met on the schematic | Extracted layout (ota, cmfb), schematic (bias, switches, caparray) and sky130_fd_sc_hd cells |
| Gain error from +-0.125 V DC inputs, no trim | at most 0.5 | 0.00055 | % | ss_hot | 0.0001 | 0.00055 | met on the schematic | Extracted layout (ota, cmfb), schematic (bias, switches, caparray) and sky130_fd_sc_hd cells |
| Gain error, stretch | at most 0.2 | 0.00055 | % | ss_hot | 0.0001 | 0.00055 | met on the schematic (stretch) | Extracted layout (ota, cmfb), schematic (bias, switches, caparray) and sky130_fd_sc_hd cells |
| Input-referred offset at 3 sigma over 20 mismatch seeds, no trim | at least -1, at most 1 | 0.073035 | mV | tt, 3sigma of 20 samples | -0.070378 | 0.073035 | met on the schematic | Extracted layout (ota, cmfb) and schematic (bias, switches, caparray) |
| Error 400 ns after phase 2 rises, 1.2 V differential step, extracted core | at most 0.1 | 0.0086833 | % | ss_hot | 0.0040083 | 0.0086833 | met on the schematic | Extracted layout (ota, cmfb), schematic (bias, switches, caparray) and sky130_fd_sc_hd cells |
| Output-referred rejection of 20 mV 100 kHz avdd ripple, worst of 20 seeds | at least 60 | 72.74 | dB | tt sample 7 | 72.74 | 93.28 | met on the schematic | Extracted layout (ota, cmfb) and schematic (bias, switches, caparray) |
| Supply rejection at the worst seed, stretch | at least 70 | 72.74 | dB | tt sample 7 | 72.74 | 93.28 | met on the schematic (stretch) | Extracted layout (ota, cmfb) and schematic (bias, switches, caparray) |
| Input-referred noise incl. kT/C at 125 C (estimate from .noise) | at most 150 | 83.6 | uV | ff_hot temp=125 | 80.86 | 83.6 | met on the schematic | Extracted layout (ota, cmfb) and schematic (bias, switches, caparray) |
| Differential loop phase margin, phase-2 feedback network | at least 60 | 106.43 | deg | ff_hot | 106.43 | 113.55 | met on the schematic | Extracted layout (ota, cmfb) and schematic (bias, switches, caparray) |
| Common-mode loop phase margin, CMFB capacitors in phase-2 connection | at least 55 | 75.647 | deg | ss_cold | 75.647 | 85.617 | met on the schematic | Extracted layout (ota, cmfb) and schematic (bias, switches, caparray) |
| Analog supply current in operation, typical | at most 1 | 0.44718 | mA | tt | 0.44718 | 0.44718 | met on the schematic | Extracted layout (ota, cmfb), schematic (bias, switches, caparray) and sky130_fd_sc_hd cells |
| Model against transistors, differential output, 32-step ramp | at most 2 | 0.0193 | mV | tt | 0.0193 | 0.0193 | met on the schematic | Model, fitted from and compared with the analog core (OTA and CMFB extracted) |
| Model alone, 4096-sample 1 kHz sine, SNDR (recorded) | no limit | 63.63 | dB | tt | 63.63 | 63.63 | measured on the schematic (stretch) | Model, fitted from and compared with the analog core (OTA and CMFB extracted) |
| Self-checking bench of the clock generator against its reference model | at most 0 | 0 | errors | tt | 0 | 0 | met | Logic simulation |
| Icarus reset test, outputs unknown after reset | at most 0 | 0 | outputs | tt | 0 | 0 | met | Logic simulation |
| Clock generator routed by the stock flow, violations | at most 0 | 0 | violations | tt | 0 | 0 | met | Stock flow |
| Worst setup slack at the slow and fast corners, 5% derate | at least 0 | 15.877 | ns | tt | 15.877 | 15.877 | met | Stock flow |
| Worst hold slack at the slow and fast corners, 5% derate | at least 0 | 0.1217 | ns | tt | 0.1217 | 0.1217 | met | Stock flow |
| Differential loop phase margin, phase-1 feedback network, with the ADC capacitor | at least 55 | 85.289 | deg | ss_cold | 85.289 | 86.489 | met on the schematic | Extracted layout (ota, cmfb) and schematic (bias, switches, caparray) |
| Differential loop phase margin, phase-1 feedback network, ADC capacitor released | at least 55 | 82.177 | deg | ff_hot | 82.177 | 84.161 | met on the schematic | Extracted layout (ota, cmfb) and schematic (bias, switches, caparray) |
| Common-mode loop phase margin, phase-1 connection, with the ADC capacitor | at least 50 | 88.656 | deg | tt | 88.656 | 89.069 | met on the schematic | Extracted layout (ota, cmfb) and schematic (bias, switches, caparray) |
| Common-mode loop phase margin, phase-1 connection, ADC capacitor released | at least 50 | 86.636 | deg | tt | 86.636 | 87.319 | met on the schematic | Extracted layout (ota, cmfb) and schematic (bias, switches, caparray) |
| Differential loop phase margin, phase 2 after the strobe, P floating and ADC capacitor released | at least 55 | 68.777 | deg | ss_cold | 68.777 | 105.29 | met on the schematic | Extracted layout (ota, cmfb) and schematic (bias, switches, caparray) |
| Common-mode loop phase margin, phase 2 after the strobe, P floating and ADC capacitor released | at least 50 | 74.171 | deg | ss_cold | 74.171 | 81.375 | met on the schematic | Extracted layout (ota, cmfb) and schematic (bias, switches, caparray) |
| Differential loop phase margin in cycle 15, R and Q held by phi2h alone | at least 55 | 65.532 | deg | ss_cold | 65.532 | 87.431 | met on the schematic | Extracted layout (ota, cmfb) and schematic (bias, switches, caparray) |
| Common-mode loop phase margin in cycle 15, R and Q held by phi2h alone | at least 50 | 87.903 | deg | ff_hot | 87.903 | 89.046 | met on the schematic | Extracted layout (ota, cmfb) and schematic (bias, switches, caparray) |
| Largest move of the differential output at the end of each clock cycle from the strobe to the next rise of phi2, +-0.15 V DC inputs | at most 30 | 2.0613 | mV | ss_cold | 0.4135 | 2.0613 | met on the schematic | Extracted layout (ota, cmfb), schematic (bias, switches, caparray) and sky130_fd_sc_hd cells |
| Held output as above over 20 mismatch seeds, +-0.125 V and zero DC inputs | at most 30 | 3.6114 | mV | tt sample 1 | 0.5265 | 3.6114 | met on the schematic | Extracted layout (ota, cmfb) and schematic (bias, switches, caparray) |
| Samples from the release of rst_n to the first output within 0.1% of 1.2 V of its final value and 30 mV of the input common mode, full-scale input | at most 2 | 1 | samples | tt | 1 | 1 | met on the schematic | Extracted layout (ota, cmfb), schematic (bias, switches, caparray) and sky130_fd_sc_hd cells |
| Samples from the release of rst_n to a valid output as above over 20 mismatch seeds, +0.125 V input, analog core | at most 2 | 2 | samples | tt sample 7 | 1 | 2 | met on the schematic | Extracted layout (ota, cmfb) and schematic (bias, switches, caparray) |
| Gain error from +-0.125 V DC inputs at 3 sigma over 20 mismatch seeds, no trim | at least -0.5, at most 0.5 | 0.065107 | % | tt, 3sigma of 20 samples | -0.063569 | 0.065107 | met on the schematic | Extracted layout (ota, cmfb) and schematic (bias, switches, caparray) |
| OTA differential DC gain at the output common mode | at least 80 | 99.33 | dB | ss_hot | 99.33 | 104.88 | met on the schematic | Extracted layout (ota) and schematic (bias) |
| Closed-loop time constant in phase 2, from the 10% and 1% error crossings of a 1.2 V differential output step, analog core with 2 pF ADC loads | at most 35 | 31.517 | ns | ss_hot | 23.369 | 31.517 | met on the schematic | Extracted layout (ota, cmfb) and schematic (bias, switches, caparray) |
| Worst on-resistance of the input and Q switches over 0.6 to 1.2 V | at most 3 | 1.2935 | kOhm | ss_cold | 0.23435 | 1.2935 | met on the schematic | Schematic (switches, caparray) and sky130_fd_sc_hd cells |
| ADC strobe falls at least 20 ns before phase 2 ends, so the ADC samples before the CMFB releases the outputs | at least 20 | 31.1 | ns | ss_cold | 31.1 | 31.19 | met on the schematic | Extracted layout (ota, cmfb), schematic (bias, switches, caparray) and sky130_fd_sc_hd cells |
<!-- results end -->

## Commands

You need the SKY130A PDK under `$PDK_ROOT` (default `/opt/pdk`), xschem, ngspice, Yosys with `read_slang`, Magic, Netgen, KLayout, Icarus Verilog, OpenROAD, Python 3 and `signoff` on the path, and OpenROAD-flow-scripts under `$FLOW_HOME` (default `/opt/orfs/flow`).

| Command | What it does |
|---|---|
| `make` | Netlists the schematics into `build/cells/`, synthesises the clock generator onto sky130_fd_sc_hd into `build/clkgen/`, draws the OTA and the CMFB into `build/layout/`, and runs the sine bench at the typical corner, printing its figures |
| `make model` | Fits the behavioural model at the typical corner and prints its error against the transistors on the ramp and its SNDR |
| `make clkgen-bench` | Runs the clock generator's self-checking testbench and reset test in Icarus on the RTL and on the synthesised gate netlist, printing `bench_failures` and `reset_unknowns` |
| `make clkgen-flow` | Takes `rtl/clkgen.sv` through the stock OpenROAD flow for sky130hd in `build/clkgen_flow/`, times the routed block at the slow and fast corners with a 5% derate, and prints `route_violations`, `setup_slack_ns` and `hold_slack_ns` |
| `make plots` | Runs the plot benches at the typical corner and redraws the datasheet's plots in `doc/`, with matplotlib in a virtual environment under `build/` |
| `scripts/readme_results.py` | Writes the results table of the last whole sign-off run, with the source of each figure, into this README and the datasheet (`--run` names another checkout that holds the run) |
| `make test` | Runs `.ci/run`: installs what the build uses, builds from source, runs the script tests and `signoff run` on every configuration in `signoff/`, prints `signoff/pending`, and ends with a line `N passed, N failed` |

## Sign-off

`signoff` is a tool that this project needs and does not contain. It judges every row of the specification from the project's own benches at the corners of the locked limits file, and its last line is its verdict. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, which is not a sign-off. While you design, `signoff sim signoff/howcap.toml BENCH --corner tt` runs one bench at one corner.

## Ports

| Port | Direction | Range | Description |
|---|---|---|---|
| avdd, avss | supply | 1.62 to 1.98 V | Analog supply |
| dvdd, dvss | supply | 1.62 to 1.98 V | Clock generator and switch drivers |
| inp, inn | input | 0.75 to 1.05 V | Up to 0.3 V peak-to-peak differential at 0.9 V, from 5 kOhm |
| outp, outn | output | 0.6 to 1.2 V | 1.2 V peak-to-peak differential at the input common mode, 2 pF each |
| clk | input | dvdd | 16 MHz master clock |
| rst_n | input | dvdd | Synchronous reset of the clock generator, active low |
| ibias | input | | 20 uA into the bias block |
| sample | output | dvdd | ADC strobe: the ADC samples on its falling edge |

## Clocking

One sample is 16 master cycles of 62.5 ns. Cycle 0 begins at the first rising edge of `clk` that samples `rst_n` high. While `rst_n` is low, phi1, phi1a, phi2 and phi2a are high and phi2h is low, so X sits on vicm, the CMFB ties vcmfb to vcmb and each output to its input pin, and R and Q sit on vicm. You must hold `rst_n` low for at least two sample periods after the supplies settle, and the first sample after its release is then valid. In reset the CMFB's switches pull each output to its input pin, and the datasheet gives the current that this draws through the input source.

| Signal | High in cycles | Note |
|---|---|---|
| phi1 | 0 to 6 | reset: R and Q on vicm, P on X, CMFB capacitors on the input and vcmb |
| phi1a | 0 to 5 | opens P from X first |
| phi2 | 8 to 14 | CMFB capacitors on the output and vcmfb |
| phi2a | 8 to 13 | P on vicm, opens first |
| phi2h | 8 to 15 | R on the input, Q on the output, held until phi1 returns |
| sample | falling edge in cycle 8 to falling edge in cycle 14 | falls 406.25 ns after phi2 rises |

The ADC must sample on the fall of `sample`. The loop stays closed through C2 until the R and Q switches hand over to vicm at the start of cycle 0, so the output holds its sampled value while the ADC converts. The vicm switches close only after p2h has fallen. A conversion during which `rst_n` falls is invalid, because `sample` falls half a cycle after the reset state is applied. An input beyond the range clips the output, and the following sample is off by the figure that the gain bench prints.

## Files

| Folder | Contents |
|---|---|
| `cells/` | xschem schematics and symbols: `ota`, `cmfb`, `bias`, `switches`, `caparray`, the analog `core` and the stage `howcap` |
| `layout/` | Magic scripts that draw the OTA and the CMFB from the PDK's device generators (`make layout` writes `build/layout/`) |
| `rtl/` | The clock generator `clkgen.sv` and its Yosys script |
| `model/` | The real-number model `howcap_model.sv` of the stage and its testbench |
| `flow/clkgen/` | The stock-flow configuration, constraints and timing script of the clock generator |
| `benches/` | ngspice decks, one a row bench, the stage and core fixtures they include, and the datasheet's plot decks in `benches/plots/` |
| `scripts/` | Measurement scripts of the sine, psrr and noise benches, the gate-netlist writer and small generators |
| `signoff/` | The sign-off configuration, the copy of the locked limits and the pending list, and in `signoff/plots/` the configuration of the plot benches, which CI does not run |
| `tests/` | Tests of the scripts, their inputs in `tests/cases/`, and planted faults in `tests/faults/` |
| `doc/` | The datasheet and its plots, the design review table, the crossing runs, the clock generator checks, the layout pictures and notes on each design failure met |

The sine, psrr and noise benches run a script after ngspice: the sine bench fits one constant delay of at most 100 ns between four times the input and the output, the psrr bench takes the DFT of one ripple period of output samples, and the noise bench integrates the phase-1 charge noise of X and the phase-2 output noise over 1 kHz to 10 GHz. Noise is an estimate from `.noise`, because ngspice has no periodic noise analysis.

The model bench is a script (`scripts/model_bench.py`) that simulates the analog core at the corner through signoff's models and cells, with the same pulse phases as the offset bench. It fits the gain and offset from three held inputs (+0.125 V, zero and -0.125 V), the time constant from the step bench's deck, the supply transfer from the psrr bench's deck and the input-referred noise from the noise bench's deck and script. The model (`model/howcap_model.sv`, run in Icarus with the project's clock generator) then follows a 32-step ramp from -0.15 V to +0.15 V with the input that the transistors saw at each strobe, with its noise off because ngspice's devices make no noise in a transient, and runs alone with its noise on for 4096 samples of a 1 kHz sine at 0.3 V peak-to-peak, whose SNDR comes from a sine fitted at the known frequency. The step bench times the 10% and 1% error crossings of a 1.2 V output step in phase 2, which leaves the slewing out of the time constant.

The sine, start-up, gain, settle and current benches run the whole stage with the clock generator as kit-cell transistors. The offset, psrr and noise benches use the analog core alone and drive the five phases from pulse sources with the clock generator's measured timing into the real phase drivers, to keep the 20-seed runs short. The loop benches do the same with their own pulse sources, and break the loop at the OTA outputs.

# Howcap

Howcap is a fully differential capacitive-reset switched-capacitor gain stage for the rail and shunt sense path of a power-management chip on SKY130. It amplifies a differential input at a 0.9 V common mode by 2, 4 or 8, selected by the static pins gain1 and gain0, at 1 MS/s from a 1.8 V supply (1.62 to 1.98 V, -40 to 125 C), and drives the chip's SAR ADC with 1.2 V peak-to-peak at the input common mode. The input range is 0.6, 0.3 or 0.15 V peak-to-peak for gains 2, 4 and 8.

During reset the OTA's output is held near its last value by a capacitor in its feedback path, while the OTA's offset is stored on the input capacitors. The OTA therefore never slews from zero each sample, and neither its offset nor its 1/f noise is amplified. Sampling is delay-free: the output valid at the end of phase 2 belongs to the input of the same phase 2.

The user guide, with the pins, clocking, reset, plots, areas and results, is the [datasheet](doc/datasheet.md).

```
            +----------- clkgen (SystemVerilog, sky130_fd_sc_hd) <-- clk 16 MHz, rst_n, gain1, gain0
            | phi1 phi1a phi2 phi2a phi2h mode2 mode8       +--> sample (ADC strobe)
            v
 inp,inn --> switches --R,Q,P--> caparray --X+,X---> ota --> outp,outn --> ADC (2 pF each)
   |            ^                                     ^  |
   |            +---------- outp,outn ----------------|--+
   +--(reference, phi1)--> cmfb <---------------------+  (vcmfb)
 ibias 20 uA --> bias --> vbn vbnc vbp vbpc vicm vcmb --> ota, cmfb, switches
```

## Results

The analog figures below were simulated in ngspice through `signoff`, the clock generator's logic rows in Icarus Verilog and its route and slack rows by the stock OpenROAD flow. The OTA and the CMFB come from their extracted layouts (capacitance only) in every bench that holds them, and the bias, switches, capacitor array and clock generator from their schematics, with estimated wire loads between the blocks. The OTA alone (9682 um2, with the gain-8 units) and the CMFB alone (2104 um2) pass DRC, LVS and their own rows on their extracted layouts in `signoff/ota.toml` and `signoff/cmfb.toml`. The behavioural model's figures come from the model bench described below. Every row of the specification, and every row of gains 2 and 8, is met in the run below. The items still open (the run time of a CI run, the symmetric redraw of the OTA's wiring, and the light-load loop margins of gains 2 and 4 at the closest crossings of the specification's ranges, which fell below their 55 degree target when the gain-8 units were drawn) are listed in `signoff/pending`, the datasheet gives each gain's worst figures, and the runs at the crossings of the specification's ranges are in `doc/crossings.md`.

<!-- results begin -->
These figures come from `signoff run signoff/howcap.toml` in a CI run of `.ci/run` (signoff 1.6c) on commit 84c9d68, whose verdict was SIGNOFF PASS. Where gives the corner or the mismatch sample of the worst figure, Status is the verdict that signoff printed for the row, and Source names the netlists that the figure was simulated from. signoff prints "on the schematic" whenever any block of a run is a schematic, so rows whose OTA and CMFB were simulated from their extracted layouts say so too. This block is written by `scripts/readme_results.py`.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Source |
|---|---|---|---|---|---|---|---|---|
| Whole stage, worst sample error against 4 x input, typical | at most 1 | 0.0108 | % | tt | 0.0108 | 0.0108 | met on the schematic | Extracted layout (ota, cmfb), schematic (bias, switches, caparray) and sky130_fd_sc_hd cells |
| Whole stage, worst sample error against 4 x input, every corner | at most 1 | 0.0177 | % | ss_hot | 0.0108 | 0.0177 | met on the schematic | Extracted layout (ota, cmfb), schematic (bias, switches, caparray) and sky130_fd_sc_hd cells |
| Samples from power-up to the first of a run of valid outputs | at most 20 | 8 | samples | tt | 8 | 8 | met on the schematic | Extracted layout (ota, cmfb), schematic (bias, switches, caparray) and sky130_fd_sc_hd cells |
| Gain error from +-0.125 V DC inputs, no trim | at most 0.5 | 0.00046 | % | ss_hot | 0.0001 | 0.00046 | met on the schematic | Extracted layout (ota, cmfb) and schematic (bias, switches, caparray) |
| Gain error, stretch | at most 0.2 | 0.00046 | % | ss_hot | 0.0001 | 0.00046 | met on the schematic (stretch) | Extracted layout (ota, cmfb) and schematic (bias, switches, caparray) |
| Input-referred offset at 3 sigma over 20 mismatch seeds, no trim | at least -1, at most 1 | -0.090595 | mV | tt, 3sigma of 20 samples | -0.090595 | 0.074342 | met on the schematic | Extracted layout (ota, cmfb) and schematic (bias, switches, caparray) |
| Error 400 ns after phase 2 rises, 1.2 V differential step, extracted core | at most 0.1 | 0.0087917 | % | ss_hot | 0.0041167 | 0.0087917 | met on the schematic | Extracted layout (ota, cmfb) and schematic (bias, switches, caparray) |
| Output-referred rejection of 20 mV 100 kHz avdd ripple, worst of 20 seeds | at least 60 | 73.45 | dB | tt sample 9 | 73.45 | 86.43 | met on the schematic | Extracted layout (ota, cmfb) and schematic (bias, switches, caparray) |
| Supply rejection at the worst seed, stretch | at least 70 | 73.45 | dB | tt sample 9 | 73.45 | 86.43 | met on the schematic (stretch) | Extracted layout (ota, cmfb) and schematic (bias, switches, caparray) |
| Input-referred noise incl. kT/C at 125 C (estimate from .noise) | at most 150 | 101.27 | uV | ff_hot temp=125 | 95.76 | 101.27 | met on the schematic | Extracted layout (ota, cmfb) and schematic (bias, switches, caparray) |
| Differential loop phase margin, phase-2 feedback network | at least 60 | 105.7 | deg | ff_hot | 105.7 | 112.64 | met on the schematic | Extracted layout (ota, cmfb) and schematic (bias, switches, caparray) |
| Common-mode loop phase margin, CMFB capacitors in phase-2 connection | at least 55 | 75.526 | deg | ss_cold | 75.526 | 85.577 | met on the schematic | Extracted layout (ota, cmfb) and schematic (bias, switches, caparray) |
| Analog supply current in operation, typical | at most 1 | 0.44714 | mA | tt | 0.44714 | 0.44714 | met on the schematic | Extracted layout (ota, cmfb), schematic (bias, switches, caparray) and sky130_fd_sc_hd cells |
| Model against transistors, differential output, 32-step ramp | at most 2 | 0.0252 | mV | tt | 0.0252 | 0.0252 | met on the schematic | Model, fitted from and compared with the analog core (OTA and CMFB extracted) |
| Model alone, 4096-sample 1 kHz sine, SNDR (recorded) | no limit | 61.92 | dB | tt | 61.92 | 61.92 | measured on the schematic (stretch) | Model, fitted from and compared with the analog core (OTA and CMFB extracted) |
| Self-checking bench of the clock generator against its reference model | at most 0 | 0 | errors | tt | 0 | 0 | met | Logic simulation |
| Icarus reset test, outputs unknown after reset | at most 0 | 0 | outputs | tt | 0 | 0 | met | Logic simulation |
| Clock generator routed by the stock flow, violations | at most 0 | 0 | violations | tt | 0 | 0 | met | Stock flow |
| Worst setup slack at the slow and fast corners, 5% derate | at least 0 | 15.867 | ns | tt | 15.867 | 15.867 | met | Stock flow |
| Worst hold slack at the slow and fast corners, 5% derate | at least 0 | 0.1302 | ns | tt | 0.1302 | 0.1302 | met | Stock flow |
| Model against transistors in gain 8, differential output, 32-step ramp over +-0.075 V | at most 2 | 0.0229 | mV | tt | 0.0229 | 0.0229 | met on the schematic | Model, fitted from and compared with the analog core (OTA and CMFB extracted) |
| Differential loop phase margin, phase-1 feedback network, with the ADC capacitor | at least 55 | 85.496 | deg | ss_cold | 85.496 | 86.496 | met on the schematic | Extracted layout (ota, cmfb) and schematic (bias, switches, caparray) |
| Differential loop phase margin, phase-1 feedback network, ADC capacitor released | at least 55 | 81.872 | deg | ff_hot | 81.872 | 84.128 | met on the schematic | Extracted layout (ota, cmfb) and schematic (bias, switches, caparray) |
| Common-mode loop phase margin, phase-1 connection, with the ADC capacitor | at least 50 | 88.65 | deg | tt | 88.65 | 89.045 | met on the schematic | Extracted layout (ota, cmfb) and schematic (bias, switches, caparray) |
| Common-mode loop phase margin, phase-1 connection, ADC capacitor released | at least 50 | 86.626 | deg | tt | 86.626 | 87.29 | met on the schematic | Extracted layout (ota, cmfb) and schematic (bias, switches, caparray) |
| Differential loop phase margin, phase 2 after the strobe, P floating and ADC capacitor released | at least 55 | 64.865 | deg | ss_cold | 64.865 | 103.32 | met on the schematic | Extracted layout (ota, cmfb) and schematic (bias, switches, caparray) |
| Common-mode loop phase margin, phase 2 after the strobe, P floating and ADC capacitor released | at least 50 | 74.008 | deg | ss_cold | 74.008 | 81.228 | met on the schematic | Extracted layout (ota, cmfb) and schematic (bias, switches, caparray) |
| Differential loop phase margin in cycle 15, R and Q held by phi2h alone | at least 55 | 61.649 | deg | ss_cold | 61.649 | 83.873 | met on the schematic | Extracted layout (ota, cmfb) and schematic (bias, switches, caparray) |
| Common-mode loop phase margin in cycle 15, R and Q held by phi2h alone | at least 50 | 87.85 | deg | ff_hot | 87.85 | 88.943 | met on the schematic | Extracted layout (ota, cmfb) and schematic (bias, switches, caparray) |
| Differential loop phase margin, phase-2 feedback network, gains 2 and 8 | at least 60 | 96.242 | deg | ss_cold gain=2 | 96.242 | 121.38 | met on the schematic | Extracted layout (ota, cmfb) and schematic (bias, switches, caparray) |
| Common-mode loop phase margin, CMFB capacitors in phase-2 connection, gains 2 and 8 | at least 55 | 76.597 | deg | ss_cold gain=8 | 76.597 | 87.363 | met on the schematic | Extracted layout (ota, cmfb) and schematic (bias, switches, caparray) |
| Differential loop phase margin, phase-1 feedback network, with the ADC capacitor, gains 2 and 8 | at least 55 | 85.937 | deg | ff_hot gain=8 | 85.937 | 87.819 | met on the schematic | Extracted layout (ota, cmfb) and schematic (bias, switches, caparray) |
| Differential loop phase margin, phase-1 feedback network, ADC capacitor released, gains 2 and 8 | at least 55 | 82.17 | deg | ff_hot gain=8 | 82.17 | 86.502 | met on the schematic | Extracted layout (ota, cmfb) and schematic (bias, switches, caparray) |
| Common-mode loop phase margin, phase-1 connection, with the ADC capacitor, gains 2 and 8 | at least 50 | 88.98 | deg | tt gain=2 | 88.98 | 90.589 | met on the schematic | Extracted layout (ota, cmfb) and schematic (bias, switches, caparray) |
| Common-mode loop phase margin, phase-1 connection, ADC capacitor released, gains 2 and 8 | at least 50 | 87.78 | deg | tt gain=8 | 87.78 | 88.787 | met on the schematic | Extracted layout (ota, cmfb) and schematic (bias, switches, caparray) |
| Differential loop phase margin, phase 2 after the strobe, P floating and ADC capacitor released, gains 2 and 8 | at least 55 | 64.316 | deg | ss_cold gain=8 | 64.316 | 95.937 | met on the schematic | Extracted layout (ota, cmfb) and schematic (bias, switches, caparray) |
| Common-mode loop phase margin, phase 2 after the strobe, P floating and ADC capacitor released, gains 2 and 8 | at least 50 | 75.561 | deg | ss_cold gain=8 | 75.561 | 85.65 | met on the schematic | Extracted layout (ota, cmfb) and schematic (bias, switches, caparray) |
| Differential loop phase margin in cycle 15, R and Q held by phi2h alone, gains 2 and 8 | at least 55 | 61.559 | deg | ss_cold gain=8 | 61.559 | 82.307 | met on the schematic | Extracted layout (ota, cmfb) and schematic (bias, switches, caparray) |
| Common-mode loop phase margin in cycle 15, R and Q held by phi2h alone, gains 2 and 8 | at least 50 | 88.888 | deg | ff_hot gain=8 | 88.888 | 91.278 | met on the schematic | Extracted layout (ota, cmfb) and schematic (bias, switches, caparray) |
| Largest move of the differential output at the end of each clock cycle from the strobe to the next rise of phi2, +-0.15 V DC inputs | at most 30 | 2.1293 | mV | ss_cold | 0.3636 | 2.1293 | met on the schematic | Extracted layout (ota, cmfb) and schematic (bias, switches, caparray) |
| Held output as above over 20 mismatch seeds, +-0.125 V and zero DC inputs | at most 30 | 5.0125 | mV | tt sample 3 | 0.3866 | 5.0125 | met on the schematic | Extracted layout (ota, cmfb) and schematic (bias, switches, caparray) |
| Samples from the release of rst_n to the first output within 0.1% of 1.2 V of its final value and 30 mV of the input common mode, full-scale input | at most 2 | 1 | samples | tt | 1 | 1 | met on the schematic | Extracted layout (ota, cmfb), schematic (bias, switches, caparray) and sky130_fd_sc_hd cells |
| Samples from the release of rst_n to a valid output as above over 20 mismatch seeds, +0.125 V input, analog core | at most 2 | 1 | samples | tt sample 1 | 1 | 1 | met on the schematic | Extracted layout (ota, cmfb) and schematic (bias, switches, caparray) |
| Gain error from +-0.125 V DC inputs at 3 sigma over 20 mismatch seeds, no trim | at least -0.5, at most 0.5 | -0.084566 | % | tt, 3sigma of 20 samples | -0.084566 | 0.078067 | met on the schematic | Extracted layout (ota, cmfb) and schematic (bias, switches, caparray) |
| OTA differential DC gain at the output common mode | at least 80 | 99.326 | dB | ss_hot | 99.326 | 104.87 | met on the schematic | Extracted layout (ota) and schematic (bias) |
| Closed-loop time constant in phase 2, from the 10% and 1% error crossings of a 1.2 V differential output step, analog core with 2 pF ADC loads | at most 35 | 31.625 | ns | ss_hot | 23.031 | 31.625 | met on the schematic | Extracted layout (ota, cmfb) and schematic (bias, switches, caparray) |
| Worst on-resistance of the input and Q switches over 0.6 to 1.2 V | at most 3 | 1.2935 | kOhm | ss_cold | 0.23435 | 1.2935 | met on the schematic | Schematic (switches, caparray) and sky130_fd_sc_hd cells |
| ADC strobe falls at least 20 ns before phase 2 ends, so the ADC samples before the CMFB releases the outputs | at least 20 | 31.14 | ns | tt | 31.14 | 31.18 | met on the schematic | Extracted layout (ota, cmfb), schematic (bias, switches, caparray) and sky130_fd_sc_hd cells |
| Constant delay fitted by the sine bench between 4 x input and output, whole stage | at most 50 | 33.8 | ns | ss_hot | 26.2 | 33.8 | met on the schematic | Extracted layout (ota, cmfb), schematic (bias, switches, caparray) and sky130_fd_sc_hd cells |
| Largest mean current through either input pin over any microsecond from the fall of rst_n to the end of the minimum reset, analog core, zero and full-scale inputs | at most 1 | 0.10813 | uA | ss_cold vin=0.15 | 0.0245 | 0.10813 | met on the schematic | Extracted layout (ota, cmfb) and schematic (bias, switches, caparray) |
| First sample after each of the six changes among gains 2, 4 and 8, each from a full-scale output of the old gain, against a later sample with the same input, as a share of 1.2 V, analog core | at most 0.1 | 0.0020917 | % | ss_hot | 8.3333e-06 | 0.0020917 | met on the schematic | Extracted layout (ota, cmfb) and schematic (bias, switches, caparray) |
| Gain error from plus and minus 0.5/gain V DC inputs, gains 2 and 8, no trim, analog core | at most 0.5 | 0.01568 | % | ss_hot gain=8 | 5e-05 | 0.01568 | met on the schematic | Extracted layout (ota, cmfb) and schematic (bias, switches, caparray) |
| Error 400 ns after phase 2 rises, 1.2 V differential step, gains 2 and 8, analog core | at most 0.1 | 0.025017 | % | ss_hot gain=8 | 0.002075 | 0.025017 | met on the schematic | Extracted layout (ota, cmfb) and schematic (bias, switches, caparray) |
| Input-referred noise incl. kT/C at 125 C, gains 2 and 8 (estimate from .noise) | at most 150 | 129.1 | uV | ff_hot gain=2 temp=125 | 88.36 | 129.1 | met on the schematic | Extracted layout (ota, cmfb) and schematic (bias, switches, caparray) |
| Smaller of Vds less vdsat of the two devices of either output stack at full swing (outp 1.2 V, outn 0.6 V), gain 8, OTA alone | at least 50 | 57.87 | mV | ss_hot gain=8 | 57.87 | 121.86 | met on the schematic | Extracted layout (ota) and schematic (bias) |
| Analog supply current in operation, typical, gains 2 and 8, analog core | at most 1 | 0.61215 | mA | tt gain=8 | 0.44711 | 0.61215 | met on the schematic | Extracted layout (ota, cmfb) and schematic (bias, switches, caparray) |
<!-- results end -->

The 70 dB supply-rejection stretch is met at the worst of the sign-off run's 20 seeds, but fails at the worst seed of another set of 20 seeds, so the present OTA wiring does not hold it (pending row `ota_wiring_symmetry`).

## Commands

You need the SKY130A PDK under `$PDK_ROOT` (default `/opt/pdk`), xschem, ngspice, Yosys with `read_slang`, Magic, Netgen, KLayout, Icarus Verilog, OpenROAD, Python 3 and `signoff` on the path, and OpenROAD-flow-scripts under `$FLOW_HOME` (default `/opt/orfs/flow`).

| Command | What it does |
|---|---|
| `make` | Netlists the schematics into `build/cells/`, synthesises the clock generator onto sky130_fd_sc_hd into `build/clkgen/`, draws the OTA and the CMFB into `build/layout/`, and runs the sine bench at the typical corner, printing its figures. It prints the simulated time every microsecond while the bench runs. On a clean clone of commit 84c9d68 it took 465 s on this 8-core machine (459 s in the sine bench, on one thread) |
| `make model` | Fits the behavioural model at the typical corner and prints its error against the transistors on the ramp and its SNDR |
| `make clkgen-bench` | Runs the clock generator's self-checking testbench and reset test in Icarus on the RTL and on the synthesised gate netlist, printing `bench_failures` and `reset_unknowns` |
| `make clkgen-flow` | Takes `rtl/clkgen.sv` through the stock OpenROAD flow for sky130hd in `build/clkgen_flow/`, times the routed block at the slow and fast corners with a 5% derate, and prints `route_violations`, `setup_slack_ns` and `hold_slack_ns` |
| `make source-sweep` | Runs the gain and settle benches of each gain at the four corners with a 5 kOhm source, takes each gain's worst corner from those figures, sweeps the source there over 1, 2, 5, 10 and 20 kOhm, and writes `doc/source-sweep.md` and the datasheet's source-resistance table. `SWEEP_JOBS=N` runs N simulations at a time and `SWEEP_OUT` names the folder of the runs (default `build/source-sweep/`). CI does not run it |
| `make plots` | Runs the plot benches at the typical corner and redraws the datasheet's plots in `doc/`, with matplotlib in a virtual environment under `build/` |
| `scripts/readme_results.py` | Writes the results table of the last whole sign-off run, with the source of each figure, into this README and the datasheet, and the table of each gain's worst figures into the datasheet (`--run` names another checkout that holds the run) |
| `make test` | Runs `.ci/run`: installs what the build uses, builds from source, runs the script tests and `signoff run` on every configuration in `signoff/`, prints `signoff/pending`, and ends with a line `N passed, N failed` |

## Sign-off

`signoff` is a tool that this project needs and does not contain. It judges every row of the specification from the project's own benches at the corners of the locked limits file, and its last line is its verdict. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, which is not a sign-off. While you design, `signoff sim signoff/howcap.toml BENCH --corner tt` runs one bench at one corner. A whole `.ci/run` on a clean clone took 25.2 minutes on 8 cores for commit 84c9d68 and 36.1 minutes for commit dd63da5, which differs only in documents and a test helper, with the ota and cmfb configurations run beside the howcap configuration. The 30-minute aim is therefore not yet held reliably, and the pending list says so.

## Source resistance and supply current

The stage and core benches above drive the input through 5 kOhm on each side. Because each sample moves the input capacitors through the source by the whole input, settling and gain error grow with the source resistance, most of all in gain 8. The datasheet gives, for each gain, the largest source of a sweep from 1 to 20 kOhm up to which the gain error stays within 0.5% and the settling within 0.1% at that gain's worst corner, from `make source-sweep` (record in `doc/source-sweep.md`). With a 5 kOhm source as specified, gain 8 keeps both limits at every corner, and at ss_hot it keeps them up to 5 kOhm of the swept values, while gains 2 and 4 keep them up to 20 kOhm.

The supply current of gain 4 is the row "Analog supply current in operation, typical" above, and that of gains 2 and 8 the row "Analog supply current in operation, typical, gains 2 and 8" on the analog core: 0.447 mA in gains 2 and 4 and 0.612 mA in gain 8, whose OTA runs parallel units switched in by the mode8 bit.

## Ports

| Port | Direction | Range | Description |
|---|---|---|---|
| avdd, avss | supply | 1.62 to 1.98 V | Analog supply |
| dvdd, dvss | supply | 1.62 to 1.98 V | Clock generator and switch drivers |
| inp, inn | input | 0.6 to 1.2 V | Up to 0.6, 0.3 or 0.15 V peak-to-peak differential at 0.9 V (gains 2, 4 and 8), from 5 kOhm |
| outp, outn | output | 0.6 to 1.2 V | 1.2 V peak-to-peak differential at the input common mode, 2 pF each |
| clk | input | dvdd | 16 MHz master clock |
| rst_n | input | dvdd | Synchronous reset of the clock generator, active low |
| gain1, gain0 | input | dvdd | Gain select: 00 gives 4, 01 gives 2, 10 gives 8, 11 gives 4 |
| ibias | input | | 20 uA into the bias block |
| sample | output | dvdd | ADC strobe: the ADC samples on its falling edge |

## Clocking

One sample is 16 master cycles of 62.5 ns. Cycle 0 begins at the first rising edge of `clk` that samples `rst_n` high. While `rst_n` is low, phi1, phi1a and phi2a are high and phi2h is low, so X, P, R and Q sit on vicm, while phi2 keeps its cycles at the sample rate so that the CMFB goes on taking its common mode from the input pins. A reset-only switch shorts outp to outn. You must hold `rst_n` low for at least 5.25 us after the supplies settle. Reset then draws no DC current from the input pins (at most 0.11 uA over any microsecond in the run below), and the first sample after its release is valid on the whole stage at every corner and on the analog core in each of the 20 mismatch seeds.

The clock generator registers gain1 and gain0 at the rising edge that begins cycle 0 and applies them to the mode switches at the edge that begins cycle 2, and loads both registers at every edge while `rst_n` is low. The first sample at the new gain is the sample after the one in which the mode switches change.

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
| `scripts/` | Measurement scripts of the sine, psrr and noise benches, the source sweep, the gate-netlist writer and small generators |
| `signoff/` | The sign-off configuration, the copy of the locked limits and the pending list, and in `signoff/plots/` the configuration of the plot benches, which CI does not run |
| `tests/` | Tests of the scripts, their inputs in `tests/cases/`, and planted faults in `tests/faults/` |
| `doc/` | The datasheet and its plots, the design review table, the crossing runs, the source sweep's record, the clock generator checks, the layout pictures and notes on each design failure met |

The sine, psrr and noise benches run a script after ngspice: the sine bench fits one constant delay between four times the input and the output (searched from 0 to 100 ns and held to 50 ns by its own row), the psrr bench takes the DFT of one ripple period of output samples, and the noise bench integrates the phase-1 charge noise of X and the phase-2 output noise over 1 kHz to 10 GHz. Noise is an estimate from `.noise`, because ngspice has no periodic noise analysis.

The model bench is a script (`scripts/model_bench.py`) that simulates the analog core at the corner through signoff's models and cells, with the same pulse phases as the offset bench. For each of gains 4, 2 and 8 it fits the gain and offset from three held inputs (plus and minus 0.5/gain V and zero, three samples each) and the time constant from a 1.2 V output step in the same deck, and it fits the supply transfer from the psrr bench's deck and the input-referred noise from the noise bench's deck and script at gain 4. The model (`model/howcap_model.sv`, run in Icarus with the project's clock generator) takes gain1 and gain0 as the stage does and uses the parameters of the mode that the clock generator's mode bits select. It then follows a 32-step ramp over the input range of gain 4, and of gain 8, with the input that the transistors saw at each strobe, with its noise off because ngspice's devices make no noise in a transient, and runs alone with its noise on for 4096 samples of a 1 kHz sine at 0.3 V peak-to-peak, whose SNDR comes from a sine fitted at the known frequency. The step bench times the 10% and 1% error crossings of a 1.2 V output step in phase 2, which leaves the slewing out of the time constant.

The sine, start-up and current benches run the whole stage with the clock generator as kit-cell transistors. Every other bench uses the analog core alone and drives the five phases and the two mode bits from pulse sources with the clock generator's measured timing into the real phase drivers, which keeps the 20-seed runs and the per-mode runs short. The loop benches do the same with their own pulse sources, and break the loop at the OTA outputs. The benches of gains 2 and 8 are the same decks run with `--at gain=2` or `--at gain=8`, and the gain-change bench steps the mode bits through the six changes among 2, 4 and 8 at the edge that begins cycle 2.

Every bench starts from the reset state. The start-up, offset, reset_input and gain_change benches, which judge reset and the first samples after it, hold rst_n low for the full minimum reset of 5.25 us, as do the gain, settle and step benches. The sine, current and psrr benches start settled (both outputs at 0.9 V and vcmfb at vcmb) with a reset of 250 ns, and the noise bench starts from the reset state's operating point with a reset of 250 ns. The sine bench reads one period of a 125 kHz sine (samples 3 to 10), and the start-up bench six strobes after the release, which decide its row up to 10 samples from power-up; a stage that needs more than two samples after the release already fails the reset-to-valid row. The sine, start-up and psrr benches use trapezoidal integration, which matched a converged gear run at every corner of their rows (`doc/notes/bench-integration-method.md`).

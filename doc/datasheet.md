# Howcap datasheet

Howcap is a fully differential switched-capacitor gain stage with a gain of 4, built on SKY130 for the rail and shunt sense path of a power-management chip. It sits between the sense divider and the chip's SAR ADC. Each microsecond it takes one sample of a differential input of up to 0.3 V peak-to-peak and presents four times that sample to the ADC by the end of phase 2.

The stage uses capacitive reset. During phase 1 the OTA's output is held near its last value by C4, a unit capacitor that the P switches connect across the OTA, while the OTA's offset is stored on the input capacitors. The OTA therefore never slews from zero, and its offset and 1/f noise are not amplified. Sampling is delay-free, so the output that you read at the end of phase 2 belongs to the input of the same phase 2.

The stage contains a folded-cascode OTA with an NMOS input pair, a switched-capacitor common-mode feedback network (CMFB), a cascode bias generator, bottom-plate switches and a common-centroid cap_mim_m3_1 array (C1 = 2 pF from four 0.5 pF units, C2 and C4 one unit each). A clock generator on sky130_fd_sc_hd cells derives the phases and the ADC strobe from the master clock. In the sections below, X is the OTA's input node, R and Q are the bottom plates of C1 and C2, and P is the plate of C4 that faces X.

## Pins

| Pin | Type | Direction | Range | Description |
|---|---|---|---|---|
| avdd | power | input | 1.62 to 1.98 V | Analog supply |
| avss | ground | input | 0 V | Analog ground |
| dvdd | power | input | 1.62 to 1.98 V | Supply of the clock generator and the switch drivers |
| dvss | ground | input | 0 V | Digital ground |
| inp, inn | signal | input | 0.75 to 1.05 V | Differential input, up to 0.3 V peak-to-peak at 0.9 V common mode |
| outp, outn | signal | output | 0.6 to 1.2 V | Differential output, 4 x input at the input common mode |
| clk | digital | input | 0 to dvdd | 16 MHz master clock |
| rst_n | digital | input | 0 to dvdd | Reset of the clock generator, active low, sampled on the rising edge of clk |
| ibias | signal | input | 20 uA | Bias current into the pin, sunk to avss by a diode-connected NMOS |
| sample | digital | output | 0 to dvdd | ADC strobe. The ADC samples on its falling edge |

## Operating conditions

Every figure in this datasheet was simulated under these conditions unless its row or caption says otherwise.

| Condition | Value |
|---|---|
| Supplies (avdd, dvdd) | 1.8 V typical, 1.62 to 1.98 V |
| Temperature | -40 to 125 C |
| Master clock | 16 MHz, 1 ns edges |
| Bias current | 20 uA |
| Input source | 5 kOhm on each side, 0.9 V common mode |
| Load | 2 pF ADC sampling capacitor on each output |
| Corners | tt (1.8 V, 27 C), ss_cold (ss, high R and C, 1.62 V, -40 C), ss_hot (ss, high R and C, 1.62 V, 125 C), ff_hot (ff, low R and C, 1.98 V, 125 C) |
| Mismatch | 20 fixed seeds at tt |

## Clocking

One sample takes 16 master cycles of 62.5 ns, so the stage runs at 1 MS/s. Cycle 0 begins at the first rising edge of clk that samples rst_n high. The clock generator drives these signals:

| Signal | High in cycles | Use |
|---|---|---|
| phi1 | 0 to 6 | Phase 1. R and Q are on vicm, P is on X, and the CMFB capacitors take the input common mode and vcmb |
| phi1a | 0 to 5 | Advanced phase 1, which opens P from X first |
| phi2 | 8 to 14 | Phase 2 of the CMFB, whose capacitors sense the output and drive vcmfb |
| phi2a | 8 to 13 | Advanced phase 2, which puts P on vicm and opens first |
| phi2h | 8 to 15 | Holds R on the input and Q on the output until phi1 returns |
| sample | from the falling clk edge in cycle 8 to the falling edge in cycle 14 | ADC strobe |

The strobe falls 406.25 ns after phi2 rises, which is 31.25 ns before phase 2 ends. Your ADC must take its sample on the falling edge of sample, while the CMFB still holds the output common mode. After the strobe the loop stays closed through C2 until the start of cycle 0, so the output stays near its sampled value while the ADC converts.

## Driving the input and the bias

Drive inp and inn from a source of up to 5 kOhm on each side, at a common mode of 0.9 V, with at most 0.3 V peak-to-peak between them (each pin within 0.75 to 1.05 V). C1 (2 pF on each side) is switched to the pins during phase 2 and to vicm during phase 1, so your source sees a switched capacitive load. Every stage and core bench drives the input through 5 kOhm, so the settling and gain rows include the source. The output common mode follows the input common mode, because the CMFB takes its reference from the input pins.

Push 20 uA into ibias from a source referred to avss. The bias block derives vbn, vbnc, vbp, vbpc, vicm and vcmb from it for the OTA, the CMFB and the switches.

## Reset and start-up

Hold rst_n low for at least two sample periods (2 us) after avdd and dvdd have settled. While rst_n is low, phi1, phi1a, phi2 and phi2a are high and phi2h is low. X then sits on vicm, the CMFB ties vcmfb to vcmb and each output to its input pin, and R and Q sit on vicm.

The first sample after the release of rst_n is valid on the whole stage at every corner. Over the 20 mismatch seeds of the analog core, the differential output of the first sample lay within 0.022 mV of its settled value in every seed, but in one seed its common mode lay 43.3 mV below 0.9 V, outside the 30 mV that the start-up rows allow, and the second sample was fully valid. These figures come from the start-up and offset benches of the CI run of commit 8ca1be2. If your ADC needs the output common mode within 30 mV, discard the first sample.

While rst_n is low, the CMFB's switches pull each output to its input pin, so a current flows through your input source until the outputs have settled. It is largest when reset begins and falls as the reset goes on.

| From this time in reset | Largest current through one input pin |
|---|---|
| 0.2 us | 66.7 uA |
| 0.5 us | 39.7 uA |
| 1 us | 12.1 uA |
| 1.5 us | 5.8 uA |
| 2.2 us | -0.15 to 3.26 uA (positive out of the pin) |

These figures come from `signoff sim signoff/plots/plots.toml reset_current --corner tt,ss_cold,ss_hot,ff_hot --at vdm=-0.15,0,0.15` on commit fd7798a (12 runs), which simulates the whole stage with the OTA and the CMFB extracted and the other blocks as schematics. Each run starts from the DC operating point with rst_n low, and the first clock edge applies the reset state 31 ns later. Note that 66.7 uA drops 0.33 V across a 5 kOhm source.

A conversion during which rst_n falls is invalid, because sample falls half a cycle after the reset state is applied. Discard the ADC result of that sample.

## Over-range inputs

An input beyond the 0.3 V peak-to-peak range is outside the specification, and its own output is not held to any row. It also disturbs the next sample. The gain bench applies one +0.3 V differential sample between -0.125 V samples and compares the samples that follow with the one before.

| Sample after the over-range one | Largest error | Where | Source |
|---|---|---|---|
| First | 50.9 mV | fs, 1.62 V, 125 C | Gain bench in the crossing runs of the specification's ranges (`signoff sim signoff/crossings/crossings.toml gain`, 28 runs), OTA and CMFB extracted, other blocks schematic |
| First | 47.5 mV | ss_hot | CI run of commit 8ca1be2 (gain bench, `overrange_next_mv`), same netlists |
| Second | under 0.01 mV | every corner and crossing | Both runs above |

Discard the sample that follows an over-range sample. From the second sample on, the output is valid again.

## Offset and gain

Offset and gain are untrimmed. The stage has no trim input, and every offset and gain figure in the results table comes from an untrimmed stage. The offset of the OTA is stored on the input capacitors in phase 1, and the charge injection of the ground-side switches, which open first on the advanced phases, adds only a constant offset.

## Plots

Each plot was made by `make plots` on commit e25b346 from the run named in its caption, at tt. Every run simulated the OTA and the CMFB from their extracted layouts and the other blocks from their schematics. The plots are written by `scripts/plot_figures.py`.

![Strobed output against input](plot-transfer.png)

Strobed differential output against the differential input, one DC level per sample. The input range is shaded. The lower panel gives the difference from 4 x input, at most 0.038 mV inside the input range. The -0.175 V point follows the +0.25 V over-range sample. Run: `signoff sim signoff/plots/plots.toml plot_transfer --corner tt` (analog core with the phases from pulse sources).

![Settling after a full-scale step](plot-settle.png)

Differential output during phase 2 after a step from -0.15 V to +0.15 V at the input, and its error against the value at the strobe. The output is within 0.1% of 1.2 V of its value at the strobe 163 ns after phase 2 rises. Run: `signoff sim signoff/plots/plots.toml plot_settle --corner tt` (whole stage with the clock generator as transistors).

![Loop gain in phase 2](plot-loop.png)

Magnitude and phase of the differential loop gain in the phase-2 feedback network, broken at the OTA outputs. The crossover is at 13.8 MHz, with a phase margin of 111.7 degrees. Run: `signoff sim signoff/plots/plots.toml plot_loop_dm --corner tt` (the loop_dm bench with its AC data written out).

![Input-referred noise density](plot-noise.png)

Input-referred noise density of each phase at 125 C. Phase 1 gives the noise of the charge held on X, referred to the input, and phase 2 the output noise divided by 4. Together they give 81.6 uVrms from 1 kHz to 10 GHz. This is an estimate from `.noise`, because ngspice has no periodic noise analysis. Run: `signoff sim signoff/plots/plots.toml noise --corner tt --at temp=125` (the noise bench that CI runs, on the analog core).

![OTA layout](ota-layout.png)

Layout of the OTA, drawn in Magic with a common-centroid input pair and its two compensation capacitors.

![CMFB layout](cmfb-layout.png)

Layout of the CMFB, drawn in Magic.

## Area

The OTA and the CMFB are drawn, and the clock generator is placed and routed by the stock OpenROAD flow. The other blocks exist as schematics only and nothing is placed at the stage level, so the area of the whole stage is an estimate from its parts.

| Block | Area (um2) | Basis |
|---|---|---|
| OTA | 4775.1 | Drawn. `ota.area_um2` of `signoff run signoff/ota.toml` in the CI run of commit 8ca1be2 |
| CMFB | 2103.7 | Drawn. `cmfb.area_um2` of `signoff run signoff/cmfb.toml` in the same run |
| Capacitor array | about 10480 (estimate) | Not drawn. 6 x 6 cap_mim_m3_1 units of 15.66 x 15.66 um (12 in use, 24 dummies), capm edges 1.6 um apart as in the OTA, and 0.2 um of bottom plate around the array |
| Clock generator | 1600 | Placed and routed. The 40 x 40 um core of the stock flow in the `clkgen_flow` bench (`signoff sim signoff/howcap.toml clkgen_flow` on commit c602c97), which holds 554.3 um2 of cells. The flow's 60 x 60 um die only makes room for its power ring |
| Bias generator, switches | not estimated | Not drawn |
| Whole stage | at least 18960 (estimate) | Sum of the four figures above, without the bias generator, the switches, wiring and spacing |

## Results

Every row that is not met stands on the project's pending list.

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

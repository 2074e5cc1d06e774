# Howcap datasheet

Howcap is a fully differential switched-capacitor gain stage with a gain of 2, 4 or 8, built on SKY130 for the rail and shunt sense path of a power-management chip. It sits between the sense divider and the chip's SAR ADC. Each microsecond it takes one sample of the differential input and presents that sample, multiplied by the selected gain, to the ADC by the end of phase 2. The pins gain1 and gain0 select the gain, so one stage can serve a rail (gain 2), the default sense input (gain 4) or a shunt (gain 8).

The stage uses capacitive reset. During phase 1 the OTA's output is held near its last value by C4, a unit capacitor that the P switches connect across the OTA, while the OTA's offset is stored on the input capacitors. The OTA therefore never slews from zero, and its offset and 1/f noise are not amplified. Sampling is delay-free, so the output that you read at the end of phase 2 belongs to the input of the same phase 2.

The stage contains a folded-cascode OTA with an NMOS input pair, a switched-capacitor common-mode feedback network (CMFB), a cascode bias generator, bottom-plate switches with static mode switches, and a common-centroid cap_mim_m3_1 array of 0.5 pF units. A clock generator on sky130_fd_sc_hd cells derives the phases, the ADC strobe and the mode bits from the master clock and the gain pins. In the sections below, X is the OTA's input node, R and Q are the bottom plates of the input and feedback capacitors, and P is the plate of C4 that faces X.

## Pins

| Pin | Type | Direction | Range | Description |
|---|---|---|---|---|
| avdd | power | input | 1.62 to 1.98 V | Analog supply |
| avss | ground | input | 0 V | Analog ground |
| dvdd | power | input | 1.62 to 1.98 V | Supply of the clock generator and the switch drivers |
| dvss | ground | input | 0 V | Digital ground |
| inp, inn | signal | input | 0.6 to 1.2 V | Differential input at 0.9 V common mode, within the range of the selected gain |
| outp, outn | signal | output | 0.6 to 1.2 V | Differential output, gain x input at the input common mode |
| clk | digital | input | 0 to dvdd | 16 MHz master clock |
| rst_n | digital | input | 0 to dvdd | Reset of the clock generator, active low, sampled on the rising edge of clk |
| gain1, gain0 | digital | input | 0 to dvdd | Gain select, registered by the clock generator (see Gain modes) |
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

### Test conditions

The sine, start-up and current benches simulate the whole stage with the clock generator as kit-cell transistors. The other benches simulate the analog core and drive its five phases and two mode bits from pulse sources with the clock generator's measured timing, into the real phase drivers.

Every bench starts from the reset state. The benches that judge reset itself or the first samples after it hold rst_n low for the full minimum reset of 5.25 us, as you must. The figures of the sine, current and psrr benches do not depend on the length of the reset, so these benches start settled: an operating point gives vcmb, both outputs start at 0.9 V and vcmfb at vcmb, and a reset of 250 ns follows. The noise bench starts from the reset state's operating point with a reset of 250 ns and reads the eighth sample.

| Start of the run | Benches |
|---|---|
| Supplies ramped from 0 in 1 us, then 5.25 us of reset | startup |
| 5.25 us of reset from the reset state's operating point | offset, reset_input, gain_change, gain, settle, step and the model's gain and ramp runs |
| Settled start, then 250 ns of reset | sine, current, psrr |
| 250 ns of reset from the reset state's operating point | noise |
| 500 ns of reset from the reset state's operating point | loop_dm, loop_cm |

The sine bench reads one period of a 125 kHz sine at 0.3 V peak-to-peak (samples 3 to 10), the current bench averages over strobes 1 to 5, and the psrr bench reads one ripple period of 10 samples from sample 3. The sine, start-up and psrr benches use trapezoidal integration, which gave the figures of gear with a quarter of the maximum step at every corner that their rows use. The other benches use gear.

The start-up bench records six strobes after the release of rst_n. It can therefore report a start-up time of up to 10 samples from power-up, inside the row's limit of 20. A stage that needs longer gets no figure and fails, and it would already fail the reset-to-valid limit of 2 samples.

## Gain modes

The gain is the ratio of the capacitance on the input plate R to the capacitance on the feedback plate Q. Gain 4 uses C1a (four units) and C2a (one unit), exactly the capacitors of the specification. Gain 2 adds C2b (one unit) on the feedback side, and gain 8 adds C1b (four units) on the input side. A unit that the selected gain does not use is switched off X, and both its plates are held on vicm, so it neither loads X nor carries charge into it when its mode returns. Gain 2 also switches 1.1 pF from each output to avss to keep its loop margins. Outside gain 2 both plates of that capacitor sit on the output.

| gain1, gain0 | Gain | Input capacitors | Feedback capacitors | Input range (peak-to-peak differential) |
|---|---|---|---|---|
| 00 | 4 | C1a, 2 pF | C2a, 0.5 pF | 0.3 V |
| 01 | 2 | C1a, 2 pF | C2a and C2b, 1 pF | 0.6 V |
| 10 | 8 | C1a and C1b, 4 pF | C2a, 0.5 pF | 0.15 V |
| 11 | 4 | as 00 | as 00 | 0.3 V |

Gain 8 moves twice the input capacitance through the source each sample and has the smallest feedback factor, so the OTA runs half as much current again in gain 8. The mode8 bit switches in parallel units of every source, cascode, sink and tail device of the OTA, at gain 4's finger size and current density, so gain 8 keeps gain 4's headroom. The units follow the mode bits at cycle 2, and the first sample at the new gain includes their settling.

In every mode the full-scale output is 1.2 V peak-to-peak differential. Code 11 is a valid code and selects gain 4. An input beyond the range of the selected gain is over range (see Over-range inputs).

### Changing the gain

You can change gain1 and gain0 at any time. The clock generator registers the pins at the rising clock edge that begins cycle 0 of a sample, and applies the registered code to the mode switches at the edge that begins cycle 2 of the same sample, when R and Q have sat on vicm for two cycles. While rst_n is low, both registers load at every rising edge. A pin change is therefore applied at cycle 2 of the first sample whose cycle 0 comes after it, and the first sample at the new gain is the one after that. Discard the sample in which the mode switches change.

The first sample at the new gain is within 0.1% of 1.2 V of a later sample with the same input for each of the six changes among gains 2, 4 and 8, each made from a full-scale output of the old gain (row "First sample after each of the six changes" in the results).

### Supply current

The analog supply current at tt is 0.447 mA in gains 2 and 4 and 0.612 mA in gain 8, whose OTA units add half the OTA's current (rows "Analog supply current in operation, typical" on the whole stage in gain 4 and "Analog supply current in operation, typical, gains 2 and 8" on the analog core, whose avdd current is the stage's, in the CI run of commit 84c9d68 under Results). Each is within the specification's 1.0 mA.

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

The strobe falls 406.25 ns after phi2 rises, which is 31.25 ns before phase 2 ends. Your ADC must take its sample on the falling edge of sample, while the CMFB still holds the output common mode. After the strobe the loop stays closed through the feedback capacitors until the start of cycle 0, so the output stays near its sampled value while the ADC converts.

## Driving the input and the bias

Drive inp and inn from a source of up to 5 kOhm on each side, at a common mode of 0.9 V, within the input range of the selected gain. The input capacitors are switched to the pins during phase 2 and to vicm during phase 1, and the CMFB's reference capacitors to the pins during phase 1, so your source sees a switched capacitive load. Every bench drives the input through 5 kOhm, so the settling and gain rows include the source. The output common mode follows the input common mode, because the CMFB takes its reference from the input pins.

The mean current through each input pin is small in every mode, because X moves with the input common mode and the charge on the input capacitors hardly changes from phase to phase.

| Gain | In operation, zero input, tt | In operation, largest | In reset, largest |
|---|---|---|---|
| 2 | 0.035 uA | 0.257 uA (inp, ss_hot, 0.3 V) | -0.157 uA (inn, ss_cold, 0.3 V) |
| 4 | 0.032 uA | 0.080 uA (inn, ss_hot, 0.15 V) | -0.086 uA (inn, ss_cold, 0.15 V) |
| 8 | 0.057 uA | 0.150 uA (inn, ss_hot, 0.075 V) | -0.050 uA (inn, ss_cold, 0.075 V) |

A positive current flows from your source into the pin. Operation is the mean over samples 13 to 16 after a 5.25 us reset, which agrees with samples 9 to 12 within 0.1 nA, and reset is the mean over its last microsecond. The largest figures are taken over both pins, the four corners and two DC inputs (zero and the largest positive input of the gain, given in brackets). These figures come from `signoff sim signoff/plots/plots.toml input_current --corner tt,ss_cold,ss_hot,ff_hot --at gain=G --at vin=0,V` on commit 3165030 (24 runs), which simulates the analog core with the OTA and the CMFB extracted and the other blocks as schematics.

Push 20 uA into ibias from a source referred to avss. The bias block derives vbn, vbnc, vbp, vbpc, vicm and vcmb from it for the OTA, the CMFB and the switches.

### Source resistance

Every sample moves the input capacitors (2 pF a side, 4 pF in gain 8) through your source by the whole input, so the output settles more slowly and the gain error grows as the source resistance grows. The figures of this datasheet hold for 5 kOhm. The table below gives, for each gain, the largest source resistance of a sweep (1, 2, 5, 10 and 20 kOhm on each side) up to which the gain error stays within 0.5% and the settling within 0.1% of 1.2 V, at the worst of the four corners for that gain. The worst corner of each gain is the one whose gain error or settling at 5 kOhm comes nearest its limit. `make source-sweep` runs the sweep outside CI and writes the table and its record, `doc/source-sweep.md`, which gives every point and every failure.

<!-- source sweep begin -->
These figures come from `make source-sweep` on commit 84c9d68 (2026-12-25 08:38 UTC), whose record `doc/source-sweep.md` gives every point. The runs simulate the analog core from extracted layout (ota, cmfb) and schematic (bias, switches, caparray). This block is written by `scripts/source_sweep.py`.

| Gain | Worst corner | Largest source within 0.5% gain error and 0.1% settling |
|---|---|---|
| 2 | ss_hot | 20 kOhm, the largest swept |
| 4 | ss_hot | 20 kOhm, the largest swept |
| 8 | ss_hot | 5 kOhm |
<!-- source sweep end -->

## Reset and start-up

Hold rst_n low for at least 5.25 us (84 master cycles) after avdd and dvdd have settled. While rst_n is low, phi1, phi1a and phi2a are high and phi2h is low, so X, P, R and Q sit on vicm. The CMFB keeps running its two phases at the sample rate, so its capacitors take the common mode from the input pins as in operation, and a reset-only switch shorts outp to outn, so the OTA cannot clip on its own offset. No switch connects an output or a bias level to an input pin in reset, and the mean current through either pin stays below 1 uA over every microsecond of reset (row "Largest mean current through either input pin" in the results, zero and full-scale inputs, every corner).

The first sample after the release of rst_n is valid on the whole stage at every corner with a full-scale input, and on the analog core in each of the 20 mismatch seeds with a +0.125 V input (rows "Samples from the release of rst_n", both 1 sample in the run of the results table). From power-up, with the supplies ramped in 1 us and rst_n held for the minimum reset after the ramp, the whole stage gives a run of valid outputs from sample 8 at every corner.

A conversion during which rst_n falls is invalid, because sample falls half a cycle after the reset state is applied. Discard the ADC result of that sample.

## Over-range inputs

An input beyond the range of the selected gain is outside the specification, and its own output is not held to any row. It also disturbs the next sample. The gain bench applies one sample at 1.2/gain V differential, twice the largest input of the gain, between samples at -0.5/gain V, and compares the two samples that follow with the one before.

| Gain | Over-range sample | Largest error of the next sample | Where | Largest error of the second sample |
|---|---|---|---|---|
| 2 | +0.6 V | 29.6 mV | ss_hot | 0.0048 mV |
| 4 | +0.3 V | 47.6 mV | ss_hot | 0.0088 mV |
| 8 | +0.15 V | 62.1 mV | ss_hot | 0.085 mV |

These figures are the gain bench's `overrange_next_mv` and `overrange_second_mv` over the four corners in the CI run of commit 02c80dd (analog core, OTA and CMFB extracted, other blocks schematic).

Discard the sample that follows an over-range sample. From the second sample on, the output is valid again.

## Offset and gain

Offset and gain are untrimmed. The stage has no trim input, and every offset and gain figure in the results table comes from an untrimmed stage. The offset of the OTA is stored on the input capacitors in phase 1, and the charge injection of the ground-side switches, which open first on the advanced phases, adds only a constant offset.

## Plots

Each plot was made by `make plots` on commit e25b346, before the gain modes were added, from the run named in its caption, at tt and gain 4. Every run simulated the OTA and the CMFB from their extracted layouts and the other blocks from their schematics. The plots are written by `scripts/plot_figures.py`.

![Strobed output against input](plot-transfer.png)

Strobed differential output against the differential input, one DC level per sample. The input range is shaded. The lower panel gives the difference from 4 x input, at most 0.038 mV inside the input range. The -0.175 V point follows the +0.25 V over-range sample. Run: `signoff sim signoff/plots/plots.toml plot_transfer --corner tt` (analog core with the phases from pulse sources).

![Settling after a full-scale step](plot-settle.png)

Differential output during phase 2 after a step from -0.15 V to +0.15 V at the input, and its error against the value at the strobe. The output is within 0.1% of 1.2 V of its value at the strobe 163 ns after phase 2 rises. Run: `signoff sim signoff/plots/plots.toml plot_settle --corner tt` (whole stage with the clock generator as transistors).

![Loop gain in phase 2](plot-loop.png)

Magnitude and phase of the differential loop gain in the phase-2 feedback network, broken at the OTA outputs. The crossover is at 13.8 MHz, with a phase margin of 111.7 degrees. Run: `signoff sim signoff/plots/plots.toml plot_loop_dm --corner tt` (the loop_dm bench with its AC data written out).

![Input-referred noise density](plot-noise.png)

Input-referred noise density of each phase at 125 C. Phase 1 gives the noise of the charge held on X, referred to the input, and phase 2 the output noise divided by 4. Together they give 81.6 uVrms from 1 kHz to 10 GHz. This is an estimate from `.noise`, because ngspice has no periodic noise analysis. Run: `signoff sim signoff/plots/plots.toml noise --corner tt --at temp=125` (the noise bench of that commit, on the analog core, before its source resistors were made noisy).

![OTA layout](ota-layout.png)

Layout of the OTA, drawn in Magic with a common-centroid input pair and its two compensation capacitors.

![CMFB layout](cmfb-layout.png)

Layout of the CMFB, drawn in Magic.

## Area

The OTA and the CMFB are drawn, and the clock generator is placed and routed by the stock OpenROAD flow. The other blocks exist as schematics only and nothing is placed at the stage level, so the area of the whole stage is an estimate from its parts.

| Block | Area (um2) | Basis |
|---|---|---|
| OTA | 9682.1 | Drawn, with the gain-8 units. `ota.area_um2` of `signoff run signoff/ota.toml` in the CI run of commit 84c9d68 |
| CMFB | 2103.7 | Drawn. `cmfb.area_um2` of `signoff run signoff/cmfb.toml` in the same run |
| Capacitor array | about 14010 (estimate) | Not drawn. The 6 x 8 grid of the array's schematic, cap_mim_m3_1 units of 15.66 x 15.66 um (22 in use, 26 dummies), capm edges 1.6 um apart as in the OTA, and 0.2 um of bottom plate around the array |
| Clock generator | 1506.4 | Placed and routed by the stock OpenROAD flow. The placed core area (`finish__design__core__area` of the flow's final report) of `make clkgen-flow` on commit 7eb563a (2026-12-25), with the gain register. The core holds 843.3 um2 of cells after routing, tap cells and buffers included and fill cells left out (56% utilization). The flow's 60 x 60 um die only makes room for its power ring |
| Bias generator, switches | not estimated | Not drawn. The switches contain gain 2's two 1.1 pF compensation capacitors (543 um2 each) |
| Whole stage | at least 27302 (estimate) | Sum of the four figures above, without the bias generator, the switches, wiring and spacing |

## Results

Every row that is not met stands on the project's pending list. The first table gives every row of the sign-off run, and the second the worst figure of each gain for the rows that are held in every mode.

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

<!-- modes begin -->
The figures of gains 2, 4 and 8 come from `values.csv` of the run on commit 84c9d68, and each cell is the worst figure over the corners, with its corner in brackets. Source names the netlists that the row's bench simulated.

| Row | Limit | Unit | Gain 2 | Gain 4 | Gain 8 | Source |
|---|---|---|---|---|---|---|
| Differential loop phase margin, phase-2 feedback network | at least 60 | deg | 96.242 (ss_cold) | 105.7 (ff_hot) | 96.331 (ss_cold) | Extracted layout (ota, cmfb) and schematic (bias, switches, caparray) |
| Common-mode loop phase margin, CMFB capacitors in phase-2 connection | at least 55 | deg | 77.952 (ss_cold) | 75.526 (ss_cold) | 76.597 (ss_cold) | Extracted layout (ota, cmfb) and schematic (bias, switches, caparray) |
| Differential loop phase margin, phase-1 feedback network, with the ADC capacitor | at least 55 | deg | 86.76 (ss_cold) | 85.496 (ss_cold) | 85.937 (ff_hot) | Extracted layout (ota, cmfb) and schematic (bias, switches, caparray) |
| Differential loop phase margin, phase-1 feedback network, ADC capacitor released | at least 55 | deg | 85.359 (ff_hot) | 81.872 (ff_hot) | 82.17 (ff_hot) | Extracted layout (ota, cmfb) and schematic (bias, switches, caparray) |
| Common-mode loop phase margin, phase-1 connection, with the ADC capacitor | at least 50 | deg | 88.98 (tt) | 88.65 (tt) | 89.734 (tt) | Extracted layout (ota, cmfb) and schematic (bias, switches, caparray) |
| Common-mode loop phase margin, phase-1 connection, ADC capacitor released | at least 50 | deg | 88.203 (tt) | 86.626 (tt) | 87.78 (tt) | Extracted layout (ota, cmfb) and schematic (bias, switches, caparray) |
| Differential loop phase margin, phase 2 after the strobe, P floating and ADC capacitor released | at least 55 | deg | 67.515 (ss_cold) | 64.865 (ss_cold) | 64.316 (ss_cold) | Extracted layout (ota, cmfb) and schematic (bias, switches, caparray) |
| Common-mode loop phase margin, phase 2 after the strobe, P floating and ADC capacitor released | at least 50 | deg | 76.575 (ss_cold) | 74.008 (ss_cold) | 75.561 (ss_cold) | Extracted layout (ota, cmfb) and schematic (bias, switches, caparray) |
| Differential loop phase margin in cycle 15, R and Q held by phi2h alone | at least 55 | deg | 65.063 (ss_cold) | 61.649 (ss_cold) | 61.559 (ss_cold) | Extracted layout (ota, cmfb) and schematic (bias, switches, caparray) |
| Common-mode loop phase margin in cycle 15, R and Q held by phi2h alone | at least 50 | deg | 89.983 (ff_hot) | 87.85 (ff_hot) | 88.888 (ff_hot) | Extracted layout (ota, cmfb) and schematic (bias, switches, caparray) |
| Gain error from +-0.125 V DC inputs, no trim | at most 0.5 | % | 0.00032 (ss_hot) | 0.00046 (ss_hot) | 0.01568 (ss_hot) | Extracted layout (ota, cmfb) and schematic (bias, switches, caparray) |
| Error 400 ns after phase 2 rises, 1.2 V differential step, extracted core | at most 0.1 | % | 0.0046417 (ss_hot) | 0.0087917 (ss_hot) | 0.025017 (ss_hot) | Extracted layout (ota, cmfb) and schematic (bias, switches, caparray) |
| Input-referred noise incl. kT/C at 125 C (estimate from .noise) | at most 150 | uV | 129.1 (ff_hot) | 101.27 (ff_hot) | 94.41 (ff_hot) | Extracted layout (ota, cmfb) and schematic (bias, switches, caparray) |
| Analog supply current in operation, typical | at most 1 | mA | 0.44711 (tt) | 0.44714 (tt) | 0.61215 (tt) | Gain 4: extracted layout (ota, cmfb), schematic (bias, switches, caparray) and sky130_fd_sc_hd cells. Gains 2 and 8: extracted layout (ota, cmfb) and schematic (bias, switches, caparray) |
<!-- modes end -->

# Gain 8's OTA units

In gain 8 the OTA runs half as much current again through parallel units that the mode8 bit
switches in. Every unit copies a mirror device of gain 4 with the same finger width and length, so
it runs at gain 4's current density and needs no more headroom. Outside gain 8 each unit gate sits
on its off rail, and only the units' junctions load the OTA's nets. The mode8 bit changes at the
edge that begins cycle 2 of a sample, and the units follow it there.

## Units

| Unit (a side) | Copies | W/L, fingers | Gate in gain 8 | Gate outside gain 8 |
|---|---|---|---|---|
| Msrc8p, Msrc8n | Msrcp, Msrcn | 250/1, 8 of 31.25 um | vbp | avdd |
| Mpc8p, Mpc8n | Mpcp, Mpcn | 60/0.5, 6 of 10 um | pgatep, pgaten | avdd |
| Mnc8p, Mnc8n | Mncp, Mncn | 12/1, 2 of 6 um | ngatep, ngaten | avss |
| Msink8p, Msink8n | Msinkp, Msinkn | 28.8/2.4, 8 of 3.6 um | vcmb | avss |
| Mtail8p, Mtail8n | Mtail | 30/1, 8 of 3.75 um | vbn | avss |

The sink units take vcmb, the bias that the CMFB steers vcmfb to, and not vcmfb itself
(the note "The sink units on vcmfb upset the first sample at gain 8"). The CMFB therefore steers exactly gain 4's sinks in every mode. The OTA
has two new ports for the units, mode8 and vcmb.

Each side has its own switches and drivers, all W/L 1/0.5 on avdd. An inverter takes mode8 from
dvdd, and a cross-coupled NOR pair gives the on and off signals, so that every pull switch opens
before its pass switch closes and the reverse. Pass switches are NMOS, except the PMOS for ngate
(about 1.05 V). Each pull switch is two devices in series, on the off signal and the inverse of the
on signal (the note "The loop and noise benches found false operating points in gain 8").

## Size of the step

The step was sized on the settle bench in gain 8 at ss_hot, from the OTA extracted as drawn for
gain 4 with ideal units added to its netlist (every unit on, sinks on vcmfb), in scratch runs:

| Units (share of each mirror) | Settling error at ss_hot (%) |
|---|---|
| none (present OTA) | 0.0743 |
| +25% | 0.0423 |
| +37.5% | 0.0324 |
| +50% | 0.0262 |
| +62.5% | 0.0221 |

+25% misses the target of 0.04% before the drawn units and switches add their own load. +37.5% is
not possible at gain 4's finger size, because the cascodes would need 4.5 and 1.5 fingers. +50%
keeps every finger and leaves 0.014% at ss_hot for the drawn units, and beyond it the error falls
slowly. The same scratch netlist at +50% gave 0.0072% at tt, 0.0158% at ss_cold and 0.0066% at
ff_hot.

## Headroom

The OTA bench prints the headroom of each output stack at full swing (outp at 1.2 V, outn at 0.6 V):
each device's Vds less its vdsat, taken from a one-finger replica that the bench holds at the
device's own terminal voltages, and the smaller margin of the two devices of the stack. The row
ota_headroom_gain8 asks at least 50 mV of the smaller stack in gain 8 at every corner.

| Corner | Gain 4: PMOS, NMOS stack (mV) | Gain 8: PMOS, NMOS stack (mV) | Gain 8: DC gain, at full swing (dB) |
|---|---|---|---|
| tt | 96.3, 120.3 | 96.3, 118.8 | 106.23, 105.00 |
| ss_cold | 72.9, 104.9 | 72.9, 103.0 | 102.03, 99.52 |
| ss_hot | 63.8, 122.6 | 57.9, 123.4 | 101.00, 95.65 |
| ff_hot | 122.9, 123.2 | 122.9, 121.9 | 106.79, 104.57 |

The figures come from `signoff run signoff/ota.toml`, OTA extracted. The PMOS stack is tightest at
ss_hot, where its cascode keeps 57.9 mV in gain 8 against 63.8 mV in gain 4. Of the difference, 4 mV
is the bench's own: its common-mode path leaves outp at 1.2068 V in gain 8 against 1.2028 V in gain
4, because the sink units do not follow vcmfb. In gain 4 the OTA's DC gain at ss_hot is 99.33 dB and
its supply current 0.4546 mA, as before the units were added.

## Runs

Every figure below comes from `signoff sim signoff/howcap.toml` on the final OTA, with the OTA and
CMFB extracted and the bias, switches and capacitor array as schematics, one bench and one corner a
run. Runs whose bench found no operating point are listed as giving no figure.

| Bench and row | Corners | Figure | Before the units |
|---|---|---|---|
| settle, gain 8 (%) | tt, ss_cold, ss_hot, ff_hot | 0.0070, 0.0175, 0.0250, 0.0070 | 0.0743 at ss_hot |
| gain, gain 8 (%) | tt, ss_cold, ss_hot, ff_hot | 0.0016, 0.0089, 0.0157, 0.0014 | 0.0582 at ss_hot |
| loop_dm, gain 8, every state (deg) | ss_cold | 96.3, 87.8, 86.1, 64.3, 61.6 | strobe 81.2, cycle 15 77.4 |
| loop_dm, gain 8 | tt, ss_hot, ff_hot | at least 74.1 (tt, cycle 15) | |
| loop_cm, gain 8, every state (deg) | tt, ss_cold, ss_hot, ff_hot | at least 75.6 (ss_cold, strobe) | 74.1 (ss_cold, strobe) |
| noise, gain 8, 125 C (uV) | tt, ss_hot | 91.01, 88.36 | 83.14 at ff_hot |
| noise, gain 8, 125 C (uV) | ff_hot | no figure (the note "The noise bench rejects gain 8's phase-1 operating point at ff_hot") | |
| gain_change, worst of six changes (%) | tt, ss_hot | 0.00001, 0.0021 | |
| model, model_match_gain8 (mV) | tt | 0.0229 | 0.0052 |
| step, gain 4, tau (ns) | tt, ss_cold, ss_hot, ff_hot | 23.03, 28.61, 31.63, 23.15 | 31.79 at ss_hot |
| settle, gain 4 (%) | tt, ss_cold, ss_hot, ff_hot | 0.0041, 0.0066, 0.0088, 0.0047 | 0.0088 at ss_hot |
| current_core, avdd (mA) | tt, gains 2, 4, 8 | 0.4471, 0.4472, 0.6122 | |
| current, whole stage, gain 4 (mA) | tt | 0.44721 | 0.4472 |
| loop_dm, gain 4, every state (deg) | ss_cold | 111.6, 85.5, 82.6, 64.9, 61.6 | strobe 70.6, cycle 15 67.3 |
| loop_cm, gain 4 | tt, ss_cold, ss_hot, ff_hot | at least 74.0 (ss_cold, strobe) | 74.1 (ss_cold, strobe) |
| loop_dm, gain 2, every state (deg) | ss_cold | 96.2, 86.8, 85.4, 67.5, 65.1 | strobe 72.9, cycle 15 70.4 |
| loop_cm, gain 2 | tt, ss_cold, ss_hot, ff_hot | at least 76.6 (ss_cold, strobe) | 76.6 (ss_cold, strobe) |
| noise, gain 4, 125 C (uV) | tt, ss_hot, ff_hot | 97.89, 95.76, 101.27 | 100.4 at ff_hot |
| noise, gain 2, 125 C (uV) | ss_hot, ff_hot | 121.95, 129.1 | 127.6 at ff_hot |
| noise, gain 2, 125 C (uV) | tt | no figure (the note "The loop and noise benches found false operating points in gain 8") | |
| settle and gain, gain 2 (%) | ss_hot | 0.0046, 0.00032 | 0.0047, 0.00032 |

The loop states are listed in the order phase 2, phase 1, phase 1 without the ADC capacitor, after
the strobe and cycle 15. Every loop state of gains 2, 4 and 8 meets its row at all four corners, and
the loop_dm rows of gain 8 at tt, ss_hot and ff_hot keep at least 74.1 degrees. The differential
loop's light-load states at ss_cold lost about 6 degrees in every gain (cycle 15 at 61.6 degrees in
gains 4 and 8 against the row's 55). In gains 2 and 4 the units are off, and the loss comes from the
capacitance that they and their straps add to the fold nodes. The extraction puts the wiring
capacitance of each fold node at 195 fF against 151 fF before, and the units' drain junctions come
on top. In gain 8 the input pair's gm also rises with the tail current while the compensation
stays. The figures before the units come from the CI run of commit 02c80dd and, for the step bench,
from the note "The idle gain-2 compensation plates clamped the output".

A copy of the noise bench at ff_hot with its phase-1 limit raised from 20 to 25 mV (in /tmp, not
committed) gave 95.41 uV in gain 8, with the operating point 20.1 mV from the transient.

## Layout

Each side of layout/ota.tcl has a column outside the booster devices: the source unit beside the
source row, the cascode units beside their cascodes, the tail unit in the lower tail row and the
sink units at the ends of the sink rows, all in the orientation and finger size of the rows they
copy. Beyond them a stack of small devices holds the drivers and switches, and metal3 tracks carry
their nets. mode8 and vcmb come in on metal2 below the substrate ring. The input pair, its common
centroid and the rest of the drawing are unchanged, except that the tap rings and the fold, sink
and supply straps reach out to the column. The OTA's area grew from 4775 to 9682 um2
(`signoff run signoff/ota.toml`, which gives SIGNOFF PASS with DRC, LVS and ota_dc_gain in gains 4
and 8).

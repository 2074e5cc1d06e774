# OTA gain fell short of 80 dB without gain boosting

## What failed

A plain folded cascode in the scratch folder (input pair 128/0.5 lvt, PMOS sources 500/1, long-channel cascodes and sinks, ideal bias sources) could not reach the 80 dB budget. The input devices' own output resistance (about 40 kOhm at 120 uA) sits in parallel with the PMOS sources at the fold node, so the PMOS side alone gave gm times Rout of about 5700 (75 dB) at tt and 3300 (70 dB) at ss_hot, before the swing edges were considered.

The first boosted version then failed too. Its PMOS boosters were small NMOS-input amplifiers with pfet_01v8 diode loads. Those loads sit about 1 V below avdd, below the booster pair's sources, so the boosters saturated, the fold node settled 51 mV above its reference and the PMOS sources ran at 0.15 V with 9 kOhm of output resistance. The gain stayed at 75.1 dB at tt.

## Cause

The lvt input pair has an intrinsic gain of only 80 to 100, and the 0.37 V PMOS stack leaves no room for longer channels or a third device. An amplifier whose input sits at the fold node (avdd less 0.2 V) cannot use pfet_01v8 diode loads, whose threshold is about 1 V.

## Fix

Each cascode gate is now driven by a regulated-cascode loop of four devices. For the PMOS cascode a PMOS sense device (gate on vbpc, source on the fold node, 5 uA) feeds an NMOS mirror that pulls the cascode gate down against a 5 uA PMOS load. The NMOS cascode has the mirror image, with its sense device on vbnc. Both loops keep the bias meanings of vbpc and vbnc, and the sense devices repeat the bias block's reference devices, so the fold node sits at the drain voltage of the vbp reference.

With the PMOS boosters alone the scratch OTA reached 88.7 dB at tt but only 81 dB at ss_hot and ff_hot, now limited by the NMOS side. With both boosters the schematic gives these figures in the ota testbench:

| Corner | gain_db | gain_swing_db | stack_p_mv | stack_n_mv |
|---|---|---|---|---|
| tt | 104.5 | 103.2 | 297 | 233 |
| ss_cold | 100.8 | 98.5 | 161 | 277 |
| ss_hot | 99.5 | 94.4 | 53 | 138 |
| ff_hot | 104.7 | 102.5 | 413 | 148 |

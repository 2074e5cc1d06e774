# Crossings of the specification's ranges

The locked corners cover typical, slow and cold, slow and hot, and fast and hot. The specification's ranges also allow slow devices with low resistors and capacitors, fast devices with high ones, the two mixed process corners, and each supply anywhere from 1.62 to 1.98 V. The configuration `signoff/crossings/crossings.toml` adds these crossings as corners on top of the stage's own configuration, so its benches simulate the OTA and the CMFB from their extracted layouts and the other blocks from their schematics. It is run by hand and is not part of CI.

Each row below gives the worst figure of a row over every run of one command, and the place where it occurs. A crossing is named by its corner and its `--at` values. Every run printed its figures, and every row was met.

| Bench | Crossings run | Figure | Worst | Where | Limit | Source | Command |
|---|---|---|---|---|---|---|---|
| loop_dm | 7 corners, vdd and dvdd 1.62 and 1.98 V, -40 and 125 C (56 runs) | phase_margin_deg | 105.4 deg | ss_lowrc, vdd 1.62, dvdd 1.98, 125 C | at least 60 | OTA and CMFB extracted, rest schematic | `signoff sim signoff/crossings/crossings.toml loop_dm --corner tt_typrc,ss_lowrc,ss_highrc,ff_lowrc,ff_highrc,sf_typrc,fs_typrc --at vdd=1.62,1.98 --at dvdd=1.62,1.98 --at temp=-40,125` |
| loop_dm | 7 corners, vdd and dvdd 1.62 and 1.98 V, -40 and 125 C (56 runs) | phase_margin_phi1_deg | 80.7 deg | fs_typrc, vdd 1.98, dvdd 1.62, -40 C | at least 55 | OTA and CMFB extracted, rest schematic | `signoff sim signoff/crossings/crossings.toml loop_dm --corner tt_typrc,ss_lowrc,ss_highrc,ff_lowrc,ff_highrc,sf_typrc,fs_typrc --at vdd=1.62,1.98 --at dvdd=1.62,1.98 --at temp=-40,125` |
| loop_dm | 7 corners, vdd and dvdd 1.62 and 1.98 V, -40 and 125 C (56 runs) | phase_margin_phi1_noadc_deg | 74.8 deg | fs_typrc, vdd 1.98, dvdd 1.62, -40 C | at least 55 | OTA and CMFB extracted, rest schematic | `signoff sim signoff/crossings/crossings.toml loop_dm --corner tt_typrc,ss_lowrc,ss_highrc,ff_lowrc,ff_highrc,sf_typrc,fs_typrc --at vdd=1.62,1.98 --at dvdd=1.62,1.98 --at temp=-40,125` |
| loop_dm | 7 corners, vdd and dvdd 1.62 and 1.98 V, -40 and 125 C (56 runs) | phase_margin_strobe_deg | 59.4 deg | ss_lowrc, vdd 1.98, dvdd 1.62, -40 C | at least 55 | OTA and CMFB extracted, rest schematic | `signoff sim signoff/crossings/crossings.toml loop_dm --corner tt_typrc,ss_lowrc,ss_highrc,ff_lowrc,ff_highrc,sf_typrc,fs_typrc --at vdd=1.62,1.98 --at dvdd=1.62,1.98 --at temp=-40,125` |
| loop_dm | 7 corners, vdd and dvdd 1.62 and 1.98 V, -40 and 125 C (56 runs) | phase_margin_gap_deg | 55.2 deg | sf_typrc, vdd 1.98, dvdd 1.62, -40 C | at least 55 | OTA and CMFB extracted, rest schematic | `signoff sim signoff/crossings/crossings.toml loop_dm --corner tt_typrc,ss_lowrc,ss_highrc,ff_lowrc,ff_highrc,sf_typrc,fs_typrc --at vdd=1.62,1.98 --at dvdd=1.62,1.98 --at temp=-40,125` |
| loop_cm | 7 corners, vdd and dvdd 1.62 and 1.98 V, -40 and 125 C (56 runs) | phase_margin_deg | 74.1 deg | ss_lowrc, vdd 1.98, dvdd 1.62, -40 C | at least 55 | OTA and CMFB extracted, rest schematic | `signoff sim signoff/crossings/crossings.toml loop_cm --corner tt_typrc,ss_lowrc,ss_highrc,ff_lowrc,ff_highrc,sf_typrc,fs_typrc --at vdd=1.62,1.98 --at dvdd=1.62,1.98 --at temp=-40,125` |
| loop_cm | 7 corners, vdd and dvdd 1.62 and 1.98 V, -40 and 125 C (56 runs) | phase_margin_phi1_deg | 88.3 deg | ff_highrc, vdd 1.62, dvdd 1.98, -40 C | at least 50 | OTA and CMFB extracted, rest schematic | `signoff sim signoff/crossings/crossings.toml loop_cm --corner tt_typrc,ss_lowrc,ss_highrc,ff_lowrc,ff_highrc,sf_typrc,fs_typrc --at vdd=1.62,1.98 --at dvdd=1.62,1.98 --at temp=-40,125` |
| loop_cm | 7 corners, vdd and dvdd 1.62 and 1.98 V, -40 and 125 C (56 runs) | phase_margin_phi1_noadc_deg | 86.1 deg | ff_lowrc, vdd 1.62, dvdd 1.98, -40 C | at least 50 | OTA and CMFB extracted, rest schematic | `signoff sim signoff/crossings/crossings.toml loop_cm --corner tt_typrc,ss_lowrc,ss_highrc,ff_lowrc,ff_highrc,sf_typrc,fs_typrc --at vdd=1.62,1.98 --at dvdd=1.62,1.98 --at temp=-40,125` |
| loop_cm | 7 corners, vdd and dvdd 1.62 and 1.98 V, -40 and 125 C (56 runs) | phase_margin_strobe_deg | 71.7 deg | ss_lowrc, vdd 1.62, dvdd 1.62, -40 C | at least 50 | OTA and CMFB extracted, rest schematic | `signoff sim signoff/crossings/crossings.toml loop_cm --corner tt_typrc,ss_lowrc,ss_highrc,ff_lowrc,ff_highrc,sf_typrc,fs_typrc --at vdd=1.62,1.98 --at dvdd=1.62,1.98 --at temp=-40,125` |
| loop_cm | 7 corners, vdd and dvdd 1.62 and 1.98 V, -40 and 125 C (56 runs) | phase_margin_gap_deg | 87.6 deg | ff_lowrc, vdd 1.62, dvdd 1.98, -40 C | at least 50 | OTA and CMFB extracted, rest schematic | `signoff sim signoff/crossings/crossings.toml loop_cm --corner tt_typrc,ss_lowrc,ss_highrc,ff_lowrc,ff_highrc,sf_typrc,fs_typrc --at vdd=1.62,1.98 --at dvdd=1.62,1.98 --at temp=-40,125` |
| gain | 7 corners, vdd = dvdd = 1.62 V, -40 and 125 C (14 runs) | error_pct | 0.00123 % | fs_typrc, 1.62 V, 125 C | at most 0.5 | OTA and CMFB extracted, rest schematic, clock generator as transistors | `signoff sim signoff/crossings/crossings.toml gain --corner tt_typrc,ss_lowrc,ss_highrc,ff_lowrc,ff_highrc,sf_typrc,fs_typrc --at vdd=1.62 --at dvdd=1.62 --at temp=-40,125` |
| gain | 7 corners, vdd = dvdd = 1.98 V, -40 and 125 C (14 runs) | error_pct | 0.00085 % | tt_typrc, 1.98 V, -40 C | at most 0.5 | OTA and CMFB extracted, rest schematic, clock generator as transistors | `signoff sim signoff/crossings/crossings.toml gain --corner tt_typrc,ss_lowrc,ss_highrc,ff_lowrc,ff_highrc,sf_typrc,fs_typrc --at vdd=1.98 --at dvdd=1.98 --at temp=-40,125` |
| noise | 7 corners, vdd 1.62 and 1.98 V, dvdd 1.62 V, -40 and 125 C (28 runs) | input_uvrms | 88.6 uV | ss_lowrc, 1.62 V, 125 C | at most 150 | OTA and CMFB extracted, rest schematic | `signoff sim signoff/crossings/crossings.toml noise --corner tt_typrc,ss_lowrc,ss_highrc,ff_lowrc,ff_highrc,sf_typrc,fs_typrc --at vdd=1.62,1.98 --at dvdd=1.62 --at temp=-40,125` |
| ota | 7 corners, vdd 1.62 and 1.98 V, -40 C for ss, 125 C for ff, both for tt, sf and fs (20 runs) | gain_db | 98.9 dB | sf_typrc, 1.62 V, 125 C | at least 80 | OTA extracted, bias schematic | `signoff sim signoff/crossings/crossings.toml ota --corner CORNER --at vdd=V --at temp=T`, one run each |
| switches | as for ota, with dvdd equal to vdd (20 runs) | ron_max_kohm | 1.29 kOhm | ss_lowrc, 1.62 V, -40 C | at most 3 | schematic | `signoff sim signoff/crossings/crossings.toml switches --corner CORNER --at vdd=V --at dvdd=V --at temp=T`, one run each |
| cmfb | as for switches (20 runs) | level_error_mv | -1.45 mV | ff_lowrc, 1.98 V, 125 C | -10 to 10 | CMFB extracted, bias schematic | `signoff sim signoff/crossings/cmfb.toml cmfb --corner CORNER --at vdd=V --at dvdd=V --at temp=T`, one run each |
| settle | ff_lowrc, 1.62 V, 125 C, maximum step 2 ns and 0.5 ns | error_pct | 0.00876 % (2 ns), 0.00877 % (0.5 ns) | ff_lowrc, 1.62 V, 125 C | at most 0.1 | OTA and CMFB extracted, rest schematic, clock generator as transistors | `signoff sim signoff/crossings/crossings.toml settle --corner ff_lowrc --at vdd=1.62 --at dvdd=1.62 --at temp=125`, and the same on a copy of the deck with a 0.5 ns maximum step |
| step | 7 corners, vdd = dvdd = 1.62 V, -40 and 125 C (14 runs) | tau_ns | 31.5 ns | ss_highrc, 1.62 V, 125 C | at most 35 | OTA and CMFB extracted, rest schematic | `signoff sim signoff/crossings/crossings.toml step --corner tt_typrc,ss_lowrc,ss_highrc,ff_lowrc,ff_highrc,sf_typrc,fs_typrc --at vdd=1.62 --at dvdd=1.62 --at temp=-40,125` |

The OTA bench has no dvdd, so its runs set vdd and temperature only. The settle run at ff_lowrc is the one that found the counter skip of `doc/notes/clkgen-counter-step.md`, and it is listed with the step quartered as that note reports.

The loop benches started at every one of the 56 combinations of each, which they did not before the fix of their DC paths (see `doc/notes/bench-loop-choke-precision.md`). The cycle-15 differential margin comes closest to its row, at 55.2 degrees with sf devices at -40 C, avdd at 1.98 V and dvdd at 1.62 V.

The gain bench also prints the error of the two samples after one +0.3 V over-range sample. The first is off by up to 50.9 mV at 125 C and 1.62 V (fs), and by at most 4.8 mV at 1.98 V. The second is within 0.01 mV at every crossing, so the stage recovers in two samples.

The OTA layout gained the balancing pieces of `doc/notes/ota-layout-supply-coupling.md` after the runs above, except the step runs, which were made with it. Only the closest crossing was rerun on the new layout: loop_dm at sf_typrc, vdd 1.98 V, dvdd 1.62 V and -40 C gave a cycle-15 margin of 55.1 degrees and a margin after the strobe of 60.6 degrees, both still met. The other crossings were not rerun.

After the gain modes were added, the closest crossing was run again in each mode on the analog core with the mode switches, on commit 141a720: `signoff sim signoff/crossings/crossings.toml loop_dm --corner sf_typrc --at vdd=1.98 --at dvdd=1.62 --at temp=-40 --at gain=G` for G of 2, 4 and 8 (OTA and CMFB extracted, rest schematic). Every margin was met.

| Gain | Phase 2 (deg) | Phase 1 (deg) | Phase 1, ADC released (deg) | After the strobe (deg) | Cycle 15 (deg) |
|---|---|---|---|---|---|
| 2 | 93.9 | 86.9 | 85.2 | 62.1 | 58.2 |
| 4 | 110.4 | 85.5 | 82.0 | 61.9 | 56.5 |
| 8 | 121.1 | 87.8 | 86.3 | 70.8 | 64.7 |

The other crossings were not rerun in gains 2 and 8.

After the gain-8 OTA units were drawn, the two closest crossings of the differential loop bench were run again in each gain on commit 84c9d68: `signoff sim signoff/crossings/crossings.toml loop_dm --corner C --at vdd=1.98 --at dvdd=1.62 --at temp=-40 --at gain=G` for C of sf_typrc and ss_lowrc and G of 2, 4 and 8 (OTA and CMFB extracted, rest schematic). The cycle-15 margin of gain 4 fell to 50.26 degrees at sf_typrc and 52.28 at ss_lowrc, below the 55 degrees held at the locked corners, the margin after the strobe of gain 2 at ss_lowrc to 54.73 degrees, and gain 2 at sf_typrc gave no figure. Gain 8 kept every margin. These cases stand on the pending list (`doc/notes/ota-gain8-units-crossing-margin.md`). The other crossings were not rerun.

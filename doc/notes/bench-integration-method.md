# Integration method of the sine, start-up, psrr and current benches

Gear integration with a 2 ns maximum step is the default of every bench. A bench may use trapezoidal integration only where its figures match a converged run, which is gear with the maximum step quartered to 0.5 ns, at every corner that the bench's rows use, and for supply rejection at the worst of the 20 seeds. Where one figure at one corner falls outside its tolerance, the bench keeps gear.

## Tolerances

The tolerances were set before any comparison was run. Each is tight against both the row's limit and the printed precision of its figure.

| Figure | Limit | Printed to | Tolerance, trapezoidal against converged |
|---|---|---|---|
| sine.error_pct_fs | 1% | 0.0001% | 0.0005% of 1.2 V (6 uV) |
| sine.delay_ns | 50 ns | 0.01 ns | 0.2 ns, two steps of the delay fit |
| sine.strobe_lead_ns | at least 20 ns | 0.01 ns | 0.05 ns |
| startup.samples_to_valid | 20 samples | 1 sample | equal |
| startup.reset_to_valid_samples | 2 samples | 1 sample | equal |
| start-up strobe values | 0.1% of 1.2 V and 30 mV | 1 uV | 0.12 mV differential and 3 mV common mode at each of the six strobes, a tenth of the bands that decide validity |
| psrr.rejection_db, worst seed | at least 60 dB | 0.01 dB | 0.1 dB |
| psrr.floor_db, worst seed | 10 dB below the ripple bin | 0.01 dB | 1 dB |
| current.avdd_ma | 1 mA | 0.00001 mA | 0.0005 mA |
| current.dvdd_ma | none | 0.00001 mA | 1% |

## Runs

Every run was made with `signoff sim` on the working tree of commit 7eb563a (the netlist of commit 02c80dd, OTA and CMFB from their extracted layouts, bias, switches and capacitor array from their schematics), with the records of the present benches, three to four runs at a time on the shared machine. The trapezoidal deck and the converged deck differed from the bench only in the method or the maximum step. Times are the CPU seconds of one thread.

## Sine and start-up on the whole stage

Each cell gives the trapezoidal figure, then the converged one. The strobe columns give the largest difference at any strobe read.

| Bench | Corner | error_pct_fs | delay_ns | strobe_lead_ns | Differential | Common mode | Trapezoidal | Converged |
|---|---|---|---|---|---|---|---|---|
| sine | tt | 0.0112 / 0.0113 | 26.4 / 26.4 | 31.14 / 31.14 | 0.009 mV | 0.011 mV | 309 s | 493 s |
| sine | ss_cold | 0.0151 / 0.0151 | 30.1 / 30.1 | 31.13 / 31.11 | 0.005 mV | 0.002 mV | 350 s | 552 s |
| sine | ss_hot | 0.0177 / 0.0178 | 33.7 / 33.7 | 31.18 / 31.20 | 0.014 mV | 0.003 mV | 351 s | 578 s |
| sine | ff_hot | 0.0117 / 0.0118 | 26.1 / 26.1 | 31.18 / 31.19 | 0.005 mV | 0.009 mV | 449 s | 686 s |

| Bench | Corner | samples_to_valid | reset_to_valid_samples | Differential | Common mode | Trapezoidal | Converged |
|---|---|---|---|---|---|---|---|
| startup | tt | 8 / 8 | 1 / 1 | 0.004 mV | 0.014 mV | 435 s | 616 s |
| startup | ss_cold | 8 / 8 | 1 / 1 | 0.005 mV | 0.002 mV | 456 s | 827 s |
| startup | ss_hot | 8 / 8 | 1 / 1 | 0.009 mV | 0.002 mV | 416 s | 648 s |
| startup | ff_hot | 8 / 8 | 1 / 1 | 0.001 mV | 0.016 mV | 582 s | 806 s |

Every figure lies within its tolerance at every corner, so both benches use trapezoidal integration. The largest differences were 0.0001% of 1.2 V in the sine error and 0.02 ns in the strobe lead. The sine bench with gear at its 2 ns step gave 0.0113%, 26.4 ns and 31.15 ns at tt in 325 s and 21962 time points, against 15954 time points with trapezoidal integration and 35845 converged. The converged start-up run at tt took 41299 time points, the trapezoidal one 18125.

## Supply current

At tt the current bench gave 0.44714 mA on avdd with each method. The dvdd current was 0.0052272 mA with gear, 0.0052285 mA converged and 0.005319 mA with trapezoidal integration, 1.7% above the converged run against a tolerance of 1%. The bench therefore keeps gear. Trapezoidal integration would have saved only 5 s of its 214 s, because the bench is short and its clock edges set the step.

## Supply rejection over mismatch

The psrr bench ran at tt over its 20 seeds with gear (`signoff sim signoff/howcap.toml psrr --corner tt --samples 20 -j 1`) and with trapezoidal integration, and over seeds 1 to 15 converged, which include seed 15, the worst with both methods. signoff cannot run a single seed (its `--seed` draws another set of samples), so the converged run covered the first 15.

| Seed | Gear | Trapezoidal | Converged |
|---|---|---|---|
| 15, worst | 70.03 dB (bound), floor 83.34 dB | 70.04 dB (bound), floor 83.35 dB | 70.03 dB (bound), floor 83.34 dB |
| 7, second | 73.32 dB, floor 104.63 dB | 73.31 dB, floor 104.88 dB | 73.32 dB, floor 104.65 dB |
| 1 to 15 | | within 0.04 dB of converged, floors within 0.65 dB | |

Trapezoidal integration holds, so the bench uses it. The 20 seeds took 1128 s with it against 1492 s with gear, and 1509 s for 15 seeds converged. Seed 15 gives its lower bound because its floor lies 8.4 dB under its ripple bin (74.94 dB). Its output falls by about 0.8 uV a sample over the period read, and a fit of a straight line and the ripple to its ten samples gives 79.5 dB. Its cause was not isolated. Seed 1, run once over two ripple periods, repeated its first period within 0.11 uV.

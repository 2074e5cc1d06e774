# Run time of the whole-stage benches

## What failed

The whole-stage benches take longer than their one-thread budgets. In the CI run of commit 0384ded the sine bench took 538 s at tt against 150 s, start-up 341 s against 150, gain 232 s against 120, settle 217 s against 90 and current 140 s against 60.

## Cause

Each bench carries the clock generator as about 40 kit cells of transistors, whose edges every 31.25 ns set the time step. The stage fixture keeps trtol at 7, because a larger value lets a step skip a flip-flop's clock edge (`doc/notes/clkgen-counter-step.md`). The extracted OTA and CMFB add their capacitance nodes.

## Attempts

Each attempt ran the sine bench at tt on a copy of the deck beside an unchanged one, started together with `signoff sim signoff/howcap.toml sine sine_vN --corner tt` on commit d5e8da2, so both shared the machine in the same way.

| Attempt | Change | Unchanged deck | Changed deck | Figures |
|---|---|---|---|---|
| 1 | maximum time step 8 ns in place of 2 ns | 691 s | 647 s | error 0.0045 %, delay 26.10 ns, as unchanged |
| 2 | `.options klu` (sparse solver) | 691 s | stopped after 1300 s, unfinished | none |
| 3 | reltol 1e-3 in place of 1e-4 | 584 s | 294 s | 13 of 16 strobes missing, because the clock generator's counter lost states |

## Result

None of the three gives a deck that keeps its figures and meets the budget, so the row stays on the pending list with its best figure, 647 s for the sine bench (attempt 1), which saves too little to be worth the change. The CI run of commit 8ca1be2 took 22.5 minutes on 8 cores, inside its 30-minute aim, because the benches run in parallel, but it used 158 CPU-minutes against the 150 that the run-time budget allows. A second run, on commit 46b6fe8, took 19.9 minutes and 138 CPU-minutes.

## Gain and settle on the analog core

The gain and settle benches now run the analog core with pulse phases into the
real phase drivers, as the offset and psrr benches do, and read the strobes at
the core fixture's known times. With `signoff sim` on one thread, two runs at a
time on the shared machine, the gain bench (11 samples after a 2.25 us reset)
took 24 to 31 s on the core before the mode switches were added and 39 to 60 s
after, and the settle bench (7 samples) 19 to 41 s, against 290 and 286 s on the
whole stage in the CI run of commit 8ca1be2. The whole stage with the clock
generator now runs only the sine, start-up and current benches.

With the clock generator that carries the gain register (53 kit cells) and the
new reset, the whole-stage benches took, with `signoff sim` at two or three runs
at a time on the shared machine: sine 1551 s at tt and 1636 s at ss_cold, start-up
1054 s at tt and current 514 s at tt, about twice the times of the CI run of commit
8ca1be2. The sine bench at ss_hot and ff_hot was not run.

## The whole stage with the gain modes

The CI run of commit f3f87de took 42.4 minutes on 8 cores, over the 30-minute
limit, and its benches used about 294 CPU-minutes, of which the sine bench took
90 (1306 to 1453 s a corner) and the start-up bench 76 (1080 to 1196 s a corner).
To find why a whole-stage run costs about twice what it did in the CI run of
commit 8ca1be2, the first 3 us of the sine bench at tt were run once on each
commit's netlist with `rusage all`, each beside six to eight other runs on the
machine:

| Netlist | Circuit equations | Time points | Newton iterations | Analysis time |
|---|---|---|---|---|
| commit 8ca1be2 | 3875 | 8074 | 35416 | 87 s |
| commit f3f87de | 5728 | 8368 | 36443 | 147 s |

The clock generator's edges still set about the same number of time points,
but every iteration now solves a larger matrix: the mode switches with their
kit-cell drivers, the 48-unit capacitor array, the gain register and the reset
logic add about 1850 equations. The three attempts above were made on the
netlist of commit d5e8da2 and were not repeated on this one, so the row stays on
the pending list with the times of the last CI run. That run, on commit 02c80dd,
took 45.4 minutes and about 315 CPU-minutes of stage benches, with the sine bench
at 1439 to 1627 s and the start-up bench at 1224 to 1435 s a corner.

## Records no longer than their rows need

The sine, start-up, current and psrr benches were shortened on the netlist of
commit 7eb563a, the same as that of commit 02c80dd:

| Bench | Before | Now |
|---|---|---|
| sine | 16 samples of a 62.5 kHz sine after 4 warm-up samples, 20.3 us | one period of a 125 kHz sine (8 samples) after 2 samples from a settled start, 10.25 us |
| startup | 12 strobes after the release, 18.25 us | six strobes after the release, 12.25 us |
| current | strobes 2 to 6 from the reset state's operating point, 6.25 us | strobes 1 to 5 from a settled start, 5.25 us |
| psrr | samples 6 to 15, 15.25 us | samples 3 to 12 from a settled start, 12.25 us |

The settled start is described in `doc/notes/bench-reset-length.md`. The
whole-stage sine and start-up benches also moved to trapezoidal integration,
which held against a converged run at every corner of their rows
(`doc/notes/bench-integration-method.md`). The current bench keeps gear.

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

The settled start is described in `doc/notes/bench-reset-length.md`. The sine,
start-up and psrr benches also moved to trapezoidal integration, which held against
a converged run at every corner of their rows and at the worst psrr seed
(`doc/notes/bench-integration-method.md`). The current bench keeps gear.

The table gives the CPU time of one thread for each run of the present benches, from
`signoff sim` on the working tree of commit 7eb563a with one to four runs of this
kind and other work on the machine.

| Bench | Method | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| sine, 10.25 us | trapezoidal | 309 s | 350 s | 351 s | 449 s |
| sine, 10.25 us | gear | 325 s | | | |
| startup, 12.25 us | trapezoidal | 435 s | 456 s | 416 s | 582 s |
| current, 5.25 us | gear | 214 s | | | |
| psrr, 20 seeds on the analog core | trapezoidal | 1128 s | | | |

The eight whole-stage jobs of the CI run then take 3348 s, and with the current
bench 3562 s (59 CPU-minutes). The other core benches took about 77 CPU-minutes
in the CI run of 46 minutes that the design review records. With the psrr bench
above (19), the spec phase needs about 155 CPU-minutes, which 8 cores run in about
20 minutes. The longest single job (start-up at ff_hot, 582 s) is well under that.
The rest of that CI run took 8 minutes. The small configurations took 19 s (ota)
and 6 s (cmfb) with `signoff run -j 2` here, so running them beside the large one
saves less than half a minute of those, and the whole run should take about 28
minutes.

Every bench runs slower in a full CI run than it did here. That CI run needed 58 to
69 s a simulated microsecond for the sine bench with gear, where this machine
needed 32, and 9.4 s a microsecond for a psrr seed with gear, against 6.1. At 1.5 to
2 times the times above, the spec phase needs 24 to 29 minutes and the whole run
32 to 37, so the run-time row can be closed only from the next CI log.

## Progress of the main job

The main job prints the simulated time every microsecond. The sine deck sets ten
`stop when time > N us` breakpoints and resumes the transient after each. The
first version deleted each breakpoint with `delete all`, which deletes the saved
vectors as well. With the breakpoints deleted by their numbers, the deck took
256 s at tt beside 260 s for the same deck without them, both started together,
with the same figures and the strobes within 3 uV. ngspice reports the first
pause as "Too many iterations without convergence", and the run then goes on as
the comparison shows.

`make main` with the present deck took 257 s at tt, on a machine with two other
runs, and printed 0.0112% error, a 26.4 ns delay and a 31.14 ns strobe lead.

## The CI run with the shorter records

`.ci/run` on a clean clone of commit 84c9d68, with an empty HOME and the gain-8
OTA units in the netlist, ended "3 passed, 0 failed" in 1511 s (25.2 minutes) on
8 cores. The howcap spec phase took 1325 s and its planted faults 168 s, and the
ota and cmfb configurations ran beside it. Every configuration gave SIGNOFF PASS.

A second run of `.ci/run`, on a clean clone of commit dd63da5 with ../shared beside it, which
differs from 84c9d68 only in documents, the pending list and one test helper, also gave SIGNOFF PASS
on every configuration but took 2165 s (36.1 minutes). Every bench ran slower by about the same
factor, summed over its runs:

| Bench | Commit 84c9d68 (s) | Commit dd63da5 (s) |
|---|---|---|
| sine, 4 corners | 1368 | 2182 |
| startup, 4 corners | 1921 | 3030 |
| psrr, 20 seeds | 1470 | 1876 |
| offset, 20 seeds | 1022 | 1398 |

Nothing else of the session ran during either run. The first run was started with a reduced
environment (`env -i` with PATH, HOME, PDK_ROOT, FLOW_HOME and PYTHON_EXE), the second with the
session's own. Which of the two, or the machine itself, made the difference was not found, so the
run-time row stays on the pending list with both figures.


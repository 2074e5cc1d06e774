# Settling of gain 8, and of gain 4 after the mode switches

## What failed

The settle bench on the analog core (a 1.2 V differential output step, error
400 ns after phase 2 rises against the same instant four samples later) misses
the 0.1% limit in gain 8 at three of the four locked corners. Gain 4 still meets
it, but with far less margin than before the mode capacitors and switches
were added to the core. The step bench gives the closed-loop time constant from
the 10% and 1% error crossings of the same step. OTA and CMFB are extracted, the
rest is schematic.

| Run | Settling error (%) | Time constant (ns) |
|---|---|---|
| gain 8, tt | 0.097 | 50.3 |
| gain 8, ss_cold | 0.228 | |
| gain 8, ss_hot | 0.267 | 66.7 |
| gain 8, ff_hot | 0.105 | |
| gain 4, ss_hot, core before the mode switches | 0.0087 | 31.5 |
| gain 4, ss_hot, core with the mode switches | 0.073 | 45.1 |
| gain 2, worst corner (ss_hot) | 0.0051 | |

## Cause

Gain 8 has a feedback factor of about 0.10 against 0.175 in gain 4, and on the
present OTA its time constant exceeds the 49 ns budget by up to 36%, which is
what the architecture's hand model (about 59 ns) foresaw. The rise of the gain-4
time constant from 31.5 to 45.1 ns at ss_hot is not explained by the
capacitance on X, which the noise bench's AC runs put at 2.880 pF against 2.866
pF before the change, nor by C2 (0.501 pF in both).

## Fix

The benches were right: they measured what the core gave. The slowdown of gain 4
and the miss of gain 8 had one cause, the idle gain-2 compensation plates, and
stage-comp-plate-clamp.md gives it with its fix and the runs after it.

# The idle gain-2 compensation plates clamped the output

## What failed

With the mode switches and gain 2's compensation added to the analog core, the
step bench gave a gain-4 closed-loop time constant of 35.37 ns rising and
31.76 ns falling at ss_hot (the row allows 35 ns), and the settle bench gave
0.073% at ss_hot against 0.0087% before the change. Gain 8 missed the 0.1%
settling row at ss_cold, ss_hot and ff_hot (0.228, 0.267 and 0.105%). The
capacitance on X and C2 had not changed (bench-settling-modes.md).

## Cause

The compensation capacitors Ccompp and Ccompn (1.1 pF each) have their top
plate on outp and outn and their bottom plate on compp and compn, which the
NMOS Mcompp and Mcompn tie to avss in gain 2 only. In gains 4 and 8 the bottom
plate floated and followed the output. When the output fell, the plate went
below avss, the off NMOS conducted with its drain as source and clamped the
plate near avss, and the capacitor then loaded the output for the rest of the
edge. The load depended on the history of the plate, so one edge slowed more
than the other.

Each part was checked by taking it out of a copy of the ss_hot step run's
netlist (runs in a scratch folder, not committed): without Ccompp and Ccompn
the time constants were 31.76 and 31.74 ns; without the reset short or the
C1b and C2b mode switches they stayed at 35.37 and 31.76 ns.

## Fix

Mcsp and Mcsn tie each bottom plate to its own output outside gain 2, so the
capacitor holds no charge and never drives the plate below avss. The first
build used an NMOS (nfet_01v8_lvt, W/L 1/0.15) gated by the hold gate h2. With it
the noise bench's phase-2 operating point at tt, 125 C, fell on a false point in
gains 2 and 4 in the CI run of commit f3f87de, so the switches are now PMOS
(pfet_01v8_lvt, W/L 2/0.35) gated by h2 through an inverter. h2 and m2 come from
the cross-coupled NOR pair, so Mcsp and Mcompp are never on together. The
psrr bench gave the same figures with either switch type.

After the change, on the schematic of bias, switches and capacitor array with
OTA and CMFB extracted (`signoff sim`, one bench and one corner each, NMOS
switches; the PMOS switches gave 31.79 ns and 0.0743% at ss_hot for the first
and fifth rows):

| Run | Before | After |
|---|---|---|
| step, gain 4, ss_hot: tau rising / falling (ns) | 35.37 / 31.76 | 31.78 / 31.76 |
| settle, gain 4, ss_hot (%) | 0.073 | 0.0088 |
| settle, gain 8, tt (%) | 0.097 | 0.0151 |
| settle, gain 8, ss_cold (%) | 0.228 | 0.0381 |
| settle, gain 8, ss_hot (%) | 0.267 | 0.0741 |
| settle, gain 8, ff_hot (%) | 0.105 | 0.0145 |

Gain 8 therefore meets its settling row on the present OTA, and the gain-8 bias
step proposed in stage-gain8-settling.md was not built.

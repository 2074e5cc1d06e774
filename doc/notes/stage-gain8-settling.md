# Gain 8 misses 0.1% settling on the present OTA

## What failed

A 1.2 V differential output step in gain 8 (from -0.6 V to +0.6 V, input step of 0.15 V) was run on the analog core with the clock generator's measured edges, 6.25 us of reset and the step inside phase 1 of sample 3. The error 400 ns after phi2 rises, against the same instant four samples later, was:

| Corner | Error (%) |
|---|---|
| tt | 0.093 |
| ss_cold | 0.124 |
| ss_hot | 0.242 |
| ff_hot | 0.102 |

The limit is 0.1% at every corner, so gain 8 meets it only at tt.

## Cause

Gain 8 has twice gain 4's input capacitance on X and a feedback factor of 0.103 against 0.175, so the phase-2 time constant is about 1.7 times gain 4's for the same OTA. The hand model gave 59 ns at the typical corner, which leaves almost no room for slewing at the slow corners. The phase margins of gain 8 are not the limit: the lowest is 75.6 degrees (common mode, phase 2, ss_cold).

## Proposed fix

Raise the OTA current in gain 8 alone, so that the other modes keep their noise, margins and current. The bias block mirrors every OTA current from its 20 uA input diode (W/L 10/1). Splitting that diode into 8/1 and 2/1 and opening the 2/1 part with an lvt switch when mode8 is high raises every mirrored current by 25%, about 0.13 mA more on avdd (0.68 mA in gain 8, inside the 1.0 mA limit). If gm rises by 20%, a hand estimate puts the ss_hot error, now 6.0 time constants down, near 0.07%. The output stacks at 1.62 V must then be checked again at the higher current. This change is proposed and not built.

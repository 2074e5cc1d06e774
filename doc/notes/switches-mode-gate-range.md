# C1b's mode gate too slow at ss_cold as a single NMOS

## What failed

The first C1b mode gate was an lvt NMOS of W/L 16/0.15 with its gate on dvdd. The switches testbench measured 0.21 kOhm at tt, but 9.9 kOhm at ss_cold over X from 0.5 to 0.9 V, so C1b's 2 pF behind it gave a pole of 19.9 ns against the 2 ns that settling allows. C2b's gate (8/0.15) measured 20.4 kOhm.

## Cause

vicm follows the input-pair replica and sits near 0.79 V at ss_cold, and X rises to about 0.89 V in phase 2. With 1.62 V on the gate, an lvt NMOS there keeps too little overdrive once its threshold rises at -40 C and with its body effect.

## Fix

Each mode gate is now a transmission gate, with an lvt PMOS of W/L 26/0.35 (C1b) or 13/0.35 (C2b) beside the NMOS, driven from the inverted mode gate. The testbench sweeps X from 0.5 to 0.9 V, where the gates must be measured, and prints ron_mode8_kohm, ron_mode2_kohm and the time constants with C1b and C2b (mode8_rc_ns, mode2_rc_ns).

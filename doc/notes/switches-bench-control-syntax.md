# Switches testbench printed no figures on its first run

## What failed

The first run of the switches testbench (`signoff sim signoff/howcap.toml switches --corner tt`, schematic) swept every switch and then printed no on-resistance at all. The log showed `Error: bad variable name "all"` and `Error: ambiguous output redirect`, and the deck fell through to its own message that the sweep had given a non-positive conductance.

## Cause

Two ngspice control-language traps met in the same check:

- `all` is a reserved name in ngspice (it stands for every vector of the plot), so a vector cannot be called that.
- In a `let` line, `>` and `<` are read as output redirection, not as comparisons.

## Fix

The validity check now uses the word operators (`gt`, `lt`, `ge`, `and`) and vectors with ordinary names. After the fix the same run printed `ron_max_kohm = 0.412` at tt, and the other three corners ran clean (1.29 kOhm at ss_cold, the worst).

Keep these rules in mind when you write control blocks for other testbenches. Note that `if` accepts `>` without complaint, so the trap only shows up in `let`.

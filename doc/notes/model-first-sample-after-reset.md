# Model error set by the first sample after reset

## What was seen

With the running-phi2 reset of the core fixture, `signoff sim signoff/howcap.toml model --corner tt` gave `max_error_mv = 0.3183` and `max_error_gain8_mv = 0.7255`, both at the first strobe of the ramp. Every later strobe of the two ramps stayed within 0.094 mV of the model.

| Ramp | Model minus transistors, first strobe | Second strobe | Largest of the others |
|---|---|---|---|
| gain 4, -0.15 V first | -0.3183 mV | -0.0379 mV | 0.0408 mV |
| gain 8, -0.075 V first | -0.7255 mV | -0.0939 mV | 0.0628 mV |

The gain sequence of the same run shows the same approach at +0.5/gain V held for three samples: 0.499974, 0.499988 and 0.499988 V in gain 2, 0.499658, 0.499905 and 0.499963 V in gain 4, and 0.499153, 0.499749 and 0.499888 V in gain 8.

## Cause

The first sample after the 2.25 us reset of these decks falls short of its final value, by a share that grows with the gain, and the shortfall falls by about a factor of 5 from the first sample to the second. The model starts its first sample from a settled zero output and has no term for this. The fit is not affected, because it reads the last of three samples of each input.

## What follows

The figures are inside the 2 mV limit, and the first sample in gain 8 is within 0.06% of 1.2 V. The reset-to-valid rows of the stage judge the first samples themselves. If the reset of the model decks is made longer to match a new minimum reset, rerun the model bench and compare the first strobe again.

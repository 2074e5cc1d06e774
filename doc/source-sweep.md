# Source-resistance sweep

This file is written by `scripts/source_sweep.py` (`make source-sweep`) from the runs in `/tmp/me/sweep`, made on commit 84c9d68 on 2026-12-25 08:38 UTC with 8 at a time in 7 minutes. Every run is `signoff sim signoff/howcap.toml` of the gain or the settle bench at one corner with `--at gain=G --at rsource=R`, which sets both source resistors of the analog core. Netlists: extracted layout (ota, cmfb) and schematic (bias, switches, caparray).

## Largest source

For each gain, the largest swept source up to which every point keeps the gain error within 0.5% and the settling within 0.1% of 1.2 V, at the worst corner of that gain.

| Gain | Worst corner | Largest source within 0.5% gain error and 0.1% settling |
|---|---|---|
| 2 | ss_hot | 20 kOhm, the largest swept |
| 4 | ss_hot | 20 kOhm, the largest swept |
| 8 | ss_hot | 5 kOhm |

## Worst corner of each gain

Each gain's worst corner is the one whose gain error or settling at 5 kOhm takes the larger share of its limit, from the runs named in the table.

| Gain | Corner | Gain error (%) | Settling (%) | Share of the nearer limit | Runs |
|---|---|---|---|---|---|
| 2 | tt | 0.00018 | 0.0022417 | 0.022 | `gain-gain2-tt-5k`, `settle-gain2-tt-5k` |
| 2 | ss_cold | 0.00016 | 0.0033583 | 0.034 | `gain-gain2-ss_cold-5k`, `settle-gain2-ss_cold-5k` |
| 2 | ss_hot (worst) | 0.00032 | 0.0046417 | 0.046 | `gain-gain2-ss_hot-5k`, `settle-gain2-ss_hot-5k` |
| 2 | ff_hot | 5e-05 | 0.002075 | 0.021 | `gain-gain2-ff_hot-5k`, `settle-gain2-ff_hot-5k` |
| 4 | tt | 0.00024 | 0.0041167 | 0.041 | `gain-gain4-tt-5k`, `settle-gain4-tt-5k` |
| 4 | ss_cold | 0.0001 | 0.0065833 | 0.066 | `gain-gain4-ss_cold-5k`, `settle-gain4-ss_cold-5k` |
| 4 | ss_hot (worst) | 0.00046 | 0.0087917 | 0.088 | `gain-gain4-ss_hot-5k`, `settle-gain4-ss_hot-5k` |
| 4 | ff_hot | 0.00013 | 0.0046667 | 0.047 | `gain-gain4-ff_hot-5k`, `settle-gain4-ff_hot-5k` |
| 8 | tt | 0.00159 | 0.0069667 | 0.070 | `gain-gain8-tt-5k`, `settle-gain8-tt-5k` |
| 8 | ss_cold | 0.00889 | 0.017458 | 0.175 | `gain-gain8-ss_cold-5k`, `settle-gain8-ss_cold-5k` |
| 8 | ss_hot (worst) | 0.01568 | 0.025017 | 0.250 | `gain-gain8-ss_hot-5k`, `settle-gain8-ss_hot-5k` |
| 8 | ff_hot | 0.0014 | 0.007025 | 0.070 | `gain-gain8-ff_hot-5k`, `settle-gain8-ff_hot-5k` |

## Points

| Gain | Corner | Source (kOhm) | Gain error (%) | Settling (%) | Result |
|---|---|---|---|---|---|
| 2 | ss_hot | 1 | 0.00044 | 0.00465 | within both limits |
| 2 | ss_hot | 2 | 0.00042 | 0.004675 | within both limits |
| 2 | ss_hot | 5 | 0.00032 | 0.0046417 | within both limits |
| 2 | ss_hot | 10 | 0.0009 | 0.0054333 | within both limits |
| 2 | ss_hot | 20 | 0.09938 | 0.03315 | within both limits |
| 4 | ss_hot | 1 | 0.00069 | 0.0085917 | within both limits |
| 4 | ss_hot | 2 | 0.00067 | 0.0086 | within both limits |
| 4 | ss_hot | 5 | 0.00046 | 0.0087917 | within both limits |
| 4 | ss_hot | 10 | 0.00441 | 0.012175 | within both limits |
| 4 | ss_hot | 20 | 0.16706 | 0.06885 | within both limits |
| 8 | ss_hot | 1 | 0.0009 | 0.012708 | within both limits |
| 8 | ss_hot | 2 | 0.00036 | 0.013383 | within both limits |
| 8 | ss_hot | 5 | 0.01568 | 0.025017 | within both limits |
| 8 | ss_hot | 10 | 0.27506 | 0.12448 | settling over 0.1% |
| 8 | ss_hot | 20 | 2.9072 | 0.58419 | gain error over 0.5%, settling over 0.1% |

## Failures

- Gain 8 at 10 kOhm, ss_hot: settling over 0.1%.
- Gain 8 at 20 kOhm, ss_hot: gain error over 0.5%, settling over 0.1%.

# Source-resistance sweep

This file is written by `scripts/source_sweep.py` (`make source-sweep`) from the runs in `/tmp/sweep/run1`, made on commit 2f4cfd6 on 2026-12-25 05:25 UTC with 1 at a time in 33 minutes. Every run is `signoff sim signoff/howcap.toml` of the gain or the settle bench at one corner with `--at gain=G --at rsource=R`, which sets both source resistors of the analog core. Netlists: extracted layout (ota, cmfb) and schematic (bias, switches, caparray).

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
| 2 | tt | 0.00021 | 0.0021167 | 0.021 | `gain-gain2-tt-5k`, `settle-gain2-tt-5k` |
| 2 | ss_cold | 0.00015 | 0.0034 | 0.034 | `gain-gain2-ss_cold-5k`, `settle-gain2-ss_cold-5k` |
| 2 | ss_hot (worst) | 0.00032 | 0.0046583 | 0.047 | `gain-gain2-ss_hot-5k`, `settle-gain2-ss_hot-5k` |
| 2 | ff_hot | 0.00012 | 0.002175 | 0.022 | `gain-gain2-ff_hot-5k`, `settle-gain2-ff_hot-5k` |
| 4 | tt | 0.00027 | 0.0041167 | 0.041 | `gain-gain4-tt-5k`, `settle-gain4-tt-5k` |
| 4 | ss_cold | 6e-05 | 0.0065917 | 0.066 | `gain-gain4-ss_cold-5k`, `settle-gain4-ss_cold-5k` |
| 4 | ss_hot (worst) | 0.00045 | 0.0087667 | 0.088 | `gain-gain4-ss_hot-5k`, `settle-gain4-ss_hot-5k` |
| 4 | ff_hot | 0.00013 | 0.0047667 | 0.048 | `gain-gain4-ff_hot-5k`, `settle-gain4-ff_hot-5k` |
| 8 | tt | 0.00812 | 0.015158 | 0.152 | `gain-gain8-tt-5k`, `settle-gain8-tt-5k` |
| 8 | ss_cold | 0.02856 | 0.038192 | 0.382 | `gain-gain8-ss_cold-5k`, `settle-gain8-ss_cold-5k` |
| 8 | ss_hot (worst) | 0.05817 | 0.074325 | 0.743 | `gain-gain8-ss_hot-5k`, `settle-gain8-ss_hot-5k` |
| 8 | ff_hot | 0.00611 | 0.01455 | 0.145 | `gain-gain8-ff_hot-5k`, `settle-gain8-ff_hot-5k` |

## Points

| Gain | Corner | Source (kOhm) | Gain error (%) | Settling (%) | Result |
|---|---|---|---|---|---|
| 2 | ss_hot | 1 | 0.00046 | 0.0046083 | within both limits |
| 2 | ss_hot | 2 | 0.00042 | 0.0045417 | within both limits |
| 2 | ss_hot | 5 | 0.00032 | 0.0046583 | within both limits |
| 2 | ss_hot | 10 | 0.00088 | 0.00555 | within both limits |
| 2 | ss_hot | 20 | 0.09909 | 0.033317 | within both limits |
| 4 | ss_hot | 1 | 0.00069 | 0.0085083 | within both limits |
| 4 | ss_hot | 2 | 0.00067 | 0.0085833 | within both limits |
| 4 | ss_hot | 5 | 0.00045 | 0.0087667 | within both limits |
| 4 | ss_hot | 10 | 0.00435 | 0.012125 | within both limits |
| 4 | ss_hot | 20 | 0.1661 | 0.068108 | within both limits |
| 8 | ss_hot | 1 | 0.00164 | 0.019958 | within both limits |
| 8 | ss_hot | 2 | 0.00586 | 0.02615 | within both limits |
| 8 | ss_hot | 5 | 0.05817 | 0.074325 | within both limits |
| 8 | ss_hot | 10 | 0.4861 | 0.2904 | settling over 0.1% |
| 8 | ss_hot | 20 | 3.5172 | 0.98934 | gain error over 0.5%, settling over 0.1% |

## Failures

- Gain 8 at 10 kOhm, ss_hot: settling over 0.1%.
- Gain 8 at 20 kOhm, ss_hot: gain error over 0.5%, settling over 0.1%.

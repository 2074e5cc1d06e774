# Results test configuration
include = "signoff/howcap.limits.toml"

[[bench]]
name = "gain"
deck = "benches/gain.sp"

[[bench]]
name = "switches"
deck = "benches/switches.sp"

[[spec]]
name = "switch_on_resistance"
figure = "switches.ron_max_kohm"
max = 3.0
unit = "kOhm"
about = "Worst on-resistance of the input and Q switches"

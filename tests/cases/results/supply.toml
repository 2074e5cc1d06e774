
[[bench]]
name = "current"
deck = "benches/current.sp"

[[bench]]
name = "current_core"
deck = "benches/current_core.sp"

[[spec]]
name = "supply_current"
figure = "current.avdd_ma"
max = 1.0
unit = "mA"
about = "Analog supply current in operation, typical"
corners = ["tt"]
reason = "the specification bounds the analog supply current at the typical corner"

# Gains 2 and 8 on the analog core
[[spec]]
name = "supply_current_modes"
figure = "current_core.avdd_ma"
max = 1.0
unit = "mA"
about = "Analog supply current in operation, gains 2 and 8, analog core"
corners = ["tt"]
reason = "the specification bounds the analog supply current at the typical corner"
at = {gain = [2, 8]}

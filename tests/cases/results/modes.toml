
[[bench]]
name = "loop_dm"
deck = "benches/loop_dm.sp"

[[spec]]
name = "phase_margin_dm"
figure = "loop_dm.phase_margin_deg"
min = 60
unit = "deg"
about = "Differential loop phase margin, phase-2 feedback network"

# Gains 2 and 8, held to the limits of gain 4
[[spec]]
name = "gain_error_modes"
figure = "gain.error_pct"
max = 0.5
unit = "%"
about = "Gain error from plus and minus 0.5/gain V DC inputs, gains 2 and 8, no trim"
at = {gain = [2, 8]}

[[spec]]
name = "phase_margin_dm_modes"
figure = "loop_dm.phase_margin_deg"
min = 60
unit = "deg"
about = "Differential loop phase margin, phase-2 feedback network, gains 2 and 8"
at = {gain = [2, 8]}

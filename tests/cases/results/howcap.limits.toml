# Results test limits
kind = "models"
kit = "sky130"

[[spec]]
name = "gain_error"
figure = "gain.error_pct"
max = 0.5
unit = "%"
about = "Gain error from +-0.125 V DC inputs, no trim"

[[spec]]
name = "model_match"
figure = "model.max_error_mv"
max = 2.0
unit = "mV"
about = "Model against transistors, differential output, 32-step ramp"

[[spec]]
name = "clkgen_reset"
figure = "clkgen.reset_unknowns"
max = 0
unit = "outputs"
about = "Icarus reset test, outputs unknown after reset"

[[spec]]
name = "clkgen_route"
figure = "clkgen_flow.route_violations"
max = 0
unit = "violations"
about = "Clock generator routed by the stock flow, violations"

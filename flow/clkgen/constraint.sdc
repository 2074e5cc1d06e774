# Clock generator constraints

set period 62.5
set io_delay [expr {0.2 * $period}]

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]
set_clock_transition 1.0 [get_clocks clk]

# Constrain rst_n and the gain pins
set_input_delay -max $io_delay -clock clk [get_ports {rst_n gain[*]}]
set_input_delay -min 0 -clock clk [get_ports {rst_n gain[*]}]
set_input_transition 1.0 [all_inputs]

# Constrain the phases, the strobe and the mode bits
# The phase drivers and the wire to them load each output with about 60 fF.
set_output_delay -max $io_delay -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]
set_load 0.06 [all_outputs]

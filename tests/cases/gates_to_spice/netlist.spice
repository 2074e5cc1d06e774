* Written by scripts/gates_to_spice.py from the Yosys netlist netlist.json
.subckt clkgen clk rst_n gain1 gain0 dvdd dvss phi1 phi1a phi2 phi2a phi2h sample mode2 mode8
x1 clk dvss dvss dvdd dvdd n9 sky130_fd_sc_hd__clkinv_1
x2 clk toggle_next dvss dvss dvdd dvdd state_0 sky130_fd_sc_hd__dfxtp_1
x3 state_0 dvss dvss dvdd dvdd toggle_next sky130_fd_sc_hd__inv_1
x4 rst_n state_0 dvss dvss dvdd dvdd n12 sky130_fd_sc_hd__nand2_1
x5 state_0 dvss dvss dvdd dvdd phi1 sky130_fd_sc_hd__buf_4
x6 n12 dvss dvss dvdd dvdd phi2 sky130_fd_sc_hd__buf_4
x7 dvdd dvss dvss dvdd dvdd phi1a sky130_fd_sc_hd__buf_4
x8 dvss dvss dvss dvdd dvdd phi2a sky130_fd_sc_hd__buf_4
x9 n9 state_0 dvss dvss dvdd dvdd state_1 sky130_fd_sc_hd__dfxtp_1
x10 state_1 dvss dvss dvdd dvdd sample sky130_fd_sc_hd__buf_4
x11 state_1 dvss dvss dvdd dvdd phi2h sky130_fd_sc_hd__buf_4
x12 gain0 dvss dvss dvdd dvdd mode2 sky130_fd_sc_hd__buf_4
x13 gain1 dvss dvss dvdd dvdd mode8 sky130_fd_sc_hd__buf_4
.ends

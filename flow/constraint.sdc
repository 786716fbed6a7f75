# lugmix_ctrl constraints

current_design lugmix_ctrl

# search clock, 20 MHz
create_clock -name clk -period 50 [get_ports CLK]
set_clock_transition 0.1 [get_clocks clk]
set_clock_uncertainty 0.25 [get_clocks clk]

# comparator decision
# DEC comes from the StrongARM latch, which evaluates from the CLK fall and takes up
# to about 15 ns to resolve at the slow and cold corner.
set_input_delay -clock clk -clock_fall -max 16 [get_ports DEC]
set_input_delay -clock clk -clock_fall -min 0 [get_ports DEC]

# asynchronous tester pins
# TEST_EN is the raw select of the D mux and the asynchronous clear of every register.
# The search registers hold their cleared values until the synchroniser's output rises,
# so a release near a CLK edge cannot move them, and its recovery and removal checks
# are left out with the rest. TRIM is static and reaches D through the mux alone.
set_false_path -from [get_ports TEST_EN]
set_false_path -from [get_ports {TRIM[*]}]

# DAC drive
# D must reach the DAC within 10 ns of the CLK rise, so the load settles during the
# high half before the comparator decides at the fall.
set_output_delay -clock clk -max 40 [get_ports {D[*]}]
set_output_delay -clock clk -min 0 [get_ports {D[*]}]

# tester strobe of the result
set_output_delay -clock clk -max 10 [get_ports {CODE[*] DONE}]
set_output_delay -clock clk -min 0 [get_ports {CODE[*] DONE}]

set_load 0.02 [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 [all_inputs -no_clocks]

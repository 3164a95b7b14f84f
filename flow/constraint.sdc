# CLOCK
create_clock -name CLK -period 10.0 [get_ports CLK]
set_input_transition 0.1 [all_inputs]    ;# the benches' 100 ps source edges

# DERATE
# Kept in this file, so it holds at every step. The flow reads the SDC at synthesis and hands it on
# with write_sdc, which keeps the derate, and run.py reads this file again for the final timing.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# INPUTS
# DIN and TEST need 2 ns of setup and 0 ns of hold at the CLK pin.
set data_inputs [get_ports {DIN[*] TEST}]
set_input_delay -clock CLK -max 8.0 $data_inputs
set_input_delay -clock CLK -min 0.0 $data_inputs

# RESET
# Release of RST_N is timed as DIN is, so recovery and removal are checked with the same window.
# Assertion is asynchronous and needs no check.
set_input_delay -clock CLK -max 8.0 [get_ports RST_N]
set_input_delay -clock CLK -min 0.0 [get_ports RST_N]

# SLEEP
# EN changes the mode asynchronously and the IP needs about 0.3 us to wake, so the path from EN
# to the mux enables and the pad pull-down is left out of the clocked setup and hold checks.
# The input delay only keeps check_setup from reporting EN as unconstrained.
set_input_delay -clock CLK 0.0 [get_ports EN]
set_false_path -from [get_ports EN] -to [get_ports {TMUX_P TMUX_N TPAD_PULL}]

# OUTPUT LOADS
# Gate capacitance is charge over swing in ngspice at ff, the largest of the tt, ss and ff corners,
# and wire is the schematic's estimate in circuits/bodsegdac.sp.
# CELL: driver D, 1.66 fF with the master transparent, plus 8 fF (cwcell), 9.7 fF.
# TMUX_P, TMUX_N: mux nfet w=10 gate, 13.0 fF, plus 10 fF (cwtp, cwtn), 23 fF.
# TPAD_PULL: pull-down nfet w=2 gate, 2.6 fF, plus 10 fF (cwtl), 12.6 fF.
set_load 0.0097 [get_ports {CELL[*]}]
set_load 0.023 [get_ports {TMUX_P TMUX_N}]
set_load 0.0126 [get_ports TPAD_PULL]

# OUTPUT DELAYS
# The driver's master latch needs CELL 0.5 ns before CLK rises. It closes 55 to 82 ps after the CLK pin
# at ff and 85 C (doc/driver_design.md), so CELL must also hold 0.1 ns past the edge.
# The mux enables switch with the cells and take the same window.
set_output_delay -clock CLK -max 0.5 [all_outputs]
set_output_delay -clock CLK -min -0.1 [all_outputs]

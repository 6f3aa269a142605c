# Offset-trim logic: clock, ports and margins
source /opt/signoff/sdc.tcl

# clock
# The reference runs at 2 kHz at most. We time clk at 20 ns instead, so that the slack still shows
# how much margin the logic has.
create_clock -name clk -period 20 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# drivers and loads
# Inputs come from neighbouring logic and the comparator's output stage, and the outputs drive the
# offset DAC's switches and a status bit over a short route (20 fF).
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs -no_clocks]
set_load 0.02 [all_outputs]

# sign-off derates
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05

# port budgets
# The logic outside takes 6 ns (30% of the period) on each side.
# rst_n is released by the chip's reset synchroniser on clk, so recovery and removal are timed.
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 6.0 [all_inputs -no_clocks]
set_input_delay {*}$outside -min 0.0 [all_inputs -no_clocks]
set_output_delay {*}$outside -max 6.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# asynchronous inputs
# trim_start enters the start synchroniser, and comp is taken by its own register on the falling edge
# of clk, half a period after the comparator starts a decision. Both change at any time, so their hold
# checks are dropped. The setup check still bounds their routes.
set_false_path -hold -from [get_ports {trim_start comp}]

# trim_wait is a static setting, so only its setup check is kept.
set_false_path -hold -from [get_ports {trim_wait[*]}]

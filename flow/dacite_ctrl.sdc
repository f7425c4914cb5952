# ----------------------------------------------------------------------
# dacite_ctrl.sdc   timing constraints of the controller
# ----------------------------------------------------------------------

current_design dacite_ctrl

# ----------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------

set period 125.0
create_clock -name clk -period $period [get_ports clk]

# ----------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------
# Every input, rst_n and cmp included, is launched by a rising edge of clk
# in the chip's own registers and may take 20 % of the period to arrive.
# The earliest arrival is taken as 0 ns, so hold is met with no credit for
# the source's clock-to-output delay. Outputs are captured on a rising edge
# and must be settled 20 % of the period ahead of it.

set inputs [all_inputs -no_clocks]
set io_max [expr {0.2 * $period}]

set_input_delay  -clock clk -max $io_max $inputs
set_input_delay  -clock clk -min 0.0     $inputs
set_output_delay -clock clk -max $io_max [all_outputs]
set_output_delay -clock clk -min 0.0     [all_outputs]

# Inputs come from kit buffers, and every output drives the A pin of a
# sky130_fd_sc_hd__buf_2, 1.9 fF at the fast Liberty corner.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_load 0.002 [all_outputs]

# ----------------------------------------------------------------------
# Derate
# ----------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05

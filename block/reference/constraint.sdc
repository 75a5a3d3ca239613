# ----------------------------------------------------------------------------
# constraint.sdc   clock and port delays of counter18_sync
# ----------------------------------------------------------------------------

current_design counter18_sync

# ORFS hands abc the clock period from the first "set clk_period" line of
# this file, so the name must stay clk_period and the value a plain number.
set clk_period 10.0
set port_delay 2.0

create_clock -name clk -period $clk_period [get_ports clk]

set_input_delay  $port_delay -clock clk [all_inputs -no_clocks]
set_output_delay $port_delay -clock clk [all_outputs]

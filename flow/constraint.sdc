source /opt/signoff/sdc.tcl

# the 5 MHz pixel clock, timed at 20 MHz for a margin of four on every path
create_clock -name clk -period 50 [get_ports clk]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# derates
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05

# port budgets
# half the timed period for the comparator's result and the level shifters, and no credit for the
# comparator holding its result well past the edge, so that the flow repairs hold at the ports as well
set outside [at_mean_arrival clk]
set inputs [all_inputs -no_clocks]
set_input_delay {*}$outside -min 0 $inputs
set_input_delay {*}$outside -max 25 $inputs
set_output_delay {*}$outside -min 0 [all_outputs]
set_output_delay {*}$outside -max 25 [all_outputs]

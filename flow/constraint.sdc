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

# the comparator's result is latched by the strobe at 60 ns of the 200 ns pixel and taken at the falling
# edge (100 ns), so its budget is 60/200 of the timed period
set_input_delay {*}$outside -max 15 [get_ports cmp]

# reset is released a quarter pixel after a rising edge, away from the falling edge that clocks the code
set_input_delay {*}$outside -max 12.5 [get_ports rst_n]
set_output_delay {*}$outside -min 0 [all_outputs]
set_output_delay {*}$outside -max 25 [all_outputs]

# the code and the comparator's test window change at the falling edge, half a pixel before the next pixel;
# the level shifters and the bypass gates settle within 11 ns of the 100 ns, so these ports keep 10 of the timed 25 ns
set_output_delay {*}$outside -max 10 [get_ports {code[*] cmp_test}]

# tmctl constraints
set period 1000
set port_delay [expr {0.2 * $period}]

# Define the 1 MHz clock
create_clock -name CLK -period $period [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks CLK]
set_clock_uncertainty -hold 0.05 [get_clocks CLK]

# Drive the inputs and load the output
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 [get_ports SO]
set_max_fanout 16 [current_design]

# Budget the ports against the rising edge
set inputs [get_ports {RST_N TEST PENS SE SI}]
set_input_delay -clock CLK -max $port_delay $inputs
set_input_delay -clock CLK -min 0 $inputs
set_output_delay -clock CLK -max $port_delay [get_ports SO]
set_output_delay -clock CLK -min 0 [get_ports SO]

# PENS also changes after the falling edge, where the first half cycle's register samples it
set_input_delay -clock CLK -clock_fall -add_delay -max $port_delay [get_ports PENS]
set_input_delay -clock CLK -clock_fall -add_delay -min 0 [get_ports PENS]

# Derate cells and nets by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

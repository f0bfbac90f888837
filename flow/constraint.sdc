current_design tune_ctrl

# configuration bus clock, 100 MHz
set clk_period 10.0
create_clock -name bus_clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks bus_clk]

# load and data come from registers of the bus master on the same clock
set_input_delay -max [expr 0.4 * $clk_period] -clock bus_clk [get_ports {load data[*]}]
set_input_delay -min [expr 0.05 * $clk_period] -clock bus_clk [get_ports {load data[*]}]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports {load data[*]}]

# rst_n only resets at once; its release passes the two-stage synchroniser
set_false_path -from [get_ports rst_n]

# code and range_hi are static levels to the analog block's pin buffers
set_output_delay -max [expr 0.2 * $clk_period] -clock bus_clk [all_outputs]
set_output_delay -min 0 -clock bus_clk [all_outputs]
set_load 0.01 [all_outputs]

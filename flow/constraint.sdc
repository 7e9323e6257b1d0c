# kulta_ctrl timing

set period 10.0
create_clock -name clk -period $period [get_ports clk]

# Inputs and outputs
# The code pins, shot and reset come from the DVDD domain's own registers.
set inputs [delete_from_list [all_inputs] [get_ports clk]]
set_input_delay [expr {0.2 * $period}] -clock clk $inputs
set_output_delay [expr {0.2 * $period}] -clock clk [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X $inputs
set_load 0.02 [all_outputs]

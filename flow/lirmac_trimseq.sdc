# CLOCK
# The test clock runs at the comparator's own pace in TEST, one strobe in a
# 5 ns cycle; the macro's CLK is the same pin, so port delays count from the
# clock's source.
set period 5.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.1 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# INPUTS
# DOUT comes from the strobe at CLK falling, half a period in, and is valid
# about 1 ns later at 1.2 V and 27 C, where the trim is searched.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs -no_clocks]
set_input_delay -clock clk -max 3.5 [get_ports dout]
set_input_delay -clock clk -min 2.5 [get_ports dout]
set_input_delay -clock clk -max 1.0 [get_ports {start rst_n}]
set_input_delay -clock clk -min 0.0 [get_ports {start rst_n}]

# OUTPUTS
# TRIM and TEST settle while CLK is high, before the strobe; the code and
# flags go to the tester.
set_load 0.01 [all_outputs]
set_output_delay -clock clk -max [expr {$period / 2.0}] [get_ports {test trim[*]}]
set_output_delay -clock clk -max 1.0 [get_ports {code[*] done saturated}]
set_output_delay -clock clk -min 0.0 [all_outputs]

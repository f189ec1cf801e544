# ip_logic at the fastest clock (CLK = 16 MHz), I/O budgets of a macro inside the chip
current_design ip_logic

# set first: the platform reads ABC's period from this line
set clk_period 62.5
set io_budget [expr {0.2 * $clk_period}]

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# ports
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_input_delay -max $io_budget -clock clk $inputs
set_input_delay -min 0 -clock clk $inputs
set_output_delay -max $io_budget -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]
set_load 0.01 [all_outputs]             ;# pF

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

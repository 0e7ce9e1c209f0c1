current_design sar10_logic

# CLOCK
set clk_period 62.5
set half_period [expr {$clk_period / 2}]
create_clock -name clk -period $clk_period [get_ports clk]

# DRIVERS
# The core buffers clk with a kit buf_4 and rst_n and cmp with kit buf_1 cells.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {rst_n cmp}]

# LOADS
# Each analog-side output drives one kit buffer of the core (4 fF for buf_4, 2.5 fF for buf_1) and a short wire.
set_load 0.006 [get_ports sample]
set_load 0.005 [get_ports {clkc_en dp[*] dn[*]}]
set_load 0.010 [get_ports {code[*] valid}]

# COMPARATOR DECISION
# The comparator evaluates in the low half and decides within 8 ns, and the SR latch and its buffer add
# about 2 ns at the slow corner, so cmp settles 10 ns after the falling edge.
set_input_delay -clock clk -max [expr {$half_period + 10.0}] [get_ports cmp]
# cmp cannot move before the falling edge starts the comparator.
set_input_delay -clock clk -min $half_period [get_ports cmp]

# RESET
# rst_n is released in a low half, at most 15 ns after the falling edge, and never before it.
set_input_delay -clock clk -max [expr {$half_period + 15.0}] [get_ports rst_n]
set_input_delay -clock clk -min $half_period [get_ports rst_n]

# DAC AND SWITCH DRIVES
# Bits out within 1.5 ns leave the DAC 29.9 ns before the comparator clock, whose four kit cells in the core
# add at least 0.18 ns after the falling edge. cdac_settle's deck moved to 29.9 ns still reads 0.030 LSB at ff.
set dac_budget 1.5
set_output_delay -clock clk -max [expr {$clk_period - $dac_budget}] [get_ports {sample dp[*] dn[*]}]
set_output_delay -clock clk -min 0.0 [get_ports {sample dp[*] dn[*]}]

# COMPARATOR CLOCK ENABLE
# clkc_en needs only to reach the core's clock gate before its latch closes at the falling edge, with 1 ns kept for the gate.
set_output_delay -clock clk -max [expr {$half_period + 1.0}] [get_ports clkc_en]
set_output_delay -clock clk -min 0.0 [get_ports clkc_en]

# RESULT
# code and valid go to logic outside the converter, which is given half the period.
set_output_delay -clock clk -max $half_period [get_ports {code[*] valid}]
set_output_delay -clock clk -min 0.0 [get_ports {code[*] valid}]

set period 47.46

# CLOCK
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# COMPARATOR OUTPUTS
# The comparators switch bit_i and bit_q after the rising edge, between 0.33 ns (fast, 100 mV
# overdrive) and 0.86 ns (slow_cold, 0.1 mV overdrive) in the comparator bench's schematic runs.
set comparator_outputs [get_ports {bit_i bit_q}]
set_input_delay -clock clk -min 0.33 $comparator_outputs
set_input_delay -clock clk -max 0.86 $comparator_outputs

# RESET
# rst_n is taken to come from a register on the rising edge of clk, with a fifth of the
# period for its path to this block.
set_input_delay -clock clk -min 0 [get_ports rst_n]
set_input_delay -clock clk -max [expr {0.2 * $period}] [get_ports rst_n]

# OUTPUTS
# The block behind the decimator takes the words and valid on the next rising edge and
# keeps a fifth of the period for its own input logic.
set_output_delay -clock clk -min 0 [all_outputs]
set_output_delay -clock clk -max [expr {0.2 * $period}] [all_outputs]

# DRIVERS AND LOADS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Kremono correction logic: the converter clock CLK at 20 MHz
current_design kremono_correct

set clk_period 50.0
set half_period [expr {$clk_period / 2.0}]
create_clock -name clk -period $clk_period [get_ports clk]

# bits[14:0] = {B1H, B1L, ..., B7H, B7L, B8}: odd stages are captured on the rising edge, even stages and B8 on the falling one
set odd_bits  [get_ports {bits[14] bits[13] bits[10] bits[9] bits[6] bits[5] bits[2] bits[1]}]
set even_bits [get_ports {bits[12] bits[11] bits[8] bits[7] bits[4] bits[3] bits[0]}]

# Odd-stage comparators latch at the falling edge (through clkgen) and have settled 40% of a half period after it.
set_input_delay -clock clk -clock_fall -max [expr {0.4 * $half_period}] $odd_bits
# They reset after the next rising edge, behind clkgen's delay; counting from the edge itself is the earliest change.
set_input_delay -clock clk -min 0.0 -add_delay $odd_bits
# Even-stage comparators and B8 latch at the rising edge and have settled 40% of a half period after it.
set_input_delay -clock clk -max [expr {0.4 * $half_period}] $even_bits
# They reset after the falling edge, behind clkgen's delay; counting from the edge itself is the earliest change.
set_input_delay -clock clk -clock_fall -min 0.0 -add_delay $even_bits

# The reset is released from the converter clock's rising edge, like the bits at most 40% of a half period late.
set_input_delay -clock clk -max [expr {0.4 * $half_period}] [get_ports rst_n]
# It may change right at that edge.
set_input_delay -clock clk -min 0.0 -add_delay [get_ports rst_n]

# The code's reader captures it on the next rising edge and needs 20% of the period for its wiring and setup.
set_output_delay -clock clk -max [expr {0.2 * $clk_period}] [get_ports {code[*] valid}]
# The reader holds on that same rising edge, with no delay of its own to count on.
set_output_delay -clock clk -min 0.0 -add_delay [get_ports {code[*] valid}]

# Drivers and loads: comparator outputs and the clock driven as by a 4x buffer, the reader a 10 fF load.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# 5% on-chip variation on cell and net delays, in repair and in every reported slack
set_timing_derate -early 0.95
set_timing_derate -late 1.05

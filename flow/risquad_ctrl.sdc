# risquad_ctrl timing
current_design risquad_ctrl

# A virtual clock stands for the 100 MHz clock of the microcontroller that
# sets these static pins from its registers. Each side of the decoder gets at
# most 30% of the period. The minimum delays are zero because the register
# can change just after the edge and the analog switches have no hold need.
set period 10.0
create_clock -name mcu_clock -period $period

# Budget the pins
set_input_delay -max [expr {0.3 * $period}] -clock mcu_clock [all_inputs]
set_input_delay -min 0 -clock mcu_clock [all_inputs]
set_output_delay -max [expr {0.3 * $period}] -clock mcu_clock [all_outputs]
set_output_delay -min 0 -clock mcu_clock [all_outputs]

# Derate cells and wires by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

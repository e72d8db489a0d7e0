current_design vga_control

create_clock -name clk -period 25.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# inputs
# rst_n keeps input delays, so the synchroniser's two flops get recovery and
# removal checks against clk; the rest of the logic leaves reset through them.
set inputs [get_ports {gain_code[*] settle_cycles[*] enable rst_n}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_input_delay -clock clk -max 5.0 $inputs
set_input_delay -clock clk -min 0.1 $inputs

# outputs
# en4 drives two units=4 switches in the channel, about 28 fF at tt from an
# operating-point run of vga_switch that is not kept, so 50 fF
# leaves room for the route. pd reaches the power-down switches of every block,
# which are not sized yet, so it is given twice that.
set outputs [get_ports {en1 en2 en4 fast pd}]
set_output_delay -clock clk -max 5.0 $outputs
set_output_delay -clock clk -min 0.0 $outputs
set_load 0.05 [get_ports {en1 en2 en4 fast}]
set_load 0.1 [get_ports pd]

# derates
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

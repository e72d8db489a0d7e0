current_design vga_control

create_clock -name clk -period 25.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# inputs
# rst_n and enable keep input delays, so the flops that they clear get recovery
# and removal checks against clk. rst_n clears only its synchroniser, while
# enable clears the power-down synchroniser, the hold counter and fast.
set inputs [get_ports {gain_code[*] settle_cycles[*] enable rst_n}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_input_delay -clock clk -max 5.0 $inputs
set_input_delay -clock clk -min 0.1 $inputs

# outputs
# The loads are estimates of the gates behind each output, worked as Cox W L
# plus both overlaps from the sizes in circuits/ and the kit's oxide thickness
# and overlap length, about 2.9 fF per um of NMOS and 3.2 fF per um of PMOS at
# 0.13 um. en4 reaches the most, two four-unit switches with 18 um of NMOS and
# 4 um of PMOS (65 fF), and pd about 42 fF. 0.1 pF on every output leaves the
# rest for a route that is not drawn yet.
set outputs [get_ports {en1 en2 en4 fast pd}]
set_output_delay -clock clk -max 5.0 $outputs
set_output_delay -clock clk -min 0.0 $outputs
set_load 0.1 $outputs

# derates
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

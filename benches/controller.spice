.include sg13g2_stdcell.spice

.subckt vga_controller vdd vss clk_src rst_n enable gain0 gain1 en1 en2 en4 fast pd params: settle=40

* clock buffer
xclock clock clk_src vdd vss sg13g2_buf_1

* settle_cycles as constant bits
.param bit7 = {floor(settle / 128)}
.param bit6 = {floor(settle / 64) - 2 * floor(settle / 128)}
.param bit5 = {floor(settle / 32) - 2 * floor(settle / 64)}
.param bit4 = {floor(settle / 16) - 2 * floor(settle / 32)}
.param bit3 = {floor(settle / 8) - 2 * floor(settle / 16)}
.param bit2 = {floor(settle / 4) - 2 * floor(settle / 8)}
.param bit1 = {floor(settle / 2) - 2 * floor(settle / 4)}
.param bit0 = {settle - 2 * floor(settle / 2)}
vbit7 settle7 vss {bit7 * vdd}
vbit6 settle6 vss {bit6 * vdd}
vbit5 settle5 vss {bit5 * vdd}
vbit4 settle4 vss {bit4 * vdd}
vbit3 settle3 vss {bit3 * vdd}
vbit2 settle2 vss {bit2 * vdd}
vbit1 settle1 vss {bit1 * vdd}
vbit0 settle0 vss {bit0 * vdd}

* inputs to logic
* The bridge has one threshold, because a level between two thresholds
* reaches Icarus as x, and 0 to x to 1 is two rising clock edges.
ainputs [clock rst_n gain1 gain0 settle7 settle6 settle5 settle4 settle3 settle2 settle1 settle0 enable]
+ [clock_d rst_n_d gain1_d gain0_d settle7_d settle6_d settle5_d settle4_d settle3_d settle2_d settle1_d settle0_d enable_d]
+ to_logic
.model to_logic adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=10p fall_delay=10p

* controller
* Input bits follow the module's port order, each vector most significant bit first.
acontrol [clock_d rst_n_d gain1_d gain0_d settle7_d settle6_d settle5_d settle4_d settle3_d settle2_d settle1_d settle0_d enable_d]
+ [en1_d en2_d en4_d fast_d pd_d] vga_control
.model vga_control d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/vga_control.vvp"] delay=100p

* outputs to the channel
aoutputs [en1_d en2_d en4_d fast_d pd_d] [en1_raw en2_raw en4_raw fast_raw pd_raw] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2} input_load=1f t_rise=100p t_fall=100p
xen1 en1 en1_raw vdd vss sg13g2_buf_1
xen2 en2 en2_raw vdd vss sg13g2_buf_1
xen4 en4 en4_raw vdd vss sg13g2_buf_1
xfast fast fast_raw vdd vss sg13g2_buf_1
xpd pd pd_raw vdd vss sg13g2_buf_1

.ends vga_controller

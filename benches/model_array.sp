Ladrix model: array capacitances
.include corner.spice
.include operating.spice

* One copy for each lead driven at 1 MHz. The current that the lead's partner
* takes is the capacitance between them.
* x1a to in
vx1a_in x1a_in 0 dc 0.6
vx1a_sum x1a_sum 0 dc {vsum}
vx1a_out x1a_out 0 dc {vout}
vx1a_x1a x1a_x1a 0 dc {vsum} ac 1
vx1a_x1b x1a_x1b 0 dc {vsum}
vx1a_x2 x1a_x2 0 dc {vsum}
vx1a_x4 x1a_x4 0 dc {vsum}
xx1a x1a_in x1a_sum x1a_out x1a_x1a x1a_x1b x1a_x2 x1a_x4 0 vga_array

* x1b to in
vx1b_in x1b_in 0 dc 0.6
vx1b_sum x1b_sum 0 dc {vsum}
vx1b_out x1b_out 0 dc {vout}
vx1b_x1a x1b_x1a 0 dc {vsum}
vx1b_x1b x1b_x1b 0 dc {vsum} ac 1
vx1b_x2 x1b_x2 0 dc {vsum}
vx1b_x4 x1b_x4 0 dc {vsum}
xx1b x1b_in x1b_sum x1b_out x1b_x1a x1b_x1b x1b_x2 x1b_x4 0 vga_array

* x2 to in
vx2_in x2_in 0 dc 0.6
vx2_sum x2_sum 0 dc {vsum}
vx2_out x2_out 0 dc {vout}
vx2_x1a x2_x1a 0 dc {vsum}
vx2_x1b x2_x1b 0 dc {vsum}
vx2_x2 x2_x2 0 dc {vsum} ac 1
vx2_x4 x2_x4 0 dc {vsum}
xx2 x2_in x2_sum x2_out x2_x1a x2_x1b x2_x2 x2_x4 0 vga_array

* x4 to in
vx4_in x4_in 0 dc 0.6
vx4_sum x4_sum 0 dc {vsum}
vx4_out x4_out 0 dc {vout}
vx4_x1a x4_x1a 0 dc {vsum}
vx4_x1b x4_x1b 0 dc {vsum}
vx4_x2 x4_x2 0 dc {vsum}
vx4_x4 x4_x4 0 dc {vsum} ac 1
xx4 x4_in x4_sum x4_out x4_x1a x4_x1b x4_x2 x4_x4 0 vga_array

* in to sum directly
vdirect_in direct_in 0 dc 0.6
vdirect_sum direct_sum 0 dc {vsum} ac 1
vdirect_out direct_out 0 dc {vout}
vdirect_x1a direct_x1a 0 dc {vsum}
vdirect_x1b direct_x1b 0 dc {vsum}
vdirect_x2 direct_x2 0 dc {vsum}
vdirect_x4 direct_x4 0 dc {vsum}
xdirect direct_in direct_sum direct_out direct_x1a direct_x1b direct_x2 direct_x4 0 vga_array

.control
ac lin 1 1meg 1meg
let x1a_c = imag(i(vx1a_in)) / (2 * pi * 1e6)
let x1b_c = imag(i(vx1b_in)) / (2 * pi * 1e6)
let x2_c = imag(i(vx2_in)) / (2 * pi * 1e6)
let x4_c = imag(i(vx4_in)) / (2 * pi * 1e6)
let direct_c = imag(i(vdirect_in)) / (2 * pi * 1e6)
print x1a_c x1b_c x2_c x4_c direct_c
.endc
.end

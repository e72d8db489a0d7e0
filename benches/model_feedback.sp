Ladrix model: feedback block, resistances and body capacitance
.include corner.spice
.include operating.spice

vsupply vdd 0 {vdd}

* Each resistance is the slope between two points either side of the operating
* point, so the fast switch's gate current cancels.
vnormal_up_sum normal_up_sum 0 {vsum}
vnormal_up_out normal_up_out 0 {vout + 0.01}
xnormal_up 0 normal_up_sum normal_up_out 0 vga_feedback
vnormal_down_sum normal_down_sum 0 {vsum}
vnormal_down_out normal_down_out 0 {vout - 0.01}
xnormal_down 0 normal_down_sum normal_down_out 0 vga_feedback
vfast_up_sum fast_up_sum 0 {vsum}
vfast_up_out fast_up_out 0 {vout + 0.01}
xfast_up 0 fast_up_sum fast_up_out vdd vga_feedback
vfast_down_sum fast_down_sum 0 {vsum}
vfast_down_out fast_down_out 0 {vout - 0.01}
xfast_down 0 fast_down_sum fast_down_out vdd vga_feedback

* the summing-node end driven in normal mode, the output end held
vbody_sum body_sum 0 dc {vsum} ac 1
vbody_out body_out 0 dc {vout}
xbody 0 body_sum body_out 0 vga_feedback

.control
op
let normal_r = 0.02 / (i(vnormal_down_out) - i(vnormal_up_out))
let fast_r = 0.02 / (i(vfast_down_out) - i(vfast_up_out))
print normal_r fast_r

* Far below the pieces' own corner every node of rf follows its place along
* it. Far above, the first piece isolates the rest and the end is left alone.
ac lin 1 100 100
let self_low_c = imag(-i(vbody_sum)) / (2 * pi * 100)
let transfer_low_c = imag(-i(vbody_out)) / (2 * pi * 100)
print self_low_c transfer_low_c
ac lin 1 100meg 100meg
let self_high_c = imag(-i(vbody_sum)) / (2 * pi * 1e8)
print self_high_c
.endc
.end

Ladrix model: rf and the fast branch of one feedback block
.include corner.spice
.include operating.spice

vsupply vdd 0 {vdd}

* Each resistance is the slope between two points 10 mv either side of the
* output's dc, so that the fast switch's gate current cancels.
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

* summing-node end driven, output end held, fast open
vdriven_sum driven_sum 0 dc {vsum} ac 1
vdriven_out driven_out 0 dc {vout}
xdriven 0 driven_sum driven_out 0 vga_feedback

.control
save vnormal_up_out#branch vnormal_down_out#branch vfast_up_out#branch vfast_down_out#branch vdriven_sum#branch vdriven_out#branch
op
let rf = 0.02 / (i(vnormal_down_out) - i(vnormal_up_out))
let rf_fast = 0.02 / (i(vfast_down_out) - i(vfast_up_out))
print rf rf_fast

* capacitance at the summing-node end and to the output end, far below the
* whole line's corner and far above a piece's own
ac lin 1 10 10
let sum_low_c = imag(-i(vdriven_sum)) / (2 * pi * 10)
let out_low_c = imag(i(vdriven_out)) / (2 * pi * 10)
print sum_low_c out_low_c
ac lin 1 100meg 100meg
let sum_high_c = imag(-i(vdriven_sum)) / (2 * pi * 100e6)
let out_high_c = imag(i(vdriven_out)) / (2 * pi * 100e6)
print sum_high_c out_high_c
.endc
.end

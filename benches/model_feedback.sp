Ladrix model: feedback block, resistances, body capacitance and tap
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

* normal mode, each end driven in turn with the other held
vfrom_sum_sum from_sum_sum 0 dc {vsum} ac 1
vfrom_sum_out from_sum_out 0 dc {vout}
xfrom_sum 0 from_sum_sum from_sum_out 0 vga_feedback
vfrom_out_sum from_out_sum 0 dc {vsum}
vfrom_out_out from_out_out 0 dc {vout} ac 1
xfrom_out 0 from_out_sum from_out_out 0 vga_feedback

.control
save vnormal_up_out#branch vnormal_down_out#branch vfast_up_out#branch vfast_down_out#branch vfrom_sum_sum#branch vfrom_sum_out#branch vfrom_out_sum#branch vfrom_out_out#branch
op
let normal_r = 0.02 / (i(vnormal_down_out) - i(vnormal_up_out))
let fast_r = 0.02 / (i(vfast_down_out) - i(vfast_up_out))
print normal_r fast_r

* From far below the whole line's corner to far above a piece's own, so that
* both ends of the fit are asymptotes: the currents into the block's two ends.
ac dec 10 100 10meg
let sum_sum = -i(vfrom_sum_sum)
let out_sum = -i(vfrom_sum_out)
let sum_out = -i(vfrom_out_sum)
let out_out = -i(vfrom_out_out)
set wr_singlescale
set wr_vecnames
wrdata feedback.txt real(sum_sum) imag(sum_sum) real(out_sum) imag(out_sum) real(sum_out) imag(sum_out) real(out_out) imag(out_out)
let points = length(frequency)
print points
.endc
.end

Ladrix pd_step: settling after power-down with the input common mode stepped as enable rises, code 3
.include ../circuits/vga_channel.spice
.include controller.spice
.include powerdown_sequence.spice

* quiet input at 0.6 v common mode, 500 ohm a side, rising by step as enable rises
.param step = 0.15
vcommon common 0 pwl(0 0.6 {enable_rise} 0.6 {enable_rise + 1n} {0.6 + step})
rsource_p common inp 500
rsource_n common inn 500

.control
save v(outp) v(outn) v(xdut.sum_p) v(xdut.sum_n) v(enable) v(pd) v(fast)
tran 5n 44u 0 5n
set wr_singlescale
set wr_vecnames
wrdata pd_step.txt v(outp) v(outn) v(xdut.sum_p) v(xdut.sum_n) v(enable) v(pd) v(fast)
.endc
.end

Ladrix recovery: an input common-mode step latches the channel, and a 1 us reset frees it
.include ../circuits/vga_channel.spice
.include controller.spice

vsupply vdd 0 {vdd}
vreference reference 0 0.4
rreference reference vcm 100
ibias vdd ibias 20u

* the mixer turns on at 8 us: both inputs step from 0 to 0.6 v, 500 ohm a side
vsource source 0 pwl(0 0 8u 0 8.1u 0.6)
rsource_p source inp 500
rsource_n source inn 500

cload_p outp 0 1p
cload_n outn 0 1p

* clock, code 3, power-up reset, and a 1 us reset at 10 us
* The clock stops at 18 us, once the hold after the second reset is over, because the
* controller's outputs are static after it and the channel has no other path from the clock.
vclock clock_source 0 pulse(0 {vdd} 0 100p 100p 12.4n 25n 720)
rclock clock_source clk 50
vreset reset_source 0 pwl(0 0 0.2u 0 0.201u {vdd} 10u {vdd} 10.001u 0 11u 0 11.001u {vdd})
rreset reset_source rst_n 1k
vgain gain_source 0 {vdd}
rgain0 gain_source gain0 1k
rgain1 gain_source gain1 1k

xdut vdd 0 inp inn outp outn vcm ibias en1 en2 en4 fast pd vga_channel
xcontrol vdd 0 clk rst_n vdd gain0 gain1 en1 en2 en4 fast pd vga_controller settle=0

* ngspice default tolerance: the clock edges set the step here, and 1e-4 doubles the run time
.option reltol=1e-3

.control
save v(vdd) v(outp) v(outn) v(xdut.sum_p) v(xdut.sum_n)
tran 5n 34u 0 50n

* the state just before the reset, to show what it frees
let summing = (v(xdut.sum_p) + v(xdut.sum_n))/2
let output = (v(outp) + v(outn))/2
meas tran latched_summing_v find summing at=9.9u
meas tran latched_output_v find output at=9.9u

set wr_singlescale
set wr_vecnames
wrdata recovery.txt v(vdd) v(outp) v(outn) v(xdut.sum_p) v(xdut.sum_n)
.endc
.end

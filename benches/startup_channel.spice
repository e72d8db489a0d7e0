* the start-up benches' channel, controller and sources, all from 0 V

* supply, reference and bias ramp together
vsupply vdd 0 pwl(0 0 10u {vdd})
vreference reference 0 pwl(0 0 10u 0.4)
rreference reference vcm 100
ibias vdd ibias pwl(0 0 10u 20u)

* quiet input at 0.6 v common mode, 500 ohm a side
vsource source 0 pwl(0 0 10u 0.6)
rsource_p source inp 500
rsource_n source inn 500

* adc sampling capacitors
cload_p outp 0 1p
cload_n outn 0 1p

* clock, code 0, and reset released 1 us after the supply reaches 90 %
* The clock stops at 19 us, once the power-up hold is over, because the controller's outputs
* are static after it and the channel has no other path from the clock.
vclock clock_source 0 pulse(0 {vdd} 0 100p 100p 12.4n 25n 760)
rclock clock_source clk 50
vreset reset_source 0 pwl(0 0 10u 0 10.001u {vdd})
rreset reset_source rst_n 1k
renable enable_source enable 1k

xdut vdd 0 inp inn outp outn vcm ibias en1 en2 en4 fast pd vga_channel
xcontrol vdd 0 clk rst_n enable 0 0 en1 en2 en4 fast pd vga_controller settle=0

* ngspice default tolerance: the clock edges set the step here, and 1e-4 doubles the run time
.option reltol=1e-3

.control
save v(vdd) v(outp) v(outn) v(xdut.sum_p) v(xdut.sum_n) v(pd)
tran 5n 35u 0 50n uic
set wr_singlescale
set wr_vecnames
wrdata startup.txt v(vdd) v(outp) v(outn) v(xdut.sum_p) v(xdut.sum_n) v(pd)
.endc

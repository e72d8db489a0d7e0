Ladrix function: 1 MHz tone through the channel at every code set by the controller
.include ../circuits/vga_channel.spice
.include controller.spice

* supply, reference and bias
vsupply vdd 0 {vdd}
vreference reference 0 0.4
rreference reference vcm 100
ibias vdd ibias 20u

* 50 mvpp differential at 0.6 v common mode, 500 ohm a side
vsource_p source_p 0 dc 0.6 sin(0.6 12.5m 1meg 0 0 0)
vsource_n source_n 0 dc 0.6 sin(0.6 -12.5m 1meg 0 0 0)
rsource_p source_p inp 500
rsource_n source_n inn 500

* adc sampling capacitors
cload_p outp 0 1p
cload_n outn 0 1p

* clock, reset and code
* The code changes midway between clock edges, after each fit window of
* 10 cycles that starts once the hold has ended. The clock runs through the
* power-up hold and from 0.1 us before each change until its hold is over,
* because the controller's outputs are static in between and the channel has
* no other path from the clock.
vclock_start clock_start 0 pulse(0 {vdd} 0 100p 100p 12.4n 25n 280)
vclock_first clock_first clock_start pulse(0 {vdd} 16.9u 100p 100p 12.4n 25n 52)
vclock_second clock_second clock_first pulse(0 {vdd} 28.4u 100p 100p 12.4n 25n 52)
vclock_third clock_source clock_second pulse(0 {vdd} 39.9u 100p 100p 12.4n 25n 52)
rclock clock_source clk 50
vreset reset_source 0 pwl(0 0 0.2u 0 0.201u {vdd})
rreset reset_source rst_n 1k
vgain0 gain0_source 0 pwl(0 0 17.0125u 0 17.0135u {vdd} 28.5125u {vdd} 28.5135u 0 40.0125u 0 40.0135u {vdd})
rgain0 gain0_source gain0 1k
vgain1 gain1_source 0 pwl(0 0 28.5125u 0 28.5135u {vdd})
rgain1 gain1_source gain1 1k

xdut vdd 0 inp inn outp outn vcm ibias en1 en2 en4 fast pd vga_channel
xcontrol vdd 0 clk rst_n vdd gain0 gain1 en1 en2 en4 fast pd vga_controller settle=40

* ngspice default tolerance: the clock edges set the step here, and 1e-4 doubles the run time
.option reltol=1e-3

.control
save v(inp) v(inn) v(outp) v(outn) v(en1) v(en2) v(en4) v(fast)
tran 5n 51.5u 0 5n
set wr_singlescale
set wr_vecnames
wrdata function.txt v(inp) v(inn) v(outp) v(outn) v(en1) v(en2) v(en4) v(fast)
.endc
.end

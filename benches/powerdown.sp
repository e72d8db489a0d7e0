Ladrix powerdown: supply current in power-down, wake-up, and the 1 MHz gain after it, code 3
.include ../circuits/vga_channel.spice
.include controller.spice

* supplies
* The channel and the reference's output device draw through vmeter, which gives the figure's
* supply current. The controller and the reference's own diode sit on the bench supply before it.
vsupply supply 0 {vdd}
vmeter supply vdd 0
vreference reference 0 0.4
rreference reference vcm 100

* a chip reference that stays on: a kit pmos mirror with its output into ibias
iset mirror 0 20u
xdiode mirror mirror supply supply sg13_lv_pmos w=20u l=2u
xoutput ibias mirror vdd vdd sg13_lv_pmos w=20u l=2u

* 50 mvpp differential tone at 0.6 v common mode, 500 ohm a side, in two bursts
* The first runs from 10 to 22 us and the second from 44 us to the end. A burst ends where an
* opposite sine starts a whole number of cycles later, so the two cancel exactly.
vcommon common 0 0.6
vsteady_p steady_p common sin(0 12.5m 1meg 10u 0 0)
vstop_p stop_p steady_p sin(0 -12.5m 1meg 22u 0 0)
vwake_p wake_p stop_p sin(0 12.5m 1meg 44u 0 0)
vsteady_n steady_n common sin(0 -12.5m 1meg 10u 0 0)
vstop_n stop_n steady_n sin(0 12.5m 1meg 22u 0 0)
vwake_n wake_n stop_n sin(0 -12.5m 1meg 44u 0 0)
rsource_p wake_p inp 500
rsource_n wake_n inn 500

* adc sampling capacitors
cload_p outp 0 1p
cload_n outn 0 1p

* clock, reset, code 3 and enable
* enable falls at 23.0125 us and rises at 36.0125 us, midway between clock edges. The clock runs
* through the power-up hold, around the fall, and from the rise until the wake-up hold is over,
* because the controller's outputs are static in between and the channel has no other path from it.
vclock_start clock_start 0 pulse(0 {vdd} 0 100p 100p 12.4n 25n 280)
vclock_sleep clock_sleep clock_start pulse(0 {vdd} 22.9u 100p 100p 12.4n 25n 12)
vclock_wake clock_source clock_sleep pulse(0 {vdd} 35.9u 100p 100p 12.4n 25n 280)
rclock clock_source clk 50
vreset reset_source 0 pwl(0 0 0.2u 0 0.201u {vdd})
rreset reset_source rst_n 1k
vgain gain_source 0 {vdd}
rgain0 gain_source gain0 1k
rgain1 gain_source gain1 1k
venable enable_source 0 pwl(0 {vdd} 23.0125u {vdd} 23.0135u 0 36.0125u 0 36.0135u {vdd})
renable enable_source enable 1k

xdut vdd 0 inp inn outp outn vcm ibias en1 en2 en4 fast pd vga_channel
xcontrol supply 0 clk rst_n enable gain0 gain1 en1 en2 en4 fast pd vga_controller settle=40

* ngspice default tolerance: the clock edges set the step here, and 1e-4 doubles the run time
.option reltol=1e-3

.control
save v(inp) v(inn) v(outp) v(outn) v(xdut.sum_p) v(xdut.sum_n) v(enable) v(pd) v(fast) i(vmeter) i(vreference)
tran 5n 54.7u 0 5n
set wr_singlescale
set wr_vecnames
wrdata powerdown.txt v(inp) v(inn) v(outp) v(outn) v(xdut.sum_p) v(xdut.sum_n) v(enable) v(pd) v(fast) i(vmeter) i(vreference)
.endc
.end

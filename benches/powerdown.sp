Ladrix powerdown: supply current in power-down, wake-up and the 1 MHz gain after it, code 3
.include ../circuits/vga_channel.spice
.include controller.spice

* the controller's HOLD_CYCLES, which places the tone after the wake-up hold
.param hold_cycles = 160
.param enable_fall = 23.0125u
.param enable_rise = 36.0125u
.param step = 0.15
.param tone_start = {enable_rise + (hold_cycles + 2) * 25n + 1.5u - 12.5n}

* supplies
* The channel and the reference's output device draw through vmeter, which gives the supply
* current. The controllers and the reference's own diode sit on the bench supply before it.
vsupply supply 0 {vdd}
vmeter supply vdd 0
vreference reference 0 0.4
rreference reference vcm 100

* a chip reference that stays on: a kit pmos mirror with its output into ibias
iset mirror 0 20u
xdiode mirror mirror supply supply sg13_lv_pmos w=20u l=2u
xoutput ibias mirror vdd vdd sg13_lv_pmos w=20u l=2u

* 50 mvpp differential tone at 0.6 v common mode, 500 ohm a side
* The steady burst runs from 10 to 22 us, and the wake-up burst starts a fixed time after the
* wake-up hold. A burst ends where an opposite sine starts a whole number of cycles later.
vcommon common 0 0.6
vsteady_p steady_p common sin(0 12.5m 1meg 10u 0 0)
vstop_p stop_p steady_p sin(0 -12.5m 1meg 22u 0 0)
vwake_p wake_p stop_p sin(0 12.5m 1meg {tone_start} 0 0)
vsteady_n steady_n common sin(0 -12.5m 1meg 10u 0 0)
vstop_n stop_n steady_n sin(0 12.5m 1meg 22u 0 0)
vwake_n wake_n stop_n sin(0 -12.5m 1meg {tone_start} 0 0)
rsource_p wake_p inp 500
rsource_n wake_n inn 500

* adc sampling capacitors
cload_p outp 0 1p
cload_n outn 0 1p

* clock, reset, code 3 and enable
* The clock stops 0.1 us before enable falls and restarts 0.1 us before it rises, so pd must
* rise without a clock edge.
vclock_start clock_start 0 pulse(0 {vdd} 0 100p 100p 12.4n 25n 916)
vclock_wake clock_source clock_start pulse(0 {vdd} 35.9u 100p 100p 12.4n 25n 760)
rclock clock_source clk 50
vreset reset_source 0 pwl(0 0 0.2u 0 0.201u {vdd})
rreset reset_source rst_n 1k
vgain gain_source 0 {vdd}
rgain0 gain_source gain0 1k
rgain1 gain_source gain1 1k
venable enable_source 0 pwl(0 {vdd} {enable_fall} {vdd} {enable_fall + 1n} 0 {enable_rise} 0 {enable_rise + 1n} {vdd})
renable enable_source enable 1k

xdut vdd 0 inp inn outp outn vcm ibias en1 en2 en4 fast pd vga_channel
xcontrol supply 0 clk rst_n enable gain0 gain1 en1 en2 en4 fast pd vga_controller settle=40

* step lane: a quiet input whose common mode rises by step as enable rises
* It has its own vcm source and mirror output, and shares the controller, because the
* co-simulation runs one Icarus instance a deck.
vstep_common step_common 0 pwl(0 0.6 {enable_rise} 0.6 {enable_rise + 1n} {0.6 + step})
rstep_p step_common step_inp 500
rstep_n step_common step_inn 500
cstep_p step_outp 0 1p
cstep_n step_outn 0 1p
vstep_reference step_reference 0 0.4
rstep_reference step_reference step_vcm 100
xstep_output step_ibias mirror supply supply sg13_lv_pmos w=20u l=2u
xstep supply 0 step_inp step_inn step_outp step_outn step_vcm step_ibias en1 en2 en4 fast pd vga_channel

* ngspice default tolerance: the clock edges set the step here, and 1e-4 doubles the run time
.option reltol=1e-3

.control
save v(inp) v(inn) v(outp) v(outn) v(xdut.sum_p) v(xdut.sum_n) v(enable) v(pd) v(fast) i(vmeter) i(vreference)
+ v(step_outp) v(step_outn) v(xstep.sum_p) v(xstep.sum_n)
tran 5n 54.7u 0 5n
set wr_singlescale
set wr_vecnames
wrdata powerdown.txt v(inp) v(inn) v(outp) v(outn) v(xdut.sum_p) v(xdut.sum_n) v(enable) v(pd) v(fast) i(vmeter) i(vreference)
+ v(step_outp) v(step_outn) v(xstep.sum_p) v(xstep.sum_n)
.endc
.end

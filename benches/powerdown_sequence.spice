* the power-down benches' supplies, reference, clock, reset, code 3 and enable
.param enable_fall = 23.0125u
.param enable_rise = 36.0125u

* supplies
* The channel and the reference's output device draw through vmeter, which gives the supply
* current. The controller and the reference's own diode sit on the bench supply before it.
vsupply supply 0 {vdd}
vmeter supply vdd 0
vreference reference 0 0.4
rreference reference vcm 100

* a chip reference that stays on: a kit pmos mirror with its output into ibias
iset mirror 0 20u
xdiode mirror mirror supply supply sg13_lv_pmos w=20u l=2u
xoutput ibias mirror vdd vdd sg13_lv_pmos w=20u l=2u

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

* ngspice default tolerance: the clock edges set the step here, and 1e-4 doubles the run time
.option reltol=1e-3

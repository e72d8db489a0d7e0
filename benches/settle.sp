Ladrix settle: 20 mV DC input, code 0 to 3 and back through the controller
.include ../circuits/vga_channel.spice
.include controller.spice

* supply, reference and bias
vsupply vdd 0 {vdd}
vreference reference 0 0.4
rreference reference vcm 100
ibias vdd ibias 20u

* 20 mv differential at 0.6 v common mode, 500 ohm a side
vsource_p source_p 0 0.61
vsource_n source_n 0 0.59
rsource_p source_p inp 500
rsource_n source_n inn 500

* adc sampling capacitors
cload_p outp 0 1p
cload_n outn 0 1p

* clock, reset, and code changes at 7.0125 us and 150.0125 us, midway between clock edges
* The clock runs only until each hold is over (8.25 us and 151.3 us), because the controller's
* outputs are static after it and the channel has no other path from the clock. The channel
* then settles at code 3 with long time steps, and its output at 148 us is the final value of
* the first change in this sample.
vclock_first clock_first 0 pulse(0 {vdd} 0 100p 100p 12.4n 25n 330)
vclock_second clock_source clock_first pulse(0 {vdd} 149.9u 100p 100p 12.4n 25n 56)
rclock clock_source clk 50
vreset reset_source 0 pwl(0 0 0.2u 0 0.201u {vdd})
rreset reset_source rst_n 1k
vgain gain_source 0 pwl(0 0 7.0125u 0 7.0135u {vdd} 150.0125u {vdd} 150.0135u 0)
rgain0 gain_source gain0 1k
rgain1 gain_source gain1 1k

xdut vdd 0 inp inn outp outn vcm ibias en1 en2 en4 fast pd vga_channel
xcontrol vdd 0 clk rst_n vdd gain0 gain1 en1 en2 en4 fast pd vga_controller settle=40

* ngspice default tolerance: the clock edges set the step here, and 1e-4 doubles the run time
.option reltol=1e-3

.control
save v(outp) v(outn)
tran 5n 152.1u 0 50n

* The run starts from the operating point with every controller output low
* (d_cosim starts its outputs at zero), which is code 0 in normal mode: the
* final value of the second change. A separate op is not possible, because
* Icarus cannot be restarted within one ngspice run.
let out = v(outp) - v(outn)
let final_code0 = out[0]
meas tran final_code3 find out at=148u
meas tran earlier_code3 find out at=128u

* errors 2 us after each change
meas tran after_rise find out at=9.0125u
meas tran after_fall find out at=152.0125u
let settle_error_mv = 1000 * abs(after_rise - final_code3)
print settle_error_mv
let settle_error_mv = 1000 * abs(after_fall - final_code0)
print settle_error_mv

* how far the code 3 reference still moved over its last 20 us
let reference_drift_mv = 1000 * abs(final_code3 - earlier_code3)
print reference_drift_mv
.endc
.end

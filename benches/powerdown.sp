Ladrix powerdown: supply current in power-down, wake-up and the 1 MHz gain after it, code 3
.include ../circuits/vga_channel.spice
.include controller.spice
.include powerdown_sequence.spice

* the controller's HOLD_CYCLES, which places the tone after the wake-up hold
.param hold_cycles = 160
.param tone_start = {enable_rise + (hold_cycles + 2) * 25n + 1.5u - 12.5n}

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

.control
save v(inp) v(inn) v(outp) v(outn) v(xdut.sum_p) v(xdut.sum_n) v(enable) v(pd) v(fast) i(vmeter) i(vreference)
tran 5n 54.7u 0 5n
set wr_singlescale
set wr_vecnames
wrdata powerdown.txt v(inp) v(inn) v(outp) v(outn) v(xdut.sum_p) v(xdut.sum_n) v(enable) v(pd) v(fast) i(vmeter) i(vreference)
.endc
.end

Ladrix cm_step: 1 MHz gain at code 3 before and 10 us after an input common-mode step of 0.15 V
.include ../circuits/vga_channel.spice
.param vdd=1.2 step=0.15 direction=1

vsupply vdd 0 {vdd}

* 25 mv peak differential tone on a common mode that steps at 15 us, 500 ohm a side
vcommon common 0 pwl(0 0.6 15u 0.6 15.1u {0.6 + direction*step})
vtone_p source_p common sin(0 12.5m 1Meg 0 0 0)
vtone_n source_n common sin(0 -12.5m 1Meg 0 0 0)
rsource_p source_p inp 500
rsource_n source_n inn 500

vref ref 0 0.4
rref ref vcm 100
ibias vdd ibias 20u
xdut vdd 0 inp inn outp outn vcm ibias vdd vdd vdd 0 0 vga_channel
cload_p outp 0 1p
cload_n outn 0 1p

.control
set wr_singlescale
set wr_vecnames
save source_p source_n outp outn xdut.sum_p xdut.sum_n

* up, then down
tran 5n 35u 0 5n
wrdata cm_step_up.txt v(source_p) v(source_n) v(outp) v(outn)
meas tran summing_up_v find v(xdut.sum_p) at=25u

alterparam direction = -1
reset
tran 5n 35u 0 5n
wrdata cm_step_down.txt v(source_p) v(source_n) v(outp) v(outn)
meas tran summing_down_v find v(xdut.sum_p) at=25u
.endc
.end

Ladrix supply: mean current from vdd and the ibias pin voltage at code 3, zero input
.include ../circuits/vga_channel.spice
.param vdd=1.2

vsupply vdd 0 {vdd}

vsource_cm cm 0 0.6
rsource_p cm inp 500
rsource_n cm inn 500
vref ref 0 0.4
rref ref vcm 100
* the bench current is drawn from the same supply and counted with it
ibias vdd ibias 20u
xdut vdd 0 inp inn outp outn vcm ibias vdd vdd vdd 0 0 vga_channel
cload_p outp 0 1p
cload_n outn 0 1p

.control
save vsupply#branch ibias
tran 10n 2u
meas tran supply_a avg vsupply#branch from=1u to=2u
let supply_ma = -supply_a*1e3
echo supply_ma = $&supply_ma

* the pin's voltage with the bench current in, which the chip reference must leave headroom for
meas tran ibias_pin avg v(ibias) from=1u to=2u
let ibias_pin_v = ibias_pin
echo ibias_pin_v = $&ibias_pin_v
.endc
.end

Ladrix overload: output error left after ten cycles of a 4x overload at code 3
.include ../circuits/vga_channel.spice
.param vdd=1.2

vsupply vdd 0 {vdd}

* 0.8 vpp differential full scale over 18 db is 0.1 vpp in, so 4x is 0.2 v peak
* differential, from 5 us to 15 us on a 0.6 v common mode, 500 ohm a side
vtone_p source_p common sin(0 0.1 1Meg 5u 0 0)
vtone_n source_n common sin(0 -0.1 1Meg 5u 0 0)
vcommon common 0 0.6
* the tone stops on its zero crossing at 15 us
bgate_p gated_p 0 v = 0.6 + (v(source_p) - 0.6) * (time < 15u ? 1 : 0)
bgate_n gated_n 0 v = 0.6 + (v(source_n) - 0.6) * (time < 15u ? 1 : 0)
rsource_p gated_p inp 500
rsource_n gated_n inn 500

vref ref 0 0.4
rref ref vcm 100
ibias vdd ibias 20u
xdut vdd 0 inp inn outp outn vcm ibias vdd vdd vdd 0 0 vga_channel
cload_p outp 0 1p
cload_n outn 0 1p

.control
set wr_singlescale
set wr_vecnames
save outp outn gated_p gated_n
tran 5n 25.1u 0 5n
let output = v(outp) - v(outn)
meas tran before find output at=4.9u
meas tran after2 find output at=17u
meas tran after5 find output at=20u
meas tran after10 find output at=25u
let error2 = abs(after2 - before)*1e3
let error5 = abs(after5 - before)*1e3
let error10 = abs(after10 - before)*1e3
echo overload_error_2us_mv = $&error2
echo overload_error_5us_mv = $&error5
echo overload_error_10us_mv = $&error10
wrdata overload.txt v(gated_p) v(gated_n) v(outp) v(outn)
.endc
.end

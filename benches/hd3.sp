Ladrix hd3: third harmonic at 1 MHz, 18 dB, 0.8 Vpp differential out
.include ../circuits/vga_channel.spice
.param vdd=1.2
* 25.2 mv a side is 0.4 v peak differential out at 17.96 db
.param amplitude=25.2m

vsupply vdd 0 {vdd}

vsource_p sp 0 dc 0.6 sin(0.6 {amplitude} 1Meg 0 0 0)
vsource_n sn 0 dc 0.6 sin(0.6 {-amplitude} 1Meg 0 0 0)
rsource_p sp inp 500
rsource_n sn inn 500

vref ref 0 0.4
rref ref vcm 100
ibias vdd ibias 20u
xdut vdd 0 inp inn outp outn vcm ibias vdd vdd vdd 0 0 vga_channel
cload_p outp 0 1p
cload_n outn 0 1p

.control
save outp outn
tran 1n 12u 0 1n
let out = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata hd3.txt out
.endc
.end

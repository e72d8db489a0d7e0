Ladrix hd3: third harmonic at 1 MHz, 18 dB, 0.8 Vpp differential out
.include ../circuits/vga_channel.spice
.param vdd=1.2
* the drive is set per corner from the 1 mhz gain, for 0.4 v peak differential out
.param amplitude=25.2m vcm_level=0.4

vsupply vdd 0 {vdd}

vsource_p sp 0 dc 0.6 ac 0.5 sin(0.6 {amplitude} 1Meg 0 0 0)
vsource_n sn 0 dc 0.6 ac -0.5 sin(0.6 {-amplitude} 1Meg 0 0 0)
rsource_p sp inp 500
rsource_n sn inn 500

vref ref 0 {vcm_level}
rref ref vcm 100
ibias vdd ibias 20u
xdut vdd 0 inp inn outp outn vcm ibias vdd vdd vdd 0 0 vga_channel
cload_p outp 0 1p
cload_n outn 0 1p

.control
save outp outn

* drive for 0.8 vpp differential out
ac lin 1 1Meg 1Meg
let gain = mag(v(outp) - v(outn))
let drive = 0.2 / gain
let drive_mv = 1000 * drive
echo drive_mv = $&drive_mv
alter @vsource_p[sin] = [ 0.6 $&drive 1Meg 0 0 0 ]
let negative = -drive
alter @vsource_n[sin] = [ 0.6 $&negative 1Meg 0 0 0 ]

tran 1n 12u 0 1n
let out = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata hd3.txt out
.endc
.end

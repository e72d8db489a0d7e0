Ladrix noise: input-referred noise at 18 dB, 100 kHz to 10 MHz
.include ../circuits/vga_channel.spice
.param vdd=1.2

vsupply vdd 0 {vdd}

* differential source: one ac source between the two legs, both legs at 0.6 v
vsource_cm cm 0 0.6
vsource_p sp cm dc 0 ac 1
rsource_p sp inp 500 noisy=0
rsource_n cm inn 500 noisy=0

vref ref 0 0.4
rref ref vcm 100 noisy=0
ibias vdd ibias 20u
xdut vdd 0 inp inn outp outn vcm ibias vdd vdd vdd 0 0 vga_channel
cload_p outp 0 1p
cload_n outn 0 1p

.control
noise v(outp, outn) vsource_p dec 50 100k 10Meg
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise.txt inoise_spectrum
setplot noise2
let noise_uv = inoise_total*1e6
echo input_noise_uv = $&noise_uv
let output_uv = onoise_total*1e6
echo output_noise_uv = $&output_uv
.endc
.end

Ladrix model: ota open loop in its channel load
.include corner.spice
.include parts.spice
.include operating.spice

vsupply vdd 0 {vdd}
iref vdd ibias 20u
vref ref 0 0.4
rref ref vcm 100
vsource source 0 0.6
rsource_p source inp 500
rsource_n source inn 500
cload_p outp 0 1p
cload_n outn 0 1p

* code 0: the segments' leads add under 1 fF to the output load at any code
xdut vdd 0 inp inn outp outn vcm ibias 0 0 0 0 0 ota_inp ota_inn sum_p sum_n channel_open

* the summing nodes driven, their dc left to rf
vdrive_p drive_p 0 dc 0 ac 0.5
vdrive_n drive_n 0 dc 0 ac -0.5
ccouple_p drive_p sum_p 1
ccouple_n drive_n sum_n 1
vprobe_p sum_p ota_inp 0
vprobe_n sum_n ota_inn 0

.control
save sum_p sum_n outp outn vprobe_p#branch vprobe_n#branch
set wr_singlescale
set wr_vecnames
op
let sum_p_v = v(sum_p)
let sum_n_v = v(sum_n)
let outp_v = v(outp)
let outn_v = v(outn)
print sum_p_v sum_n_v outp_v outn_v
ac dec 40 10 10g
let gain = (v(outp) - v(outn)) / (v(sum_p) - v(sum_n))
let admittance = (i(vprobe_p) - i(vprobe_n)) / (v(sum_p) - v(sum_n))
let gain_re = real(gain)
let gain_im = imag(gain)
let admittance_re = real(admittance)
let admittance_im = imag(admittance)
wrdata ota.txt gain_re gain_im admittance_re admittance_im
.endc
.end

Ladrix model: ota open loop with its channel load
.include corner.spice

vsupply vdd 0 {vdd}
ibias vdd ibias 20u
vref ref 0 0.4
rref ref vcm 100
vsource source 0 0.6

xbias vdd 0 ibias pbias 0 vga_bias
xota vdd 0 ota_p ota_n outp outn cmfb pbias 0 vga_ota
xcmfb vdd 0 outp outn vcm cmfb pbias 0 vga_cmfb

* each output loaded by its array's cf and its feedback block, as in the channel
xarray_p source sum_p outn vcm vcm vcm vcm 0 vga_array
xarray_n source sum_n outp vcm vcm vcm vcm 0 vga_array
xfeedback_p 0 sum_p outn 0 vga_feedback
xfeedback_n 0 sum_n outp 0 vga_feedback
cload_p outp 0 1p
cload_n outn 0 1p

* summing nodes driven through 1 F, their dc set by rf
vdrive_p drive_p 0 dc 0 ac 0.5
vdrive_n drive_n 0 dc 0 ac -0.5
ccouple_p drive_p sum_p 1
ccouple_n drive_n sum_n 1
vprobe_p sum_p ota_p 0
vprobe_n sum_n ota_n 0

.control
save sum_p sum_n outp outn vprobe_p#branch vprobe_n#branch
op
let sum_v = (v(sum_p) + v(sum_n)) / 2
let out_v = (v(outp) + v(outn)) / 2
let offset_v = v(outp) - v(outn)
print sum_v out_v offset_v

ac dec 40 1 1g
let gain = (v(outp) - v(outn)) / (v(sum_p) - v(sum_n))
let magnitude = mag(gain)
let phase = 180 / pi * cph(gain)
let input = imag((i(vprobe_p) - i(vprobe_n)) / (v(sum_p) - v(sum_n))) / (2 * pi * frequency)
meas ac gain_dc find magnitude at=1
meas ac gain_1mhz find magnitude at=1e6
meas ac input_c find input at=1e6
* where the gain is 9, amid the loop's crossovers, for the second pole
meas ac gain9_hz when magnitude=9 fall=1
meas ac gain9_phase_deg find phase at=gain9_hz
.endc
.end

Ladrix ac: gain steps, bandwidth and high-pass corner at the four codes
.include ../circuits/vga_channel.spice
.param vdd=1.2

vsupply vdd 0 {vdd}

* one channel a code, each with its own source, load, reference and bias
.subckt ac_lane vdd en1 en2 en4 outp outn
vsource_cm cm 0 0.6
vsource_p sp cm dc 0 ac 0.5
vsource_n sn cm dc 0 ac -0.5
rsource_p sp inp 500
rsource_n sn inn 500
vref ref 0 0.4
rref ref vcm 100
ibias vdd ibias 20u
xdut vdd 0 inp inn outp outn vcm ibias en1 en2 en4 0 0 vga_channel
cload_p outp 0 1p
cload_n outn 0 1p
.ends

xlane0 vdd 0 0 0 out0p out0n ac_lane
xlane1 vdd vdd 0 0 out1p out1n ac_lane
xlane2 vdd vdd vdd 0 out2p out2n ac_lane
xlane3 vdd vdd vdd vdd out3p out3n ac_lane

.control
save out0p out0n out1p out1n out2p out2n out3p out3n
ac dec 40 1k 1G
let gain0 = vdb(out0p, out0n)
let gain1 = vdb(out1p, out1n)
let gain2 = vdb(out2p, out2n)
let gain3 = vdb(out3p, out3n)
set wr_singlescale
set wr_vecnames
wrdata ac.txt gain0 gain1 gain2 gain3

* gain at 1 mhz
meas ac g0 find gain0 at=1e6
meas ac g1 find gain1 at=1e6
meas ac g2 find gain2 at=1e6
meas ac g3 find gain3 at=1e6

* -3 db points either side of 1 mhz
meas ac high0 when gain0=g0-3 fall=1 from=1e6
meas ac high1 when gain1=g1-3 fall=1 from=1e6
meas ac high2 when gain2=g2-3 fall=1 from=1e6
meas ac high3 when gain3=g3-3 fall=1 from=1e6
meas ac low0 when gain0=g0-3 rise=last to=1e6
meas ac low1 when gain1=g1-3 rise=last to=1e6
meas ac low2 when gain2=g2-3 rise=last to=1e6
meas ac low3 when gain3=g3-3 rise=last to=1e6

let step1 = g1 - g0
let step2 = g2 - g1
let step3 = g3 - g2
echo gain_step_db = $&step1
echo gain_step_db = $&step2
echo gain_step_db = $&step3
foreach code 0 1 2 3
  let bandwidth = high{$code}/1e6
  let highpass = low{$code}/1e3
  echo bandwidth_mhz = $&bandwidth
  echo highpass_khz = $&highpass
end
foreach code 0 1 2 3
  let gain = g{$code}
  echo gain_db = $&gain
end

* high-pass peak and in-band flatness
* The peak is the largest gain below 1 mhz over the 1 mhz gain, and reads zero when
* the 1 mhz point itself is highest. Flatness is the spread of the gain from the
* lowest to the highest 802.11a subcarrier.
foreach code 0 1 2 3
  meas ac top{$code} max gain{$code} from=1e3 to=1e6
  meas ac band_top{$code} max gain{$code} from=312.5e3 to=8.125e6
  meas ac band_bottom{$code} min gain{$code} from=312.5e3 to=8.125e6
  let peak = top{$code} - g{$code}
  let peak = (peak + abs(peak)) / 2
  let flatness = band_top{$code} - band_bottom{$code}
  echo peak_db = $&peak
  echo flatness_db = $&flatness
end
.endc
.end

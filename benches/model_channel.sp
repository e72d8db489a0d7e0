Ladrix model: transistor channel at every code, normal and with fast held high
.include corner.spice
.include ../circuits/vga_channel.spice

vsupply vdd 0 {vdd}

* the ac bench's source, load, reference and bias, with fast as a pin
.subckt lane vdd en1 en2 en4 fast outp outn
vsource_cm cm 0 0.6
vsource_p sp cm dc 0 ac 0.5
vsource_n sn cm dc 0 ac -0.5
rsource_p sp inp 500
rsource_n sn inn 500
vref ref 0 0.4
rref ref vcm 100
ibias vdd ibias 20u
xdut vdd 0 inp inn outp outn vcm ibias en1 en2 en4 fast 0 vga_channel
cload_p outp 0 1p
cload_n outn 0 1p
.ends

xnormal0 vdd 0 0 0 0 normal0p normal0n lane
xnormal1 vdd vdd 0 0 0 normal1p normal1n lane
xnormal2 vdd vdd vdd 0 0 normal2p normal2n lane
xnormal3 vdd vdd vdd vdd 0 normal3p normal3n lane
xfast0 vdd 0 0 0 vdd fast0p fast0n lane
xfast1 vdd vdd 0 0 vdd fast1p fast1n lane
xfast2 vdd vdd vdd 0 vdd fast2p fast2n lane
xfast3 vdd vdd vdd vdd vdd fast3p fast3n lane

.control
save normal0p normal0n normal1p normal1n normal2p normal2n normal3p normal3n fast0p fast0n fast1p fast1n fast2p fast2n fast3p fast3n
ac dec 40 100 1g
foreach code 0 1 2 3
  let normal = v(normal{$code}p) - v(normal{$code}n)
  let gain = db(normal)
  let phase = 180 / pi * cph(normal)
  let fast = db(v(fast{$code}p) - v(fast{$code}n))
  meas ac gain_1mhz find gain at=1e6
  meas ac phase_1mhz find phase at=1e6
  let level = gain_1mhz - 3

  * bandwidth and the normal corner 3 db under the 1 mhz gain, and the fast
  * corner where the fast response rises through the same level below its peak
  meas ac bandwidth when gain=level fall=1 from=1e6
  meas ac highpass when gain=level rise=last to=1e6
  meas ac peak max_at fast
  meas ac highpass_fast when fast=level rise=last to=peak

  let bandwidth_mhz = bandwidth / 1e6
  let highpass_khz = highpass / 1e3
  let highpass_fast_khz = highpass_fast / 1e3
  echo channel_gain_db = $&gain_1mhz
  echo channel_phase_deg = $&phase_1mhz
  echo channel_bandwidth_mhz = $&bandwidth_mhz
  echo channel_highpass_khz = $&highpass_khz
  echo channel_highpass_fast_khz = $&highpass_fast_khz

  * a failed meas keeps its last value, so none may reach the next code
  unlet gain_1mhz phase_1mhz bandwidth highpass peak highpass_fast
end
.endc
.end

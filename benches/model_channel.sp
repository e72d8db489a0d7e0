Ladrix model: transistor channel at every code in both modes
.include corner.spice
.include parts.spice
.include operating.spice

vsupply vdd 0 {vdd}

* the ac bench's own lane, and the same lane with fast held high
xnormal0 vdd 0 0 0 normal0p normal0n ac_lane
xnormal1 vdd vdd 0 0 normal1p normal1n ac_lane
xnormal2 vdd vdd vdd 0 normal2p normal2n ac_lane
xnormal3 vdd vdd vdd vdd normal3p normal3n ac_lane
xfast0 vdd 0 0 0 fast0p fast0n ac_lane_fast
xfast1 vdd vdd 0 0 fast1p fast1n ac_lane_fast
xfast2 vdd vdd vdd 0 fast2p fast2n ac_lane_fast
xfast3 vdd vdd vdd vdd fast3p fast3n ac_lane_fast

.control
save normal0p normal0n normal1p normal1n normal2p normal2n normal3p normal3n fast0p fast0n fast1p fast1n fast2p fast2n fast3p fast3n
ac dec 40 100 1g
let normal0 = v(normal0p) - v(normal0n)
let normal1 = v(normal1p) - v(normal1n)
let normal2 = v(normal2p) - v(normal2n)
let normal3 = v(normal3p) - v(normal3n)
let fast0 = v(fast0p) - v(fast0n)
let fast1 = v(fast1p) - v(fast1n)
let fast2 = v(fast2p) - v(fast2n)
let fast3 = v(fast3p) - v(fast3n)
set wr_singlescale
set wr_vecnames
wrdata channel.txt real(normal0) imag(normal0) real(normal1) imag(normal1) real(normal2) imag(normal2) real(normal3) imag(normal3) real(fast0) imag(fast0) real(fast1) imag(fast1) real(fast2) imag(fast2) real(fast3) imag(fast3)
let points = length(frequency)
print points
.endc
.end

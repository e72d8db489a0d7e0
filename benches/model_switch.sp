Ladrix model: segment switch unit, connect and park devices on
.include corner.spice
.include operating.spice

vsupply vdd 0 {vdd}
vcm vcm 0 0.4

* the top plate driven at 1 MHz with the summing node and vcm held
vconnect_x connect_x 0 dc {vsum} ac 1
vconnect_sum connect_sum 0 dc {vsum}
xconnect vdd 0 vdd connect_x connect_sum vcm vga_switch units=1

vpark_x park_x 0 dc 0.4 ac 1
vpark_sum park_sum 0 dc {vsum}
xpark vdd 0 0 park_x park_sum vcm vga_switch units=1

.control
ac lin 1 1meg 1meg
let connect_r = 1 / real(-i(vconnect_x))
let park_r = 1 / real(-i(vpark_x))
print connect_r park_r
.endc
.end

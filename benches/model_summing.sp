Ladrix model: summing and input nodes of one side's array and switches
.include corner.spice
.include operating.spice

vsupply vdd 0 {vdd}
vcm vcm 0 0.4

.subckt side in sum out vdd vcm en1 en2 en4
xarray in sum out x1a x1b x2 x4 0 vga_array
xswitch_1a vdd 0 vdd x1a sum vcm vga_switch units=1
xswitch_1b vdd 0 en1 x1b sum vcm vga_switch units=1
xswitch_2 vdd 0 en2 x2 sum vcm vga_switch units=2
xswitch_4 vdd 0 en4 x4 sum vcm vga_switch units=4
.ends

* The summing node is driven at 1 MHz. What the input and the output return is
* its coupling to them, and the rest is its capacitance to every other node.
vsum0 sum0 0 dc {vsum} ac 1
vin0 in0 0 dc 0.6
vout0 out0 0 dc {vout}
xsum0 in0 sum0 out0 vdd vcm 0 0 0 side
vsum1 sum1 0 dc {vsum} ac 1
vin1 in1 0 dc 0.6
vout1 out1 0 dc {vout}
xsum1 in1 sum1 out1 vdd vcm vdd 0 0 side
vsum2 sum2 0 dc {vsum} ac 1
vin2 in2 0 dc 0.6
vout2 out2 0 dc {vout}
xsum2 in2 sum2 out2 vdd vcm vdd vdd 0 side
vsum3 sum3 0 dc {vsum} ac 1
vin3 in3 0 dc 0.6
vout3 out3 0 dc {vout}
xsum3 in3 sum3 out3 vdd vcm vdd vdd vdd side

* the input node driven, at code 0 and code 3
vinput_sum0 input_sum0 0 dc {vsum}
vinput_in0 input_in0 0 dc 0.6 ac 1
vinput_out0 input_out0 0 dc {vout}
xinput0 input_in0 input_sum0 input_out0 vdd vcm 0 0 0 side
vinput_sum3 input_sum3 0 dc {vsum}
vinput_in3 input_in3 0 dc 0.6 ac 1
vinput_out3 input_out3 0 dc {vout}
xinput3 input_in3 input_sum3 input_out3 vdd vcm vdd vdd vdd side

.control
ac lin 1 1meg 1meg
foreach code 0 1 2 3
  let other_c = imag(-i(vsum{$code}) - i(vin{$code}) - i(vout{$code})) / (2 * pi * 1e6)
  let out_c = imag(i(vout{$code})) / (2 * pi * 1e6)
  print other_c out_c
end
let input_c = imag(-i(vinput_in0)) / (2 * pi * 1e6)
print input_c
let input_c = imag(-i(vinput_in3)) / (2 * pi * 1e6)
print input_c
.endc
.end

Ladrix model: summing node and input node with every block on them
.include corner.spice
.include parts.spice
.include operating.spice

vsupply vdd 0 {vdd}
vcm vcm 0 0.4

* The summing node is driven at 1 MHz. What the input and the output return is
* its coupling to them, and the rest is its capacitance to every other node.
vsum0 sum0 0 dc {vsum} ac 1
vin0 in0 0 dc 0.6
vout0 out0 0 dc {vout}
xside0 in0 sum0 out0 vdd 0 vcm 0 0 0 0 side

vsum1 sum1 0 dc {vsum} ac 1
vin1 in1 0 dc 0.6
vout1 out1 0 dc {vout}
xside1 in1 sum1 out1 vdd 0 vcm vdd 0 0 0 side

vsum2 sum2 0 dc {vsum} ac 1
vin2 in2 0 dc 0.6
vout2 out2 0 dc {vout}
xside2 in2 sum2 out2 vdd 0 vcm vdd vdd 0 0 side

vsum3 sum3 0 dc {vsum} ac 1
vin3 in3 0 dc 0.6
vout3 out3 0 dc {vout}
xside3 in3 sum3 out3 vdd 0 vcm vdd vdd vdd 0 side

* the input node driven, at code 0 and code 3
vinput_sum0 input_sum0 0 dc {vsum}
vinput_in0 input_in0 0 dc 0.6 ac 1
vinput_out0 input_out0 0 dc {vout}
xinput0 input_in0 input_sum0 input_out0 vdd 0 vcm 0 0 0 0 side

vinput_sum3 input_sum3 0 dc {vsum}
vinput_in3 input_in3 0 dc 0.6 ac 1
vinput_out3 input_out3 0 dc {vout}
xinput3 input_in3 input_sum3 input_out3 vdd 0 vcm vdd vdd vdd 0 side

.control
ac lin 1 1meg 1meg
let other0_c = imag(-i(vsum0) - i(vin0) - i(vout0)) / (2 * pi * 1e6)
let other1_c = imag(-i(vsum1) - i(vin1) - i(vout1)) / (2 * pi * 1e6)
let other2_c = imag(-i(vsum2) - i(vin2) - i(vout2)) / (2 * pi * 1e6)
let other3_c = imag(-i(vsum3) - i(vin3) - i(vout3)) / (2 * pi * 1e6)
let feedback0_c = imag(i(vout0)) / (2 * pi * 1e6)
let feedback1_c = imag(i(vout1)) / (2 * pi * 1e6)
let feedback2_c = imag(i(vout2)) / (2 * pi * 1e6)
let feedback3_c = imag(i(vout3)) / (2 * pi * 1e6)
let input0_c = imag(-i(vinput_in0)) / (2 * pi * 1e6)
let input3_c = imag(-i(vinput_in3)) / (2 * pi * 1e6)
print other0_c other1_c other2_c other3_c feedback0_c feedback1_c feedback2_c feedback3_c input0_c input3_c
.endc
.end

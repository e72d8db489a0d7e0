.subckt vga_switch vdd vss en x sum vcm units=1
* minimum length and 2u a unit: gate tunnelling grows with area and all of it flows through rf.
* its mismatch between the two sides sets the dc step after a code change, 0.09 na a unit at fast_hot.
* 2.9 kohm a unit at slow_cold, 0.13 v overdrive, puts each unit's pole near 110 mhz
xconnect x en sum vss sg13_lv_nmos w={2u*units} l=0.13u ng={units}
* park only holds the plate at vcm
xpark x enb vcm vss sg13_lv_nmos w={1u*units} l=0.13u ng={units}
xinvn enb en vss vss sg13_lv_nmos w=1u l=0.13u
xinvp enb en vdd vdd sg13_lv_pmos w=2u l=0.13u
.ends

.subckt vga_bias vdd vss ibias pbias

* bench current in
* l 2u for matching in the 1:1 mirror
xinput ibias ibias vss vss sg13_lv_nmos w=4u l=2u ng=2
xmirror pbias ibias vss vss sg13_lv_nmos w=4u l=2u ng=2

* pmos reference
* four units of 16u/0.5u at 5 ua: every pbias source in the ota and cmfb is built from this unit
* w/l 32 a unit holds vdsat to 0.098 v at slow_cold, the tails' headroom budget
xreference pbias pbias vdd vdd sg13_lv_pmos w=64u l=0.5u ng=8
xdecouple pbias vdd cap_cmim w=30u l=30u

* estimated wire loads until layout
cwire_pbias pbias vss 100f

.ends vga_bias

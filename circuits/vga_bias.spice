.subckt vga_bias vdd vss ibias pbias pd

* power-down inverter
* minimum size: its load, mostly the pass nmos's gate, only has to switch within the hold
xinvert_n pd_b pd vss vss sg13_lv_nmos w=0.5u l=0.13u
xinvert_p pd_b pd vdd vdd sg13_lv_pmos w=1u l=0.13u

* bench current in
* The pin reaches the mirror through a transmission gate that opens in power-down, so that a chip
* reference left on is not sunk. At slow_cold the mirror gate (reference) sits at 0.52 v. It is the
* pass nmos's source, so that device sees only 0.56 v from gate to source, and its width sets how far
* the pin sits above the mirror gate.
* both in 4u fingers
* nmos 64u: the pin at 0.54 v at slow_cold, against 0.65 v with 4u
* pmos 8u: carries little once the nmos is wide (32u lowers the pin by under 1 mv), and loads pd
xpass_n ibias pd_b reference vss sg13_lv_nmos w=64u l=0.13u ng=16
xpass_p ibias pd reference vdd sg13_lv_pmos w=8u l=0.13u ng=2
* l 2u for matching in the 1:1 mirror
xinput reference reference vss vss sg13_lv_nmos w=4u l=2u ng=2
xmirror pbias reference vss vss sg13_lv_nmos w=4u l=2u ng=2

* pmos reference
* four units of 16u/0.5u at 5 ua: every pbias source in the ota and cmfb is built from this unit
* w/l 32 a unit holds vdsat to 0.098 v at slow_cold, the tails' headroom budget
xreference pbias pbias vdd vdd sg13_lv_pmos w=64u l=0.5u ng=8
xdecouple pbias vdd cap_cmim w=30u l=30u

* power-down pulls
* the mirror gate low, and pbias to vdd so that every pmos source is off, both minimum size
xrest reference pd vss vss sg13_lv_nmos w=0.5u l=0.13u
xrelease pbias pd_b vdd vdd sg13_lv_pmos w=1u l=0.13u

* estimated wire loads until layout
cwire_pbias pbias vss 100f

.ends vga_bias

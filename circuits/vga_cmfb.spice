.subckt vga_cmfb vdd vss outp outn vcm cmfb pbias pd

* output sense
* 200 kohm a side loads the outputs lightly; 0.22 pf keeps the sense node fast against the pair gate
xsense_p outp sense vss rhigh w=0.5u l=68u
xsense_n outn sense vss rhigh w=0.5u l=68u
xbypass_p sense outp cap_cmim w=12u l=12u
xbypass_n sense outn cap_cmim w=12u l=12u

* degenerated pmos pair
* Each side has its own tail and the sources are joined by one resistor, which carries no current
* at balance, so the degeneration costs no headroom. It cuts the loop's transconductance by about 3.
* 10 mirror units, 50 ua a side, with the ota tail's vdsat of 0.098 v at slow_cold
xtail_s source_s pbias vdd vdd sg13_lv_pmos w=160u l=0.5u ng=20
xtail_r source_r pbias vdd vdd sg13_lv_pmos w=160u l=0.5u ng=20
xdegen source_s source_r vss rppd w=0.5u l=20u
* w/l 200 at 50 ua: the input pair's headroom with gates at 0.4 v
xpair_s cmfb sense source_s source_s sg13_lv_pmos w=100u l=0.5u ng=10
xpair_r dump vcm source_r source_r sg13_lv_pmos w=100u l=0.5u ng=10

* diode loads
* the ota loads are 3.8 times wider, so 52 ua here sets the pair's 200 ua there
xdiode_s cmfb cmfb vss vss sg13_lv_nmos w=10.5u l=1u ng=2
xdiode_r dump dump vss vss sg13_lv_nmos w=10.5u l=1u ng=2

* power-down
* cmfb low turns the ota's first-stage loads off
xoff_cmfb cmfb pd vss vss sg13_lv_nmos w=0.5u l=0.13u
* outputs held on vcm, 1u keeps them within 1 mv of it against the output sources' leakage at fast_hot
xhold_p outp pd vcm vss sg13_lv_nmos w=1u l=0.13u
xhold_n outn pd vcm vss sg13_lv_nmos w=1u l=0.13u

.ends vga_cmfb

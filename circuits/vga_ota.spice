.subckt vga_ota vdd vss inp inn outp outn cmfb pbias pd

* tail and input pair
* tail: 80 mirror units of 5 ua, vdsat 0.098 v against 0.18 v vsd at slow_cold
xtail tail pbias vdd vdd sg13_lv_pmos w=1280u l=0.5u ng=160
* w/l 800 holds |vgs| to 0.49 v at slow_cold; gm/id 22 there, 14.5 at slow_hot
xinput_p mid_p inp tail tail sg13_lv_pmos w=400u l=0.5u ng=40
xinput_n mid_n inn tail tail sg13_lv_pmos w=400u l=0.5u ng=40

* miller neutralization
* Each dummy is held off on the opposite first-stage output, and its two overlaps at half the
* pair width cancel the pair's gate-drain charge. Without them the summing node carries about
* 4 pf more at 1 mhz and the closed-loop gain drops by up to 0.35 db.
xneutral_p mid_n inp mid_n tail sg13_lv_pmos w=200u l=0.13u ng=40
xneutral_n mid_p inn mid_p tail sg13_lv_pmos w=200u l=0.13u ng=40

* first-stage loads
* 3.8 times the cmfb diode, still saturated with 0.37 v across it at fast_hot
xload_p mid_p cmfb vss vss sg13_lv_nmos w=40u l=1u ng=8
xload_n mid_n cmfb vss vss sg13_lv_nmos w=40u l=1u ng=8
* 1/30 of the output nmos: cancels two thirds of the first-stage output conductance
xcross_p mid_p mid_n vss vss sg13_lv_nmos w=1u l=0.15u
xcross_n mid_n mid_p vss vss sg13_lv_nmos w=1u l=0.15u

* tail catch
* Off while the pair conducts. When the summing nodes rise past pbias and the pair runs out of
* headroom, these take the tail current into both first-stage outputs, so the output stage and
* the common-mode loop keep working and the outputs cannot latch at vdd.
* 20 mirror units a side, half the tail in the two, sized with it so that the recovery row holds
xcatch_p mid_p pbias tail vdd sg13_lv_pmos w=320u l=0.5u ng=40
xcatch_n mid_n pbias tail vdd sg13_lv_pmos w=320u l=0.5u ng=40

* second stage
* gm 2.6 ms at 200 ua at slow_hot; l 0.15u keeps vgs, and so the loads' vds, at 0.3 v or more
xdrive_p outp mid_p vss vss sg13_lv_nmos w=30u l=0.15u ng=6
xdrive_n outn mid_n vss vss sg13_lv_nmos w=30u l=0.15u ng=6
* 40 mirror units, 200 ua a side; 0.48 v of vsd left at a 0.6 v output peak
xsource_p outp pbias vdd vdd sg13_lv_pmos w=640u l=0.5u ng=80
xsource_n outn pbias vdd vdd sg13_lv_pmos w=640u l=0.5u ng=80

* miller compensation
* 590 ohm, about 1/gm2; 1.5 pf gives 210 mhz unity gain at slow_hot with the channel loads
xzero_p mid_p comp_p vss rppd w=1u l=2u
xzero_n mid_n comp_n vss rppd w=1u l=2u
xmiller_p comp_p outp cap_cmim w=31.6u l=31.6u
xmiller_n comp_n outn cap_cmim w=31.6u l=31.6u

* power-down
* pd holds both first-stage outputs low, so the drivers cannot sink into the output hold.
* minimum size, under 1 ff on each first-stage output
xoff_p mid_p pd vss vss sg13_lv_nmos w=0.5u l=0.13u
xoff_n mid_n pd vss vss sg13_lv_nmos w=0.5u l=0.13u

.ends vga_ota

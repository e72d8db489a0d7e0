.subckt vga_channel vdd vss inp inn outp outn vcm ibias en1 en2 en4 fast pd

xbias vdd vss ibias pbias pd vga_bias
xota vdd vss sum_p sum_n outp outn cmfb pbias pd vga_ota
xcmfb vdd vss outp outn vcm cmfb pbias pd vga_cmfb

* p side: inp couples to sum_p, feedback returns from outn
xarray_p inp sum_p outn xp1a xp1b xp2 xp4 vss vga_array
xswitch_p1a vdd vss vdd xp1a sum_p vcm vga_switch units=1
xswitch_p1b vdd vss en1 xp1b sum_p vcm vga_switch units=1
xswitch_p2 vdd vss en2 xp2 sum_p vcm vga_switch units=2
xswitch_p4 vdd vss en4 xp4 sum_p vcm vga_switch units=4
xfeedback_p vss sum_p outn fast vga_feedback

* n side: inn couples to sum_n, feedback returns from outp
xarray_n inn sum_n outp xn1a xn1b xn2 xn4 vss vga_array
xswitch_n1a vdd vss vdd xn1a sum_n vcm vga_switch units=1
xswitch_n1b vdd vss en1 xn1b sum_n vcm vga_switch units=1
xswitch_n2 vdd vss en2 xn2 sum_n vcm vga_switch units=2
xswitch_n4 vdd vss en4 xn4 sum_n vcm vga_switch units=4
xfeedback_n vss sum_n outp fast vga_feedback

* estimated wire loads between blocks, 0.2 ff/um of metal on the floorplan: the arrays
* (125 x 112 um) mirrored either side of the ota (114 x 95 um), switches in the gaps, the
* cmfb below the ota and rf above it. the drawn blocks' own wiring is in their extraction.
cwire_sum_p sum_p vss 30f
cwire_sum_n sum_n vss 30f
cwire_outp outp vss 60f
cwire_outn outn vss 60f
cwire_inp inp vss 10f
cwire_inn inn vss 10f
cwire_xp1a xp1a vss 5f
cwire_xp1b xp1b vss 5f
cwire_xp2 xp2 vss 5f
cwire_xp4 xp4 vss 5f
cwire_xn1a xn1a vss 5f
cwire_xn1b xn1b vss 5f
cwire_xn2 xn2 vss 5f
cwire_xn4 xn4 vss 5f
cwire_cmfb cmfb vss 10f
cwire_vcm vcm vss 100f
.ends

.include vga_bias.spice
.include vga_ota.spice
.include vga_cmfb.spice
.include vga_array.spice
.include vga_switch.spice
.include vga_feedback.spice

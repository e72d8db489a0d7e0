Ladrix stability: differential and common-mode loop gain broken at the OTA outputs

.include ../circuits/vga_bias.spice
.include ../circuits/vga_ota.spice
.include ../circuits/vga_cmfb.spice
.include ../circuits/vga_array.spice
.include ../circuits/vga_switch.spice
.include ../circuits/vga_feedback.spice

* channel with the ota outputs brought out
* This copy mirrors vga_channel, with the same instances and wire-load estimates, and must follow every
* change to it. Only the ota output pins differ. They leave on drivep and driven to break the loop there.
.subckt vga_channel_open vdd vss inp inn outp outn vcm ibias en1 en2 en4 fast pd drivep driven

xbias vdd vss ibias pbias pd vga_bias
xota vdd vss sum_p sum_n drivep driven cmfb pbias pd vga_ota
xcmfb vdd vss outp outn vcm cmfb pbias pd vga_cmfb

xarray_p inp sum_p outn xp1a xp1b xp2 xp4 vss vga_array
xswitch_p1a vdd vss vdd xp1a sum_p vcm vga_switch units=1
xswitch_p1b vdd vss en1 xp1b sum_p vcm vga_switch units=1
xswitch_p2 vdd vss en2 xp2 sum_p vcm vga_switch units=2
xswitch_p4 vdd vss en4 xp4 sum_p vcm vga_switch units=4
xfeedback_p vss sum_p outn fast vga_feedback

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

.param code=0 fast_on=0

xdut vdd 0 inp inn outp outn vcm ibias en1 en2 en4 fast 0 drivep driven vga_channel_open

* bench
vsupply vdd 0 {vdd}
iref vdd ibias 20u
vref ref 0 0.4
rref ref vcm 100
vsource source 0 0.6
rsource_p source inp 500
rsource_n source inn 500
cload_p outp 0 1p
cload_n outn 0 1p

* code and mode as static levels
ven1 en1 0 {(code >= 1) ? vdd : 0}
ven2 en2 0 {(code >= 2) ? vdd : 0}
ven4 en4 0 {(code >= 3) ? vdd : 0}
vfast fast 0 {(fast_on > 0) ? vdd : 0}

* loop break at the ota outputs
* vinj is the series voltage injection and iinj the current injection. vsense reads the load current.
vinj_p drivep probe_p dc 0 ac 0
iinj_p 0 probe_p dc 0 ac 0
vsense_p probe_p outp dc 0
vinj_n driven probe_n dc 0 ac 0
iinj_n 0 probe_n dc 0 ac 0
vsense_n probe_n outn dc 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

foreach fast 0 1
  set mode = normal
  if $fast > 0
    set mode = fast
  end
  foreach code 0 1 2 3
    alterparam code = $code
    alterparam fast_on = $fast
    reset
    save v(drivep) v(driven) v(outp) v(outn) i(vinj_p) i(vinj_n) i(vsense_p) i(vsense_n)

    * differential injection, opposite on the two sides
    alter @vinj_p[acmag] = 1
    alter @vinj_n[acmag] = -1
    ac dec 40 10 10g
    let dm_vy = v(drivep) - v(driven)
    let dm_vx = v(outp) - v(outn)
    set voltage_plot = $curplot
    alter @vinj_p[acmag] = 0
    alter @vinj_n[acmag] = 0
    alter @iinj_p[acmag] = 1
    alter @iinj_n[acmag] = -1
    ac dec 40 10 10g
    let vy = {$voltage_plot}.dm_vy
    let vx = {$voltage_plot}.dm_vx
    let iy = i(vinj_p) - i(vinj_n)
    let ix = i(vsense_p) - i(vsense_n)
    wrdata loopgain_dm_code{$code}_{$mode}.txt vy vx iy ix

    * common-mode injection
    alter @iinj_p[acmag] = 0
    alter @iinj_n[acmag] = 0
    alter @vinj_p[acmag] = 1
    alter @vinj_n[acmag] = 1
    ac dec 40 10 10g
    let cm_vy = v(drivep) + v(driven)
    let cm_vx = v(outp) + v(outn)
    set voltage_plot = $curplot
    alter @vinj_p[acmag] = 0
    alter @vinj_n[acmag] = 0
    alter @iinj_p[acmag] = 1
    alter @iinj_n[acmag] = 1
    ac dec 40 10 10g
    let vy = {$voltage_plot}.cm_vy
    let vx = {$voltage_plot}.cm_vx
    let iy = i(vinj_p) + i(vinj_n)
    let ix = i(vsense_p) + i(vsense_n)
    wrdata loopgain_cm_code{$code}_{$mode}.txt vy vx iy ix
    destroy all
  end
end
.endc

.end

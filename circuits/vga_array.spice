.subckt vga_array in sum out x1a x1b x2 x4 vss
* 18.2 um square: 0.50 pF at 1.5 fF/um2 plus edge
xc1a x1a in cap_cmim w=18.2u l=18.2u
xc1b x1b in cap_cmim w=18.2u l=18.2u
xc2a x2 in cap_cmim w=18.2u l=18.2u
xc2b x2 in cap_cmim w=18.2u l=18.2u
xc4a x4 in cap_cmim w=18.2u l=18.2u
xc4b x4 in cap_cmim w=18.2u l=18.2u
xc4c x4 in cap_cmim w=18.2u l=18.2u
xc4d x4 in cap_cmim w=18.2u l=18.2u
* cf: top plate on the summing node, which must see the least parasitic
xcf sum out cap_cmim w=18.2u l=18.2u
* vss carries only the drawn dummy ring, whose shorted units lvs drops
.ends

.subckt vga_feedback vss sum out fast
* rf 22 mohm of rhigh: eight 850 um runs of 2.75 mohm, split so the body capacitance is spread
xrf1 sum rf1 vss rhigh w=0.5u l=850u
xrf2 rf1 rf2 vss rhigh w=0.5u l=850u
xrf3 rf2 rf3 vss rhigh w=0.5u l=850u
xrf4 rf3 rf4 vss rhigh w=0.5u l=850u
xrf5 rf4 rf5 vss rhigh w=0.5u l=850u
xrf6 rf5 rf6 vss rhigh w=0.5u l=850u
xrf7 rf6 rf7 vss rhigh w=0.5u l=850u
xrf8 rf7 out vss rhigh w=0.5u l=850u
* 0.14 pf from a quarter of the way along rf to the output cancels the lag of rf's body
* capacitance, which made the response peak 1.3 to 1.5 db above the 1 mhz gain near the corner.
* a larger cap or a tap nearer the middle lifts the gain around 1 mhz and costs in-band flatness.
xtap rf2 out cap_cmim w=9.5u l=9.5u

* switch at the summing-node end, where it sees 0.4 v and needs no pmos
* about 2 kohm is lost in rfast, and it tunnels into sum only while the branch is closed
xswitch sum fast fastmid vss sg13_lv_nmos w=2u l=0.3u
* rfast 200 kohm of rppd, 100 times the normal corner
xrfast fastmid out vss rppd w=0.5u l=390u
.ends

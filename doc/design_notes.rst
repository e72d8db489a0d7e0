Design notes
============

Each entry is a failure met while the channel was designed, with its cause and the fix that was kept. Unless an entry names another run, its figures come from operating-point, AC, noise and transient runs of the schematic channel, made by hand in ngspice at the corner named while the block was designed. Those scratch decks are not kept in the project; the benches under benches/ measure the same quantities at every corner. Runs named as `signoff sim` or `signoff run` were made with the project's configuration at the commit that introduced the entry, which the entry names. Every entry before the one on the high-pass peak from Rf's body capacitance was recorded before the Rf tap capacitor and the power-down devices were added, so its figures describe the design at its commit, and the design has changed since. The datasheet's electrical characteristics give the current figures.

Input pair headroom
-------------------

At W/L of 300 the input pair needed 0.546 V of gate-source voltage at slow_cold, more than the 0.53 V that a 0.4 V gate leaves above the tail. The pair was widened to 400 um by 0.5 um (W/L of 800), which gives 0.49 V at slow_cold and 1.07 pF of gate capacitance a side. Recorded at commit 7588fdd.

Output common mode off by 20 mV
-------------------------------

The output common mode settled at 0.42 V. The CMFB's diode and the OTA's first-stage loads form a mirror whose drains sit at different voltages, so the designed ratio was not the real one. The diode was resized to 10.5 um, which puts the output common mode at 0.398 V at tt. Recorded at commit 7588fdd.

Closed-loop gain low by 0.3 dB
------------------------------

The open-loop DC gain was only 52 dB, because the second stage's output resistance is about 5 kohm, and the 1 MHz gain at code 3 fell 0.3 to 0.37 dB short. A cross-coupled NMOS pair at one thirtieth of the output device's width was added at the first-stage outputs. It cancels two thirds of the first-stage conductance and raises the gain to 59 to 63 dB. Recorded at commit 7588fdd.

Miller capacitance at the summing node
--------------------------------------

The input pair's gate-drain overlap, about 0.18 pF, is multiplied by the first-stage gain and appeared as about 4 pF at the summing node at 1 MHz, costing up to 0.35 dB of gain. A half-width PMOS dummy, with its gate on each summing node and its drain and source on the opposite first-stage output, cancels it. The remaining gain error at 1 MHz is 0.05 to 0.09 dB. Recorded at commit 7588fdd.

Latch with the outputs at vdd
-----------------------------

With the summing nodes lifted to about 0.77 V (an input common-mode step at code 3 and 1.08 V), the input pair turns off, the first-stage outputs fall, the outputs go to vdd, and Rf then holds the summing nodes there. Simulation confirmed the latch: without a fix the outputs and summing nodes stayed at 1.08 V for the whole 300 us run. A pull-up of 20 uA into each first-stage output moved the outputs off the rail but left them at a 0.66 V common mode with the pair still off, because the degenerated CMFB needs about 0.25 V to cut the loads that far. The fix kept is a pair of catch devices that steer the tail current itself into the first-stage outputs once the pair runs out of headroom. They carry no current in normal operation, so they add no noise and no supply current. A further attempt to let the catch pull on the cmfb node as well was removed, because it created a second stable operating point into which the operating-point analysis converged at every corner.

Recovery from the latch state is set by Rf in normal mode (about 1 ms at slow_cold) and by Rfast with the fast-settle branch closed (14 us at slow_cold), so the controller's reset, which closes the branch, frees the channel. Recorded at commit 7588fdd.

CMFB phase margin
-----------------

Without source degeneration the CMFB loop had 39 degrees of phase margin at fast_hot. A 10 kohm rppd resistor between the separately biased sources of the CMFB pair lowers its loop gain about three times and raises the margin to 65 degrees, with no cost in headroom. Recorded at commit 7588fdd.

Gate tunnelling of the segment switches
---------------------------------------

The connect switches were first drawn 6 um by 0.3 um a unit, long enough for 0.2 V of overdrive at slow_cold. With the gate at vdd and the channel at 0.4 V their gate tunnelling put 1.3 nA a unit, 10 nA a summing node at code 3, into Rf at fast_hot, lifting the summing nodes by about 90 mV against the 25 mV budget. Tunnelling scales with gate area, so the switches were made minimum length, 4 um a unit. At fast_hot this is 0.18 nA a unit, and the summing node's whole DC current (pair and switches) is at most 2.04 nA over 30 mismatch samples (offset bench, `signoff run`), about 26 mV through Rf. The resistance is 1.46 kohm a unit at slow_cold, with 0.13 V of overdrive, which keeps the pole of each unit near 200 MHz. Recorded at commit 35e5463.

Common-mode loop read at the wrong place
----------------------------------------

The common-mode loop was first broken at the cmfb pin and read 419 degrees. With the CMFB opened, the OTA's own common-mode path through Rf, Cf, the summing nodes and the tail is positive feedback with a gain above one, so the opened loop has a right-half-plane pole and its Bode margin means nothing. The loop is now broken at the OTA outputs, which cuts both paths, and the loop-gain script refuses a margin above 180 degrees. Recorded at commit 7588fdd.

One co-simulation a run
-----------------------

An operating point ahead of the transient left the second analysis with a controller of zero ports, because Icarus cannot be restarted inside one ngspice run, and one such run hung. Every deck with the controller now runs a single transient. The settle bench takes its final value from the transient's own starting point, which is code 0 in normal mode (the gain code has no effect at DC), and the start-up bench takes the mean over its last microsecond and fails if any signal still moves by half its band over the last 5 us.

Run time of the controller benches
----------------------------------

With the controller in the loop the 40 MHz clock edges, not the channel, set the time step, and ngspice reduces trtol to 1 for XSPICE devices whatever the deck asks. At reltol of 1e-4 a 12 us cut of the start-up deck at tt, run by hand, took 111 s, and 56 s at 1e-3. The decks with the controller set reltol to ngspice's default of 1e-3. The other benches keep 1e-4. Recorded at commit 13cf212.

With the blocks extracted, the first full run of `.ci/run` took 40 minutes on 8 cores, 19 of them for the rows and 19 for the two planted faults, whose settle row runs 40 samples twice (clean and faulted). A settle run took 112 s on average, about 58 time points a clock cycle (22,488 time points at tt, 65 of its 78 s in device evaluation). Slower clock edges (1 ns) made it worse (114 s against 78 s in the same deck run by hand), and the trapezoidal rule saved a quarter but is not used, because the kit's MOS models converge reliably only with gear. What was kept is to run the clock only while the controller has work: through the power-up hold and from 0.1 us before each code change until its hold is over. The controller's outputs are static in between, and the channel has no other path from the clock. At slow_cold the function bench went from 342 to 150 s, start-up from 194 to 128 s (with a largest step of 50 ns), recovery from 273 to 151 s, and every figure stayed the same to its last digit. The settle bench at tt went from 116 to 94 s. Recorded at commit 09a2680.

Icarus and unknown values
-------------------------

Icarus 13 returns 1 from $isunknown on a concatenation of known bits, so the controller testbench checks its outputs for unknowns with a reduction XOR. An asynchronous reset that is low from a declaration initialiser never triggers in Icarus, so the testbench drives rst_n from X to 0 at time 0.

Tail headroom at slow_cold
--------------------------

The OTA tail and both CMFB tails had 0.182 to 0.191 V across them at slow_cold against a VDSAT of 0.126 V, with the pbias unit at 8u/1u and 5 uA. An input common-mode step that lifts the summing nodes by 0.06 V takes that margin. The devices run in moderate inversion at -40 C, where VDSAT falls slowly with W/L: twice the width at 1 um gave 0.107 V, and 12u/0.5u gave 0.102 V. The unit kept is 16u/0.5u, which gives 0.098 V with the same gate area as before. Every pbias device (reference, tail, catch devices, second-stage sources and CMFB tails) was resized with it, so the mirror ratios are unchanged. Recorded at commit defa195.

Largest input common-mode step at slow_cold
-------------------------------------------

The cm_step bench steps both inputs through the source and compares the 1 MHz gain at code 3, 10 us after the step, with the gain before it. `signoff sim signoff/ladrix.toml cm_step --corner slow_cold --at step=0.15,0.2,0.25,0.3,0.35` on the extracted blocks gave:

.. list-table::
   :header-rows: 1

   * - Step
     - Gain change, step up
     - Gain change, step down
   * - +/- 0.15 V
     - 0.12 dB
     - 0.06 dB
   * - +/- 0.20 V
     - 2.19 dB
     - 0.09 dB
   * - +/- 0.25 V
     - 12.2 dB
     - 0.16 dB
   * - +/- 0.30 V
     - 24.9 dB
     - 0.36 dB
   * - +/- 0.35 V
     - 37.9 dB
     - 1.13 dB

A rising step lifts the summing nodes by about 0.6 of the step at code 3 (to 0.567 V for +0.2 V), and beyond +0.15 V the input pair runs out of headroom until Rf (about 1 ms at slow_cold) or a reset restores it. A falling step is taken down to -0.3 V. At slow_cold the mixer's common mode must therefore stay within +0.15 V and -0.3 V of the level at which the channel was last reset or held after a code change. Recorded at commit defa195.

Settle error measured against the wrong final value
---------------------------------------------------

The settle bench compared both code changes with the code-0 operating point. The DC output moves with the code, because each connected switch tunnels gate current into its summing node and the mismatch of that current between the two sides, through Rf, is a differential voltage. The first attempt to remove the dependence put a copy of each connect switch on the summing node, on while its segment is parked, so that one of the two always tunnels. Over 30 samples at fast_hot (offset bench, `signoff sim ... offset --corner fast_hot`) the shift of the DC output between code 0 and code 3 grew from 0.004 to 0.6 mV in five samples without the copies to 0.21 to 2.83 mV with them: the tunnelling current's own mismatch, now drawn from twice as many devices, outweighs the common part that the copies cancel. The copies were removed.

The bench was changed instead. It stops the clock from 10 us to 148 us, once the hold after the first change is over, and the channel settles at code 3 with long time steps. The output at 148 us is the first change's final value, and the bench prints how far it still moved over its last 20 us (reference_drift_mv). At fast_hot over 10 samples that drift was at most 0.009 mV, and the settle error, now against the right final values, reached 1.63 mV (schematic, `signoff sim signoff/ladrix.toml settle --corner fast_hot`) where the old bench had read 0.54 mV. The error is almost all the DC step after a change to code 3: the hold brings the output to its fast-mode DC, and when the branch opens it drifts to the normal-mode DC with Rf times Cf (6.6 us at fast_hot). Halving the connect switches to 2u a unit halves their tunnelling current, and the same run gave 0.97 mV. The segment poles move from about 200 to 110 MHz, and the bandwidth at slow_hot from 17.6 to 16.4 MHz. Recorded at commit defa195.

Output common mode and the CMFB's own offset
--------------------------------------------

The offset bench prints the output common mode against the reference (output_cm_error_mv). Over 30 samples at fast_hot on the schematic it ran from -35.3 to +4.6 mV (sigma 8.2 mV, `signoff sim signoff/ladrix.toml offset --corner fast_hot`). The CMFB pair's own offset reaches the output common mode directly. No row covers it. The HD3 row, which runs without mismatch, keeps more than 20 dB of margin. Recorded at commit defa195.

Array frame on the wrong layer
------------------------------

The first drawn array put its Metal5 frame, which ties the dummies to vss, on another layer, so the dummy plates floated. LVS refused the block, and the channel with that array read a first gain step of 5.759 dB at slow_cold. The frame was moved to Metal5, and the array's own sign-off passes with gain steps of 5.964 to 6.006 dB at the four corners. Recorded at commit defa195.

OTA area
--------

The drawn OTA takes 113.6 by 94.5 um, 10,735 um2, against the 8,000 um2 that the architecture budgets. The vdd well with the tail, catch devices and second-stage sources in four rows of 8 um fingers takes 3,796 um2, the tail well with the pair and neutralisers 1,709 um2, and the two Miller capacitors 2,152 um2. The width is set by the two capacitors beside the tail well. Placing the capacitors over the sources would save about a quarter and was not tried. Recorded at commit defa195.

Spacings that the kit's deck does not flag
------------------------------------------

Two spacings pass the kit's DRC deck, as signoff runs it, when they are too small. Wide Metal5 bottom plates of different nets need 0.60 um (Mn.f), but gaps of 0.48 and 0.52 um were not flagged, because the check is shielded. N-wells of different nets need 1.8 um (NW.b1) and 2.2 um to the other net's nBuLay (NBL.d), but where a PMOS joins the two nets the deck sees one net and skips the check, so a 0.75 um gap between the OTA's tail well and its vdd well passed. Both spacings are held by construction in the layout scripts, and three short tests of the built GDS measure them in place of the deck: the array's Metal5 gaps between nets (0.600 um), the OTA's tail well to its vdd well (14.66 um) and the CMFB's wells of different nets (4.0 um). Each test also measures a known gap in a small layout that it builds, so a measurement that reads nothing cannot pass. Recorded at commit 79b2228.

Simulation time of the extracted blocks
---------------------------------------

Magic writes each finger as a transistor, so the extracted OTA reached ngspice as 600 devices where the schematic has 16. The HD3 bench at tt took 164 s with the extracted OTA against 16.5 s on the schematic, and the CMFB's 71 devices added 15 s. benches/merge_fingers.py merges the parallel fingers of each extracted block into one device with the summed width, junction areas and perimeters and the finger count as ng, and leaves the wiring capacitors as Magic wrote them. The channel's configuration simulates that netlist. signoff refuses it unless it matches the schematic (a copy with one unit of the four-unit segment removed was refused before any simulation), and its help says that it must also hold at least half of Magic's capacitance, which merging leaves whole. The same bench took 22 s. Each block's own configuration simulates Magic's netlist as it is. Recorded at commit 09a2680.

Crossed corners
---------------

The locked corners pair slow devices with low supply and worst-case passives, and fast devices with high supply and best-case passives. `make crossed` runs the shorter benches on the extracted blocks, without mismatch, at six crossings: ss at 1.32 V and 125 C (slow_hot_high), ff at 1.08 V and -40 C (fast_cold_low), ss with bcs passives at 1.08 V and -40 C and at 125 C (slow_cold_bcs, slow_hot_bcs), and ff with wcs passives at 1.32 V and 125 C and at -40 C (fast_hot_wcs, fast_cold_wcs). Every row was met at every crossing. The offset and settle rows, which depend on mismatch, and the function row were not run there. Recorded at commit dabeb5b.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst over the crossings
     - At
   * - gain_step
     - at least 5.77, at most 6.27 dB
     - 5.9632 dB
     - fast_hot_wcs
   * - bandwidth
     - at least 10 MHz
     - 18.157 MHz
     - slow_hot_high
   * - highpass
     - at most 30 kHz
     - 21.876 kHz
     - slow_hot_bcs
   * - noise
     - at most 45 uVrms
     - 33.769 uVrms
     - slow_hot_bcs
   * - noise_stretch
     - at most 35 uVrms
     - 33.769 uVrms
     - slow_hot_bcs
   * - hd3
     - at most -50 dBc
     - -71.808 dBc
     - fast_hot_wcs
   * - supply_current
     - at most 2.4 mA
     - 1.0952 mA
     - fast_cold_wcs
   * - stability_differential
     - at least 45 deg
     - 69.49 deg
     - slow_hot_bcs
   * - stability_common_mode
     - at least 45 deg
     - 59.43 deg
     - slow_hot_bcs
   * - startup
     - at most 20 us
     - 0.76 us
     - fast_cold_low
   * - recovery
     - at most 20 us
     - 1.113 us
     - slow_cold_bcs
   * - cm_step
     - at most 0.5 dB
     - 0.1469 dB
     - slow_hot_high

Power-up reset in a two-state simulator
---------------------------------------

The channel testbench around the model also runs in Verilator, which starts every flop at zero. The synchroniser's output, the controller's internal reset, was then already low at time 0, so no falling edge reached the asynchronous resets of the code register, the enables and the counter, and fast read 0 under reset until the first clock edge. Icarus shows the same when rst_n is given 0 in its declaration. Hardware is not affected, because the synchroniser's flops start unknown and rst_n clears them. The testbench raises rst_n at time 0 and lowers it at 1 ns, and benches/logic.sh starts Verilator's flops at ones (--x-initial unique and +verilator+rand+reset+1). With zero or random starts the check at 3 ns fails in benches/logic.sh.

Start-up term in the model's gain fit
-------------------------------------

The model testbench starts each code with the summing node's charge at rest, and the tone's first cycles leave a term that decays through Rf times Cf, tens of cycles at 1 MHz. A fit of sine and cosine alone over ten cycles read the gain 0.002 dB off (model bench at tt, `signoff sim signoff/ladrix.toml model --corner tt`). The fit now takes offset and slope with the sine and cosine. Recorded at commit 59d397f.

Routing tracks of the controller
--------------------------------

The ihp-sg13g2 platform's track script puts 0.48 um on the horizontal layers and 0.42 um on the vertical ones, the swap of the standard cells' grid, so the router's pin access searches off-grid. With the platform's tracks and its layer adjustment of 0.05, a run of benches/flow.sh took 80 s in pin access and 116 s in detailed routing (the flow's own step logs). flow/make_tracks.tcl sets 0.48 um in x and 0.42 um in y on Metal1 to Metal5, and flow/fastroute.tcl an adjustment of 0.3, and the same steps took 21 s and 49 s. Both routes ended with no violation. The two changes were made together, so the saving is not split between them. Recorded at commit 59d397f.

High-pass peak from Rf's body capacitance
-----------------------------------------

The response peaked 1.25 to 1.50 dB above the 1 MHz gain between 33 and 89 kHz, at every code and corner (ac bench, `signoff sim signoff/ladrix.toml ac --corner tt,slow_cold,slow_hot,fast_hot`, extracted blocks). The kit's rhigh model puts half of each piece's body capacitance, about 0.65 pF a side in all, at its two ends. Near the corner the current that Rf carries to the summing node then lags, and to first order the line acts as Rf in parallel with a negative capacitance of about a sixth of its body capacitance, which lowers the effective Cf. A half circuit with an ideal amplifier and the kit's rhigh at tt peaked 1.36 dB, so the OTA has no part in it.

A capacitor from a tap of Rf to the output returns a current that leads, and cancels the lag. Its effect on the summing node falls with the square of the tap's distance from the output, and the rest of Rf between the tap and the summing node blocks it in band. Three placements were tried in the channel, each with the four-corner ac bench as above.

.. list-table::
   :header-rows: 1

   * - Tap and capacitor
     - Peak, worst
     - Flatness, worst
     - Outcome
   * - 3/8 along Rf, 0.2 pF (11.5 um square)
     - 0.09 dB
     - 1.034 dB at slow_hot, code 3
     - refused: the cancellation lifts the gain by about 0.1 dB around 1 MHz, which adds to the OTA's roll-off at 8.125 MHz
   * - 3/8 along Rf, 0.14 pF (9.5 um square)
     - 0.36 dB at fast_hot
     - 0.999 dB at slow_hot, code 3
     - refused: no margin on flatness
   * - 1/4 along Rf, 0.14 pF (9.5 um square)
     - 0.09 dB at fast_hot
     - 0.955 dB at slow_hot, code 3
     - kept

Other taps and sizes were run at slow_hot and fast_hot only: 1/4 with 7.5 and 8.5 um squares left 0.59 and 0.35 dB of peak at fast_hot, 1/8 with 6 and 7 um squares 0.97 and 0.75 dB, and the middle with 11.5 and 13.5 um squares 0.40 and 0.19 dB with 1.07 and 1.11 dB of flatness at slow_hot. The kept capacitor raises the normal-mode corner by about 12 %, to 24.3 kHz at fast_hot, and the input-referred noise at fast_hot from 31.5 uVrms (the CI run on f9c8e85) to 31.9 uVrms (`signoff sim signoff/ladrix.toml noise function --corner fast_hot,slow_hot`). The gain steps, the function row (0.147 dB at fast_hot, same run), and start-up (0.72 us), recovery (1.83 us) and the common-mode step (0.116 dB) at slow_cold (`signoff sim signoff/ladrix.toml startup recovery cm_step --corner slow_cold`) stayed met. Flatness at slow_hot, code 3, is set by the OTA's roll-off (about 0.9 dB of it at 8.125 MHz) and was 0.931 dB before the change. The runs named in this entry were made at commit fff1cda, before the power-down devices, apart from the CI run on f9c8e85.

Settle figure against the simulator's tolerance
-----------------------------------------------

The decks with the controller run at ngspice's default reltol of 1e-3 (see the run time of the controller benches), and the settle figure is under 1 mV against a 2 mV limit on outputs near 0.4 V. The worst of the settle bench's ten samples at fast_hot (`signoff sim signoff/ladrix.toml settle --corner fast_hot` at commit fff1cda, sample 6) was rerun from its own deck with reltol of 1e-4. The error 2 us after the change to code 3 was 0.736 mV at 1e-3 and 0.737 mV at 1e-4, and after the change back to code 0 0.115 and 0.116 mV. The code-3 reference moved by 0.0025 and 0.0024 mV over its last 20 us. The tolerance therefore moves the figure by about 1 uV, and the decks keep 1e-3. The rerun took 2.7 minutes.

Power-down
----------

The first power-down bench judged the wake-up until the tone returned, and the outputs had already moved 3.6 mV with the tone's first nanoseconds. The window now ends 0.1 us before the input leaves its quiet band. On the extracted channel at tt the fall of pd kicks the input by 0.16 mV differential, which tripped a quiet band of 0.1 mV, so the band is 1 mV, well below the 25 mV tone.

The first drawn pd devices of the OTA failed LVS and DRC. The pulls' source Metal1 stopped 0.01 um short of the ptap ring, which left them unconnected and made an M1.b notch, and the gate strap's Metal1 pad was under the 0.09 um2 of M1.d. The pads now overlap the ring bar and are larger. In the CMFB the Metal2 pad between the cuts of the outp stack was under the 0.144 um2 of M2.d and is now 0.29 by 0.52 um.

A single NMOS could not open the ibias path. At slow_cold its source, the mirror gate, sits at 0.52 V and the pin at 0.65 V, so an NMOS with its gate at vdd had little overdrive, and the path was made a transmission gate (4 um NMOS, 8 um PMOS) with the PMOS carrying most of the current. The entry on the ibias pin below widens the NMOS to bring the pin under 0.6 V.

With pd high during reset the channel is powered only from the reset's release, 1 us after vdd reaches 90 %, so start-up rose from 0.75 us to 1.58 to 2.53 us over the four corners (`signoff sim signoff/ladrix.toml startup recovery --corner tt,slow_cold,slow_hot,fast_hot` at commit a85073d) against 20 us.

At fast_hot the power-down current is PMOS leakage: 4.0 uA from vdd, of which 1.0 uA returns into the vcm source through the output holds, so the row reads 3.0 uA (`signoff sim signoff/ladrix.toml powerdown --corner tt,slow_cold,slow_hot,fast_hot` at commit a85073d).

Dummy loads in the controller's clock tree
------------------------------------------

With enable and pd added, clock-tree synthesis inserted three dummy loads, whose outputs have no net. The flow's final extraction could not annotate them, and the timing bench stopped on three unannotated drivers. flow/config.mk now gives CTS_ARGS with the flow's own arguments and -dont_use_dummy_load. pd is given a load of 0.1 pF in flow/constraint.sdc, because it reaches the power-down switches of every block over a route that is not drawn yet.

HD3 with the output common mode off vcm
---------------------------------------

The output common mode sits off vcm by the CMFB pair's own offset. Over the offset bench's 30 samples at each corner it ran from -32.6 mV (fast_hot) to +38.0 mV (slow_cold) (`signoff sim signoff/ladrix.toml offset --corner tt,slow_cold,slow_hot,fast_hot` at commit 15599b7, figure output_cm_error_mv). A low common mode takes headroom from the output NMOS at the trough, which is worst at slow_hot. HD3 at slow_hot with vcm moved by the worst error of either sign (`signoff sim signoff/ladrix.toml hd3 --corner slow_hot --at vcm_level=0.3674,0.4,0.438` at commit 5e5333f):

.. list-table::
   :header-rows: 1

   * - vcm
     - HD3 at 0.8 Vpp
   * - 0.3674 V (-32.6 mV)
     - -67.2 dBc
   * - 0.4 V
     - -73.0 dBc
   * - 0.438 V (+38.0 mV)
     - -77.7 dBc

The worst sample keeps 17 dB of margin on the -50 dBc limit, so the CMFB's gain stays as it is.

Wake-up check of the logic bench
--------------------------------

Once the model let the summing nodes float on their charge in power-down, the logic bench failed 54 of its wake-up checks (`bash benches/logic.sh` at commit a43606f). Its tracking still let the summing node's charge relax with Rf times Cf while pd was high, but with the loop off the resistors charge the whole capacitance on the node (the connected array, Cp and Cf), about 1 us at code 3. With that time constant two checks still failed, after 50 ns of power-down at code 3, by 0.45 mV against an allowance of 0.41 mV. For the few nanoseconds in which the model's output rises on waking, Rf and Rfast still charge the summing node as in power-down, which the tracking leaves out. The output is now judged 8 cycles after waking, when that charge has decayed to about a third, and the bench gives 0 failures in 46,862 checks.

Model bench rebuilt from block decks
------------------------------------

The previous model bench cut the p side out of the channel's top level by parsing its netlist, fitted Rf's ladder and tap to the feedback block's admittances by Gauss-Newton steps, and found each corner by a secant search that reran Icarus up to eight times. What the model computed could not be read in one place, and a run took 208 s of CPU at tt. The bench now runs plain decks that instantiate the blocks from the sign-off netlist, and each parameter follows from their printed figures by one equation in benches/model.py. Rf is the drawn ladder of eight rhigh pieces with the tap capacitor on the second node, so nothing is fitted. Its body capacitance and the tap come from the feedback block driven at its summing-node end at 10 Hz, far below the line's corner, and at 100 MHz, far above a piece's own. They read 646.9 fF and 136.9 fF at tt, the values that the fit found. The transistor run includes circuits/vga_channel.spice after the netlist, so that ngspice keeps the netlist's blocks, and the script fails unless ngspice reports every schematic copy as set aside.

The block decks leave out the top level's estimated wire loads (30 fF on each summing node, 5 fF on each segment lead and 10 fF on each input), which the transistor run carries. CP at tt is 1866 fF, against 1909 fF from the p side that the previous bench cut out of the top level, and C_INPUT is 4077 fF against 4087 fF.

The model runs once in Icarus, in twelve lanes, one for each code in each of three sweeps. Each lane plays one period of a comb of tones that the script writes, 40 a decade rounded onto the sweep's grid, and the gain at every tone comes from a least-squares fit of all the tones with an offset and a slope over that period.

.. list-table::
   :header-rows: 1

   * - Sweep
     - Tones
     - Grid
     - Step
     - Settling
   * - passband (1 MHz gain and phase, bandwidth)
     - 1 to 200 MHz
     - 1 MHz
     - 50 ps
     - 3 us
   * - normal-mode corner
     - 2 kHz to 1 MHz
     - 1 kHz
     - 10 ns
     - 12 Rf Cf
   * - fast-mode corner, fast high
     - 0.2 to 10 MHz
     - 100 kHz
     - 0.25 ns
     - 10 us

From seven grid steps up no two neighbouring tones lie more than 14.3 % apart, and a crossing between tones further apart fails the run. Each corner is interpolated linearly in dB against log frequency between its two tones. On a first-order corner that errs by about an eighth of the square of the spacing in natural log, 0.22 % at 14.3 %, and the project's tests find under 0.3 % on first-order and under 0.5 % on two-pole responses sampled at the sweeps' own tones, against limits of 10 %. The 1 MHz gain and phase are read at a tone, without interpolation. The normal-mode sweep also carries 1 MHz, and the run fails if its gain there is more than 0.01 dB from the passband sweep's, which it was by 0.0004 dB at most at the corners run. At tt, the same testbench with the passband sweep settled for 10 us, the fast-mode sweep at 50 ps settled for 20 us and the normal-mode sweep at 2 ns (a one-off run on the parameters of the tt run below) moved the 1 MHz gain by under 0.0001 dB, the phase by 0.006 deg, the bandwidth and the normal-mode corner by under 0.002 % and the fast-mode corner by 0.09 %.

Icarus first spent about 30 us on each step of the model, most of it in the filter's loop, which is now unrolled (about 16 us a step). The normal-mode sweep moves Rf's nodes at every 10 ns step and takes the longest. A run of the bench takes 75 to 92 s of CPU at the corners run, 73 s of it in Icarus at tt.

.. list-table::
   :header-rows: 1

   * - Figure, worst of the four codes
     - tt
     - slow_cold
     - fast_hot
     - Limit
   * - model_error_db
     - 0.021
     - 0.018
     - 0.024
     - 0.3
   * - model_phase_error_deg
     - 0.033
     - 0.033
     - 0.033
     - 2
   * - model_bandwidth_error_pct
     - 1.88
     - 1.05
     - 4.27
     - 10
   * - model_highpass_error_pct
     - 0.13
     - 0.18
     - 0.13
     - 10
   * - model_highpass_fast_error_pct
     - 2.91
     - 3.92
     - 2.99
     - 10

The figures come from `signoff sim signoff/ladrix.toml model --corner CORNER -j 2` at commit 0402137. slow_hot was not run. With tests/faults/fast_gate_on_pd.patch applied to a copy of the same commit, the bench at tt read 55.8 to 73.4 % for model_highpass_fast_error_pct (the transistors' fast-mode corner at 857 to 986 kHz against the model's 1486 to 1537 kHz), and every other figure as without it.

Power-down without a clock
--------------------------

enable now acts on the controller as rst_n does. Its fall clears a two-flop synchroniser, the hold counter and fast without a clock, and pd is taken from the synchroniser's second flop, so that a receiver can stop the clock as it lowers enable. The counter loads one hold of HOLD_CYCLES (160 cycles, 4.0 us) on the edge that lowers pd, after reset and after power-down alike.

Three checks failed on the way, all in the testbenches. The logic bench's reference judges each edge 1 ns after it, and it still expected the synchronous result when enable fell 0.1 ns after the edge, so it now takes pd and fast high from the fall. In the controller's testbench, glitches of enable that ended on a clock edge raced with it and now end at least 0.3 ns before it. A code change meant to reach the enables on the edge that lowers pd reached them one edge later, because the stimulus counted one falling edge too many.

The reset test's case that leaves pd out of reset now shows fast unknown as well. The counter takes HOLD_CYCLES or its next count through a select on pd rather than a branch, so an unknown pd makes the count unknown, and it stays unknown until enable is driven low or reset is asserted. An enable that is never driven gives the same, which the reset test shows when it is run with +undriven_enable.

The flow's constraints gave en1, en2, en4 and fast a load of 50 fF. The gate capacitance worked from the switch sizes (Cox W L and both overlaps, from the kit's oxide thickness and overlap length) comes to about 65 fF on en4, so every output now has 0.1 pF. With it the worst setup slack is 17.54 ns (slow) and the worst hold slack 0.098 ns (fast), and routing leaves no violations and no antenna violations (`signoff sim signoff/ladrix.toml flow --out build/flow -j 2` at commit 1272bc9). The paths from enable, timed in a separate OpenSTA session on the routed design of that run with the same constraints, have a worst recovery slack of 18.40 ns (slow) and a worst removal slack of 0.385 ns (fast).

The logic bench gives 0 failures in 50,860 checks in Icarus and in 50,189 in Verilator, and the reset test 0 unknowns in 10,435 samples (`signoff sim signoff/ladrix.toml logic --out build/logic_run -j 2` at commit 1272bc9).

Mirrored power-down devices and the ibias pin
---------------------------------------------

The first drawn power-down devices were not symmetric. In the OTA the pull-down on mid_p took its drain down to the load row's mid_p bus and turned its gate strap up, while the one on mid_n reached the mid_n bus above it and turned its strap down. In the CMFB the hold on outn reached its trunk on Metal2 and the hold on outp on Metal3. Both are now drawn as mirror images. The OTA's two pulls sit below the ends of the load row, with their gate straps down, and take their drains up to the cross-coupled pair's mid lines, which are drawn alike on both halves. The CMFB's holds sit centred between the outn and outp trunks, and each drain steps out to its own trunk on Metal2. The stretched Metal2 pad of the former outp stack is gone. tests/test_layout_ota.py and tests/test_layout_cmfb.py check the built GDS, and both checks fail on the layout of commit 7fc3322.

The capacitance of each node below is the sum of the wiring capacitors on it in build/extracted/vga_ota.spice and vga_cmfb.spice, written by `make extracted` at commit 7fc3322 (before) and 35efbe7 (after).

.. list-table::
   :header-rows: 1

   * - Block
     - Node
     - Before
     - After
   * - vga_ota
     - mid_p
     - 117.21 fF
     - 117.38 fF
   * - vga_ota
     - mid_n
     - 116.40 fF
     - 116.51 fF
   * - vga_ota
     - outp
     - 89.40 fF
     - 89.40 fF
   * - vga_ota
     - outn
     - 89.44 fF
     - 89.44 fF
   * - vga_cmfb
     - outp
     - 15.56 fF
     - 15.43 fF
   * - vga_cmfb
     - outn
     - 13.29 fF
     - 12.99 fF

The mirrored devices moved each node by at most 0.30 fF, and the differences between the halves are set elsewhere. In the OTA mid_p couples 14.59 fF to vss against 12.96 fF for mid_n, and the load row's mid_p bus runs 0.65 um from the row's vss bus where the mid_n bus runs 2.5 um from it. mid_n couples 1.00 fF to pd against 0.24 fF for mid_p, mostly because the pd line runs on from the pulls to the pd pin on the mid_n side. With the line cut at the right pull-down in a scratch copy (not kept), pd to mid_n fell to 0.49 fF. In the CMFB outp's trunk rises 13.8 um further, to the upper bypass capacitor, and outp couples 7.75 fF to vss against 6.41 fF for outn. The coupling from outp to outn fell from 4.64 to 4.48 fF, because the outn hold no longer runs under the outp trunk. The vcm and pd leads cross the outp trunk only (0.34 against 0.26 fF to vcm, 0.10 against 0.02 fF to pd). Both blocks passed DRC, LVS and their rows at commit 7d7271a (`signoff run signoff/vga_ota.toml` and `signoff run signoff/vga_cmfb.toml`), with a worst bandwidth of 16.55 MHz at slow_hot and a worst common-mode phase margin of 63.8 deg at fast_hot.

The ibias pin sat 139 mV above the mirror gate at slow_cold. The mirror gate (the node named reference) sits at 0.516 V there, and it is the source of the transmission gate's NMOS, which therefore sees only 0.56 V from gate to source. In scratch runs of the supply bench at slow_cold with the gate resized (not kept), widening the PMOS with the 4 um NMOS lowered the pin by about 25 mV for each doubling (0.628 V at 16 um, 0.605 V at 32 um), while widening the NMOS to 64 um with the 8 um PMOS lowered it to 0.536 V. With the wide NMOS a 32 um PMOS lowers the pin by under 1 mV more, so the PMOS keeps its 8 um and its load on the pd input. The model treats a wide single finger differently (one 32 um PMOS finger put the pin at 0.763 V where eight 4 um fingers gave 0.605 V), so both devices are given in 4 um fingers. The supply bench prints the pin's voltage as ibias_pin_v (`signoff sim signoff/ladrix.toml supply --corner tt,slow_cold,slow_hot,fast_hot`, the former gate at commit 35efbe7 with the deck of 7d7271a, and the new gate at 7d7271a):

.. list-table::
   :header-rows: 1

   * - Corner
     - 4 um NMOS, 8 um PMOS
     - 64 um NMOS, 8 um PMOS
   * - tt
     - 0.485 V
     - 0.473 V
   * - slow_cold
     - 0.655 V
     - 0.536 V
   * - slow_hot
     - 0.565 V
     - 0.524 V
   * - fast_hot
     - 0.436 V
     - 0.430 V

The wider NMOS leaks more while the gate is off in power-down, and the power-down current rose from 0.0165 to 0.019 uA at tt and from 2.99 to 3.56 uA at fast_hot (`signoff sim signoff/ladrix.toml powerdown --corner tt` and `--corner fast_hot`, at commit 35efbe7 and 7d7271a), against 1 and 10 uA. At 7d7271a slow_cold gave 0.0062 uA and slow_hot 0.44 uA, and the wake-up gain stayed within 0.0004 dB at all four corners.

Hold length for power-up and wake-up
------------------------------------

The 255-cycle hold after reset and wake-up was sized by hand, and the wake-up figure was the hold's end by construction. The hold is now one length for both, 160 cycles (4.0 us), sized by the rule of the architecture's power-down section: at least twice the slowest settling after pd falls without an input step, over the four corners, the six crossed corners and the power-up sequence, and long enough that a +0.15 V input common-mode step arriving as enable rises is taken up within it at every corner. Settling counts from pd falling until the outputs and summing nodes stay in the start-up bands. The figures below were run with the 160-cycle hold before the controller's commit, with a copy of the controller built outside the project that lowered pd and ended the hold on the same edges as the committed one (two edges after enable rises, four after reset, 160 after pd falls): `signoff sim signoff/ladrix.toml powerdown --corner CORNER` and `startup startup_enable` at the four corners, and `signoff sim benches/crossed.toml powerdown startup startup_enable --corner` at the six crossings, all at commit d7c1ff3 with the three drawn blocks extracted.

.. list-table::
   :header-rows: 1

   * - Settling after pd falls (us)
     - tt
     - slow_cold
     - slow_hot
     - fast_hot
     - worst crossing
   * - after a steady power-down, quiet input
     - 0.73
     - 0.97
     - 0.84
     - 0.62
     - 0.88 (slow_cold_bcs)
   * - at power-up, enable high
     - 0.67
     - 1.48
     - 0.82
     - 0.50
     - 1.19 (slow_cold_bcs)
   * - at power-up, enable raised 2 us after reset
     - 0.69
     - 1.54
     - 0.83
     - 0.51
     - 1.26 (slow_cold_bcs)
   * - after a steady power-down, +0.15 V input step as enable rises
     - 1.62
     - 3.08
     - 2.05
     - 1.28
     - 2.04 (slow_cold_bcs)

Twice the slowest settling without a step is 3.08 us (power-up at slow_cold), and the step takes 3.08 us at slow_cold, so the hold must be at least 124 cycles. 160 cycles leaves 0.92 us of margin on the step and a wake-up of 4.04 us from enable's rise, a quarter of the 16 us that 802.11a allows between packets. The powerdown bench's rows hold the quiet settling to half the hold and the step lane's to the hold, at every corner. The step lane was later moved into a bench of its own, pd_step, with the same sequence and a single channel, because the two-lane run was CI's longest at about 600 s of CPU a corner and started last. The runs below were made with the lane in the powerdown bench.

Larger steps at slow_cold were run in the same lane (`signoff sim signoff/ladrix.toml powerdown --corner slow_cold --at step=0.3,0.6`, same commit and controller). A +0.3 V step lifts the summing nodes' common mode to 0.83 V, where the input pair loses its headroom. The hold brings them back to 0.56 V, but the output common mode is still at 0.51 V when the hold ends, and only Rf moves it after that: 0.512 V and 0.561 V on the summing nodes 14.6 us after the hold, outside the bands, so the post script refused the run. A +0.6 V step, a mixer turned on together with the channel, lifts the summing nodes to 0.88 V and leaves the outputs latched at a common mode of 0.60 V, with the summing nodes rising again to 0.69 V after the hold, until the next power-down or reset. The mixer's common mode must therefore reach its receive level before enable rises, as the datasheet says.

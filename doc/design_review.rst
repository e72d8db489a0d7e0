Design review
=============

The plan was reviewed before any circuit existed, against the specification and its limits, by readings that worked concrete cases by hand. A second reading of the plan added three cases. Each line below gives the failing case, its severity, the fix taken into the design (or the reason for none) and the run that covers it. No limit was changed to fit the design.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Start-up at slow_cold with a short hold or a programmed count of zero: the summing nodes start at 0 V and their common mode decays only through Rf (61 to 100 us), against 20 us.
     - serious
     - The controller holds the fast-settle branch for a fixed hold after reset, whatever settle_cycles holds: 255 cycles at first, one hold of 160 cycles (4.0 us) for power-up and wake-up since line 51. Rfast is 200 kohm.
     - startup and startup_enable rows at every corner, from 0 V with settle_cycles of 0; the controller testbench checks the hold
   * - 2
     - The summing-node capacitance Cp was budgeted at 0.8 pF, but the input pair alone adds 1 to 2.4 pF, so code 3 loses its 10 MHz bandwidth at slow_hot.
     - serious
     - Cp budgeted at 2 pF, OTA unity-gain frequency raised to 200 MHz at slow_hot, noise budget recomputed with a noise gain of 1.63.
     - bandwidth and noise rows at every corner
   * - 3
     - A second-stage NMOS sized for 0.15 V VDSAT at -40 C has about 0.28 V at 125 C and enters triode at each output trough: HD3 near the -50 dBc limit at slow_hot.
     - serious
     - Every fixed-current device is sized for its headroom at slow_hot as well as slow_cold.
     - hd3 row at every corner
   * - 4
     - Without mismatch the channel is symmetric, so the settle row cannot fail: a dead hold reads 0 mV.
     - serious
     - The settle row runs over 10 fixed-seed mismatch samples at every corner.
     - settle row with samples
   * - 5
     - The PMOS input pair draws gate current through the 22 Mohm Rf, lifting the summing nodes 10 to 25 mV, which the start-up bands and code changes had ignored.
     - serious
     - Ig times Rf budgeted at 25 mV and measured at every corner. The start-up figure holds the summing nodes' common mode to 50 mV.
     - offset bench figure gate_current_na; startup row
   * - 6
     - Settling was budgeted for a 5 mV offset, but the limit allows 15 mV, which leaves 2.3 mV at 2 us with the first Rfast.
     - minor
     - Budget taken at 15 mV, Rfast of 200 kohm.
     - settle row with samples
   * - 7
     - Opening the fast branch leaves a decaying DC term, which biases a short DFT of the function bench by up to 0.27 dB.
     - minor
     - The function bench fits sine, offset and slope over at least 10 cycles.
     - function row; the fit's own tests
   * - 8
     - The second-pole budget left out Rf's end, Rfast, the CMFB sense network and the stage's drains (2.3 to 2.6 pF of load).
     - minor
     - Output load budgeted at 2.5 pF with gm2 near 2.7 mS.
     - stability row at every code and both modes
   * - 9
     - At 1.08 V, code 3, an input common-mode step from 0 to 0.6 V lifts the summing nodes to about 0.77 V and turns the input pair off. The first-stage outputs fall, the outputs rise to vdd, and Rf holds the summing nodes there: the amplifier latches.
     - serious
     - Confirmed in simulation: without a fix the outputs and summing nodes stayed at 1.08 V for a whole 300 us run. Two PMOS catch devices in the OTA steer the tail current into the first-stage outputs once the pair runs out of headroom, so the CMFB keeps control of the outputs. A reset, which closes the fast-settle branch, then returns the summing nodes within microseconds.
     - recovery row at every corner: code 3 in normal mode, input common-mode step from 0 to 0.6 V, then a 1 us reset
   * - 10
     - A nonzero code at reset release, with settle_cycles of 0, reloads the hold counter with 0 on the first edge and cuts the fixed power-up hold.
     - serious
     - On a code change the counter loads the larger of its remaining count and settle_cycles.
     - controller testbench, release with code 3 and settle_cycles of 0
   * - 11
     - The binding rows are judged on schematic blocks only. Coupling drawn into an array (35 fF from the input plates to the summing node) moves the first step to 5.73 dB while the schematic channel still passes.
     - serious
     - Once a block is drawn its layout is named in the channel's configuration, so every bench of the channel simulates the extracted OTA, CMFB and both arrays together at every corner of each row.
     - every row of the channel's configuration, which names the three layouts; the array's own configuration holds the gain step with both arrays extracted

Review of the first release and of the layout plan
--------------------------------------------------

The first release was read again as a design review, with probe runs of single benches at single corners and cases that the specification does not name, and the layout plan was read against the kit's rules and PCells. Every row was met on the schematic at the four corners. The lines below are what the rows did not show, numbered on from the table above.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - At slow_cold the OTA tail had 57 mV of margin over its VDSAT of 0.126 V, and the CMFB tails 60 and 65 mV. An input common-mode step that lifts the summing nodes pushes them into triode. In the review's probe run at slow_cold, +0.3 V cut the 1 MHz gain by 11 dB until Rf or a reset restored it.
     - serious
     - The pbias unit is 16u/0.5u (was 8u/1u), which gives the three tails a VDSAT of 0.098 V at slow_cold with the same gate area. The largest step that the channel takes at code 3 and slow_cold is in the design notes.
     - cm_step row at every corner: code 3, steps of +0.15 V and -0.15 V, gain 10 us later within 0.5 dB
   * - 13
     - The settle bench took the code-0 operating point as the final value of both changes, but the DC output moves with the code (the connected switches' gate tunnelling through Rf), so the figure was mostly that difference.
     - serious
     - The bench stops the clock from 10 us to 148 us, while the channel settles at code 3, and takes the output at 148 us as the first change's final value. The second change returns to code 0, the starting operating point. A change of the switches that made the DC independent of the code was tried and dropped (design notes).
     - settle row with samples; the bench prints reference_drift_mv, the reference's own movement over its last 20 us
   * - 14
     - The array cannot be drawn at a pitch of 18.2 + 1.72 um, because the cmim PCell's Metal5 reaches 0.6 um beyond each MIM and leaves 0.52 um between plates of different nets. The kit's deck does not flag it.
     - serious
     - Pitch of 20.0 um, held by construction.
     - DRC of vga_array; a test measures the Metal5 gaps between nets in the built GDS
   * - 15
     - vga_array had no vss pin, so its dummy ring would float in the extracted netlist or fail LVS.
     - serious
     - vss added to vga_array and to both instances. The dummies and a ptap ring are on vss.
     - LVS of vga_array
   * - 16
     - The HD3 window carries the high-pass start-up slope (8.7 mV at fast_hot), which a plain DFT reads as -76.3 dBc against -73.6 dBc with the trend removed.
     - minor
     - An offset, slope and curvature are fitted together with the tone's harmonics and removed before the FFT.
     - hd3 row; a test of a known tone on a known slope
   * - 17
     - The CMFB's DC loop gain of about 27 leaves the output common mode below vcm, and with it the output NMOS's margin at the 0.8 Vpp trough.
     - minor
     - The offset bench prints output_cm_error_mv at every corner and sample. The CMFB gain stays as it is while the extracted HD3 holds its margin.
     - offset bench figure output_cm_error_mv; hd3 row
   * - 18
     - gain_code reached the enable flops and the counter without a register, so a code that changes near an edge could update the enables while the counter missed the change.
     - minor
     - gain_code is registered once before decode and change detection, so the enables follow on the second edge.
     - controller testbench: changes 0.1 ns before and after an edge, each checked for its hold
   * - 19
     - A 4x overload at code 3 leaves 12 to 14 mV at the output 2 to 5 us after it ends at fast_hot, decaying with Rf times Cf.
     - minor
     - None needed. It is stated in the datasheet with the measured residue.
     - the overload record in the datasheet (``make overload``)
   * - 20
     - The OTA was budgeted at 5,000 um2, but the Miller capacitors alone take 2,150 um2 with their Metal5.
     - minor
     - Budget of 8,000 um2. The drawn OTA takes 10,735 um2 (design notes).
     - vga_ota.area_um2 in the OTA's own sign-off
   * - 21
     - The input pair's n-well is on tail beside the vdd n-well, and the tail device joins the two nets in the deck's view, so their spacing is not checked: a 0.75 um gap passed.
     - serious
     - The wells stay at least 2.2 um apart by construction.
     - a test of the built OTA GDS that measures the gap between n-wells of different nets, and the same test for the CMFB

Review of the third release and of the plan for the fourth and fifth
--------------------------------------------------------------------

The third release was read as a design review: circuits, layout scripts with their GDS and extractions, every bench and measurement script, the model bench, the controller's benches and flow, the planted faults and the documents, with probe runs at single corners. The plans for power-down, the narrow-channel mode, the I/Q pair and the whole-channel layout were read against the built design. Every row of the specification was met on the extracted blocks at the four corners. The lines below are numbered on from the table above. Where the cover is a later release, the line says so.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 22
     - The response peaks 1.25 to 1.50 dB above the 1 MHz gain at 33 to 89 kHz at every code and corner, from Rf's distributed body capacitance, and 0.31 dB remains at 312.5 kHz at fast_hot. No figure showed it.
     - serious
     - The ac bench prints the peak and the in-band flatness from 312.5 kHz to 8.125 MHz. A 0.14 pF capacitor from a quarter of Rf to the output cancels the lag, and the peak is now under 0.1 dB. Three placements are recorded in the design notes.
     - rows flatness (at most 1.0 dB) and highpass_peak (at most 0.5 dB) at every code and corner
   * - 23
     - The model row compares only the 1 MHz gain magnitude, which the capacitor ratios set, so halving the model's DC gain or reversing its sign hardly moves it, and the model's bandwidth and corner are never compared.
     - serious
     - The model bench compares the -3 dB bandwidth at every code, the high-pass corner in both modes and the 1 MHz phase, and the model carries Rf's body capacitance and the source's pole.
     - model rows at every corner; a test of the model with finite gain against the analytic closed loop
   * - 24
     - No drawn block carries the kit's no-fill layers, and neither density nor antennas are checked. Chip fill could land over the input pair and beside the summing leads, and a long route to a control input breaks the antenna ratio.
     - serious
     - No-fill layers over the arrays, the input pair, the sense resistors and Rf, an antenna diode at each control input of the macro, and the kit's antenna deck run on the macro.
     - not built yet: the whole-channel macro of the fifth release (signoff/pending)
   * - 25
     - The planted fault summing_wire_on_output was caught only because the model took Cf from the array alone.
     - moderate
     - Cf in the model is the summing node's whole coupling to the output, with which the model tracks the old fault, so that patch was removed. The model fault was planted again on purpose in the channel's top-level wiring, which the block runs do not see: the n side's fast gate taken from pd.
     - the model_highpass_fast row, which the fault tests/faults/fast_gate_on_pd.patch fails (CI run on c385073)
   * - 26
     - The flow script failed only on lines that start with an error, so a constraint that matches nothing left a port untimed with positive slack. Antennas were not read.
     - moderate
     - The flow bench fails on constraint objects that match nothing and on unconstrained endpoints, and prints the antenna count.
     - flow bench; row flow_antennas; tests of the readers
   * - 27
     - The output common mode runs from -35 to +25 mV against vcm, and HD3 was never run with it. The CMFB tails sit side by side, and the CMFB diode row and the OTA's load row have no end dummies.
     - moderate
     - The CMFB tails are interdigitated and both rows have end dummies. HD3 was run at slow_hot with vcm offset by the worst output common-mode error.
     - DRC and LVS of vga_ota and vga_cmfb; the HD3 run in the design notes
   * - 28
     - The HD3 input is fixed, so the output amplitude follows the gain of the corner.
     - minor
     - The hd3 deck sets its drive from the 1 MHz gain of the same run, and the post script refuses a run more than 2 % from 0.8 Vpp.
     - hd3 row; a test of the post script at amplitudes off the target
   * - 29
     - Nothing showed that the reset test can see an unknown output.
     - minor
     - A test builds the reset test against a patched copy of the controller that leaves pd out of reset, and expects unknowns.
     - tests/test_reset_test.py
   * - 30
     - The settle and function benches run at reltol 1e-3 with the worst settle figure under 1 mV.
     - minor
     - The worst settle sample was rerun at 1e-4, and both figures are recorded.
     - design notes
   * - 31
     - Nine quantities had two values across the documents, and some text was stale.
     - minor
     - One value each, with the run that made it.
     - README, datasheet and design notes
   * - 32
     - CI took 36 to 39 minutes, 25 of them in the settle row's fault.
     - minor
     - The hold fault is aimed at the logic bench, which the same slip fails, and the settle row keeps its samples.
     - CI time in the README
   * - 33
     - Once the whole channel is one extraction, the circuit fault patches no longer apply or are refused by LVS before any figure moves.
     - serious
     - Circuit faults change a schematic and its layout script together, the model fault goes into the macro's top-level wiring, and every patch applies after each release.
     - not built yet: the whole-channel macro of the fifth release
   * - 34
     - The channel's configuration is of kind models, with no layout checks, and the new leaves had no locked limits.
     - serious
     - Locked limits files for vga_switch, vga_feedback, vga_bias and vga_channel, and a configuration of kind analog for the macro.
     - the copies of the locked files in signoff/; the configurations are listed in signoff/pending until the fifth release draws the blocks
   * - 35
     - Pulling cmfb to vss in power-down cuts only the first-stage loads. The second-stage drivers keep about 200 uA each into the output clamps and the vcm source.
     - serious
     - pd also pulls mid_p and mid_n to vss, and the power-down row counts the vdd and vcm currents together.
     - rows pd_current_typical and pd_current
   * - 36
     - The I/Q phase row has no margin: 1.17 deg at 3 sigma at slow_hot, mostly from the bias mirror.
     - serious
     - A larger bias mirror, a design aim of 0.7 deg, and the reference match stated as a condition of use.
     - not built yet: the I/Q pair (signoff/pending)
   * - 37
     - The new benches add 35 to 40 CPU-minutes to CI.
     - moderate
     - Narrow-mode lanes inside the ac, noise and stability decks, the iq bench at code 3 only, and the hold fault on a short row (32).
     - CI time in the README; the narrow mode and I/Q pair are not built yet
   * - 38
     - With a chip reference that stays on in power-down, the bias mirror sinks its 20 uA through the pbias pull-up.
     - moderate
     - A transmission gate opens the ibias path in power-down, and the power-down bench's reference is a kit PMOS mirror output.
     - rows pd_current_typical and pd_current
   * - 39
     - Placing each array beside the output that closes its loop makes the summing leads cross above the OTA.
     - minor
     - Cross the outputs inside or beside the OTA, or let each summing lead change layer once, symmetrically.
     - not built yet: the whole-channel macro of the fifth release
   * - 40
     - The narrow mode was expected to raise the phase margins, but the degenerated CMFB costs the common-mode loop about 8 deg.
     - minor
     - Both margins measured in both modes.
     - not built yet: the narrow-channel mode (signoff/pending)

Review of the fourth release, part one, and of the revised power-down plan
-------------------------------------------------------------------------

The first part of the fourth release was read as a design review (the power-down devices, the tap capacitor, the ibias gate, the two changed layout scripts, the power-down bench, the controller and its benches, the model and its bench, the flow, the tests and the documents), with probe runs at single corners. The revised power-down plan and the plan for the model bench were then read against the built design. The lines below are numbered on from the table above.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 41
     - The README has no table of results, and its text points to tables that were deleted.
     - serious
     - The README opens with what the IP is, its block diagram and a results table of every row with its limit, worst figure, corner and margin, written by doc/characteristics.py from the runs of make datasheet, naming the commit that they simulated.
     - tests/test_characteristics.py (every row of the configuration, the worst in both orders, a missing row or corner fails)
   * - 42
     - The power-down figure subtracts the current that the output clamps push into vcm from the vdd current (2.99 uA read for 4.06 uA drawn at fast_hot), and no document says that vcm must sink current.
     - serious
     - The row is the vdd current plus what vcm delivers, and the current that vcm sinks is printed apart and given at each corner in the datasheet as a condition on the vcm source.
     - rows pd_current_typical and pd_current; the post script's test with a sinking vcm source; the datasheet's table of conditions
   * - 43
     - enable reaches the pd, fast and count flops without a synchroniser, and an unknown enable reads as high.
     - serious
     - enable is shifted through two flops, enable itself rather than a constant, and pd is taken from the second.
     - logic bench (logic_bench row); reset test; the reset test's own test with enable never driven
   * - 44
     - pd follows enable only on clock edges, so a receiver that stops the clock as it lowers enable leaves the channel on.
     - serious
     - enable's fall asserts pd and fast asynchronously, and its release is synchronised and timed as a recovery and removal check.
     - logic bench and controller testbench with the clock stopped; the powerdown bench, whose clock stops before enable falls; flow rows
   * - 45
     - In power-down the model puts its outputs at vcm plus CM_ERROR while the channel clamps them to vcm, and the testbench checks it only with CM_ERROR at zero.
     - moderate
     - Both outputs exactly on vcm while pd is high; the logic bench runs the model with OFFSET of 10 mV and CM_ERROR of 5 mV.
     - logic bench
   * - 46
     - The model bench is 858 lines of netlist parsing, nodal solving, fitting and searching, and what the model computes cannot be read in one place.
     - serious
     - Five plain block decks print the figures, each model parameter follows from them by one equation in a script of under 300 lines, Rf is the drawn ladder of 8 pieces with its tap, and one Icarus run sweeps every frequency.
     - model rows at every corner; the planted fault fast_gate_on_pd; tests/test_model_bench.py
   * - 47
     - The wake-up figure is the end of the 255-cycle hold by construction, while the channel settles within 0.26 to 0.84 us.
     - moderate
     - The powerdown bench prints the channel's own settling after pd falls, and the hold is sized by the rule of line 51.
     - row pd_settle (at most half the hold) and row wakeup
   * - 48
     - The ibias transmission gate drops 139 mV at slow_cold, and its comment names the wrong node.
     - minor
     - The gate is widened so that the pin needs less than 0.6 V at slow_cold, its comment names the pin, and the datasheet gives the pin voltage at each corner.
     - the supply bench's ibias_pin_v figure; the datasheet's table of conditions
   * - 49
     - The characteristics generator types its limits, shows none for the model rows, and drops a model figure that is missing at every corner.
     - minor
     - Limits are read from the configurations, and a figure missing at one corner or at all of them fails the generator.
     - tests/test_characteristics.py
   * - 50
     - In the drawn OTA the two mid pull-down devices are not mirrored, and in the CMFB the hold devices reach outn on Metal2 and outp on Metal3.
     - minor
     - Both mirrored about the block's axis, on the same layers; the design notes give each half's extracted node capacitances.
     - DRC and LVS of vga_ota and vga_cmfb; tests of the built GDS; design notes
   * - 51
     - Twice the slowest settling was taken from steady power-downs only, and an input common-mode step at enable's rise was not run: +0.15 V takes 3.2 us at slow_cold, +0.3 V 6.1 us, and +0.6 V latches the outputs.
     - serious
     - One hold of 160 cycles (4.0 us), sized by the rule: at least twice the slowest settling without a step over the corners, the crossings and the power-up sequence (1.54 us), and long enough for a +0.15 V step at enable's rise at every corner (3.08 us at slow_cold). The mixer's common mode must reach its receive level before enable rises.
     - row pd_step_settle (the pd_step bench, within the hold); design notes for the sizing runs and the +0.3 and +0.6 V steps
   * - 52
     - With separate power-up and wake-up holds the hold after reset depends on whether rst_n or enable was released last.
     - serious
     - One hold length, loaded on the edge that lowers pd whichever release came last.
     - row startup_enable; logic bench with both release orders and together
   * - 53
     - The power-down bench's tone returns at a fixed time, so a shorter hold leaves the gain's fit window partly without input.
     - moderate
     - The tone starts 1.5 us after the hold ends, and the post script refuses a tone outside 1.3 to 1.7 us after the hold or a fit window whose input is not the steady burst's.
     - row wakeup_gain; the post script's tests
   * - 54
     - A synchroniser that shifts in a constant 1 leaves pd known when enable is unknown.
     - moderate
     - enable itself is shifted in.
     - reset test's own test with enable never driven
   * - 55
     - Adding the magnitudes of the vdd and vcm currents counts the clamps' current twice.
     - minor
     - The vdd current plus only what vcm delivers.
     - rows pd_current_typical and pd_current; the post script's test

Ladrix baseband VGA channel
===========================

Ladrix is one channel of a baseband variable-gain amplifier for a direct-conversion IEEE 802.11a receiver. One channel follows each quadrature mixer. It gives 0, 6, 12 or 18 dB from a two-bit code, blocks the mixer's DC offset, and drives a 1 pF ADC sampling capacitor on each output. It is built on the sg13_lv devices of IHP SG13G2 and runs from 1.08 to 1.32 V over -40 to 125 C.

The channel is a capacitive-feedback amplifier around a fully differential two-stage Miller OTA with a PMOS input pair. On each side a cap_cmim array of 1, 1, 2 and 4 units of 0.5 pF couples the input to the summing node, and one unit (Cf) closes the loop, so the gain is a capacitor ratio and the array itself blocks the input's DC. An rhigh resistor of 22 Mohm (Rf) across each Cf sets the high-pass corner and holds the OTA at unity gain at DC, so the OTA's offset reaches the output unamplified at every code. A 0.14 pF cap_cmim (Ctap) from a tap a quarter of the way along Rf, counted from the summing node, to the output cancels the lag of Rf's body capacitance, which would otherwise make the response peak about 1.4 dB above the in-band gain just above the corner. A 200 kohm rppd branch (Rfast) with a series switch can be closed across each Cf to raise the corner about 100 times while the channel settles. A resistive-sense common-mode loop holds the output common mode at vcm.

Segments are switched at their top plates. A connected segment ties its top plate to the summing node, and a parked one ties it to vcm, so the input sees eight units at every code and a code change moves none of the mixer's DC onto the summing node. The controller decodes the code into segment enables and closes the fast-settle branch during reset, for 160 cycles of the 40 MHz clock (4.0 us) after reset, and for a programmed number of cycles after every code change. While its enable input is low it powers the channel down through pd, without needing the clock, and it wakes the channel with the same 160-cycle hold as after reset.

Block diagram
-------------

::

                    +-- Rf/4 --+------ 3 Rf/4 (rhigh) ------+
                    |          +-- Ctap (0.14 pF) ----------+
                    +-- sw -- Rfast (rppd) -----------------+
                    +------------- Cf (1 unit) -------------+
                    |                                       |
    inp --+-[1]-x1a-+ connect                               |
          +-[1]-x1b-+ (to sum_p)    sum_p --> OTA --> outn -+--- 1 pF
          +-[2]-x2 -+ park          sum_n --> OTA --> outp ----- 1 pF
          +-[4]-x4 -+ (to vcm)      CMFB: outp, outn sensed, held at vcm
    inn --  the same array and feedback on the n side, from sum_n to outp

          gain_code[1:0], settle_cycles[7:0], enable, clk, rst_n
                    |
               vga_control --> en1, en2, en4, fast, pd

The channel is non-inverting at its ports: in band, v(outp) - v(outn) = +G (v(inp) - v(inn)).

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 18 12 30 40

   * - Pin
     - Direction
     - Level
     - Function
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V, 0 V
     - vss is also the substrate
   * - inp, inn
     - input
     - any DC within the supplies
     - mixer output, 1 kohm differential source in every bench
   * - outp, outn
     - output
     - 0.4 V common mode, 0.8 Vpp differential full scale
     - to a 1 pF sampling capacitor on each side
   * - vcm
     - input
     - 0.4 V
     - output common-mode reference and park level, driven through 100 ohm; in power-down the source must sink the current given below
   * - ibias
     - input
     - 20 uA into the pin, at the pin voltage given below
     - bias current, from a reference that may stay on in power-down
   * - en1, en2, en4
     - input
     - CMOS, vdd
     - connect the second single unit, the two-unit and the four-unit segments
   * - fast
     - input
     - CMOS, vdd
     - closes the fast-settle branch
   * - pd
     - input
     - CMOS, vdd
     - powers the channel down while high, from the controller

Controller
----------

vga_control runs on the 40 MHz clock. gain_code and settle_cycles are synchronous to it. rst_n and enable both assert asynchronously and release through two-stage synchronisers.

.. list-table::
   :header-rows: 1
   :widths: 22 12 66

   * - Port
     - Direction
     - Function
   * - clk
     - input
     - 40 MHz clock
   * - rst_n
     - input
     - active-low reset
   * - gain_code[1:0]
     - input
     - 0 to 3 for 0, 6, 12 and 18 dB, registered on the clock
   * - settle_cycles[7:0]
     - input
     - hold length after a code change in clock cycles, pin-programmed
   * - enable
     - input
     - low powers the channel down at once, high wakes it through a synchroniser
   * - en1, en2, en4
     - output
     - 000, 100, 110 and 111 for codes 0 to 3
   * - fast
     - output
     - high during reset, while pd is high, and while the hold counter runs
   * - pd
     - output
     - high during reset and while enable is low, to the channel's pd pin

The code register takes gain_code on every edge, and the enables follow on the next edge. On the edge where the enables change, the hold counter loads the larger of settle_cycles and its remaining count, and fast stays high until the count reaches zero. A change during a hold therefore extends it and never cuts it short, and a count of zero gives no hold. Reset parks every segment (code 0) and holds fast.

Power-up, power-down and wake-up
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

enable is treated like rst_n. Its fall asserts pd and fast at once, without a clock edge, so the 40 MHz clock may be stopped as soon as enable is low. Its rise is shifted through two flops, and pd is taken from the second, so pd cannot go metastable and an unknown enable gives an unknown pd. enable must come from a glitch-free flop output, because a low pulse longer than the flops' minimum clear width powers the channel down and costs a whole hold.

While pd is high the hold counter waits at its full count, so the hold starts on the edge that lowers pd, whichever of rst_n and enable was released last. Power-up after reset and wake-up after power-down are one sequence and end with the same hold of 160 cycles. The code register and the enables keep following gain_code while enable is low and the clock runs, so a code can be set while the channel is powered down. A code change that reaches the enables on the edge that lowers pd gets the 160-cycle hold alone, and a change one edge later follows the rule above.

.. list-table::
   :header-rows: 1
   :widths: 34 10 10 16 30

   * - Event
     - pd
     - fast
     - en1, en2, en4
     - Hold counter
   * - rst_n low (asynchronous)
     - high
     - high
     - 000
     - loads 160
   * - enable low (asynchronous)
     - high
     - high
     - follow the code
     - loads 160
   * - every edge while pd is high
     - high
     - high
     - follow the code
     - stays at 160
   * - 2nd edge after enable rises, or 4th after rst_n rises, whichever is later
     - falls
     - high
     - follow the code
     - stays at 160
   * - 160th edge after pd falls
     - low
     - falls
     - follow the code
     - reaches zero

In the channel, pd high pulls pbias to vdd, so every PMOS source is off, pulls cmfb low to turn off the first-stage loads, and pulls both first-stage outputs low, so that the second-stage drivers cannot sink their current into the output hold. Two NMOS switches hold outp and outn on vcm, and a series switch opens the ibias path, so that a chip reference that stays on is not sunk. With fast held, the summing nodes follow the outputs through Rfast, so the input array and Cf rest at their operating points and the channel wakes into them. The Miller capacitors rest about 0.4 V from their operating points and recharge within the hold. The switch drivers stay powered, so the parked plates stay on vcm.

The clock must run from the rise of enable (or of rst_n) until the hold has ended, because pd falls and the hold ends on clock edges. A clock stopped during the hold leaves fast high, with the high-pass corner about 100 times higher.

The hold length follows a rule: at least twice the channel's slowest settling after pd falls without an input step, over the four corners, the six crossed corners and the power-up sequence, and long enough that a +0.15 V input common-mode step arriving as enable rises is taken up within it at every corner. The figures behind it are in the design notes, and the settling inside the hold at each corner is in the table of conditions below.

The controller is taken through the kit's OpenROAD flow by benches/flow.sh with flow/config.mk and flow/constraint.sdc (40 MHz clock, 5 ns input and output delays on every port, enable and rst_n included, and 0.1 pF on every output). The routed block has 192 cells, 18 of them flip-flops, on a die of 103.7 by 103.7 um. It is timed on the flow's own extraction at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners, each loaded alone, with a derate of 5 % early and late on cells and nets.

.. list-table::
   :header-rows: 1
   :widths: 50 20 30

   * - Check
     - Limit
     - Result
   * - worst setup slack, slow and fast
     - at least 0 ns
     - 17.54 ns (slow)
   * - worst hold slack, slow and fast
     - at least 0 ns
     - 0.098 ns (fast)
   * - detailed-route violations
     - none
     - 0
   * - antenna violations, detailed router's check
     - none
     - 0
   * - failed checks of the testbench around the model, Icarus and Verilator
     - none
     - 0 of 50,860 in Icarus and 0 of 50,189 in Verilator
   * - outputs unknown after reset, Icarus
     - none
     - 0 in 10,435 samples

The testbench (tb/vga_channel_tb.sv) drives the controller and the model together. It steps every ordered pair of codes at settle_cycles of 0, 1, 40 and 255, changes the code just before and after a clock edge, during a hold and during reset, and checks the enables, fast and pd against a reference on every cycle, the hold length of each change, and the model's output when fast falls. Its power-down sequences lower enable from a steady code and during a hold, lower it while the clock is stopped and raise it before the clock restarts, pulse it low for less than a clock period, change the code while the channel is powered down, toggle enable on successive edges and close to a clock edge, and release reset and enable in either order and together. Each wake-up is checked for the full 160-cycle hold whatever settle_cycles holds, and the model runs with a non-zero OFFSET and CM_ERROR, with both outputs checked to be exactly vcm while pd is high. The reset test (tb/vga_reset_tb.sv) asserts reset at power-up with every input unknown, enable included, during a hold, at and near clock edges, during power-down, together with enable low, and at fixed-seed random times, and counts unknown outputs, pd among them, on both clock edges. A test of the project runs it once more with enable never driven and expects unknown outputs. These figures come from ``signoff sim signoff/ladrix.toml logic flow --out build/datasheet_logic``, the controller run of ``make datasheet`` on commit d91d5b3. The cell count and the die are read from the routed database that this run leaves in build/flow.

Operating conditions
--------------------

Every figure below is given at the four corners of the specification. The typical column is tt, and minimum and maximum are taken over all four.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - Devices
     - vdd
     - Temperature
     - Passives
   * - tt
     - typical
     - 1.20 V
     - 27 C
     - typical
   * - slow_cold
     - slow
     - 1.08 V
     - -40 C
     - worst case
   * - slow_hot
     - slow
     - 1.08 V
     - 125 C
     - worst case
   * - fast_hot
     - fast
     - 1.32 V
     - 125 C
     - best case

Every bench drives the channel from a 1 kohm differential source at 0.6 V common mode, loads each output with 1 pF, drives vcm at 0.4 V through 100 ohm and ibias with 20 uA from vdd. Benches with the controller run its RTL in ngspice through a kit buffer cell at the clock input.

Electrical characteristics
--------------------------

The source column says what was simulated. Extracted means that vga_ota, vga_cmfb and both vga_array instances come from their drawn layouts (Magic's capacitance extraction, parallel fingers merged) and the switches, feedback and bias from their netlists with the kit's junction areas and estimated wire loads. Schematic means every block from its netlist. Model means rtl/vga_channel_model.sv with the parameters of the model bench's block runs at the same corner.

The table is written by doc/characteristics.py from the runs of ``make datasheet`` on commit d91d5b3, at the four corners, and is not edited by hand:

- extracted: ``signoff sim signoff/ladrix.toml ac noise hd3 supply stability function startup startup_enable recovery cm_step --corner tt,slow_cold,slow_hot,fast_hot --out build/datasheet``
- power-down: ``signoff sim signoff/ladrix.toml powerdown pd_step --out build/datasheet_powerdown``, extracted, at the corners of their rows (the four corners)
- controller: ``signoff sim signoff/ladrix.toml logic flow --out build/datasheet_logic``, for the README's results table
- schematic: ``signoff sim signoff/ladrix.toml ac noise hd3 supply stability --schematic --corner tt,slow_cold,slow_hot,fast_hot --out build/datasheet_schematic``
- model: ``signoff sim signoff/ladrix.toml model --corner tt,slow_cold,slow_hot,fast_hot --out build/datasheet_model``
- mismatch, for the offset and settle rows: ``signoff sim signoff/ladrix.toml offset settle --corner tt,slow_cold,slow_hot,fast_hot --out build/datasheet_mismatch`` (``make mismatch``), extracted, over the fixed-seed samples of their rows

The offset row gives the worst code's mean and 3 sigma over the samples, the larger of the mean less and plus 3 sigma in magnitude, and the settle row the largest error of any sample after either change. Both leave the minimum out. Where a row has one value for each code, mode or step, the typical column gives their range at tt. The power-down rows come from the powerdown bench, which runs code 3 through the controller with enable low for 13 us, the clock stopped from 0.1 us before enable falls until 0.1 us before it rises, and a chip reference, a kit PMOS mirror from vdd, left on. Its power-down current is the mean current from vdd plus any mean current that the vcm source delivers into the channel, over 2 us from 10 us after pd rises. The current that vcm sinks has already come from vdd, and is given apart. The settling rows count from pd falling until the outputs and summing nodes stay in the start-up bands around their values before power-down, once with a quiet input and once in the pd_step bench, which runs the same sequence with the input common mode rising 0.15 V as enable rises. The wake-up tone starts 1.5 us after the hold ends. The start-up row is given for reset released 1 us after vdd reaches 90 % with enable high, and with enable raised 2 us after reset. The model's rows compare it with the extracted channel at the same corner, in the model bench's own run of the transistors.

.. include:: characteristics.rst

The supply current is the same in both sources, because extraction adds only capacitance.

Conditions at each corner
~~~~~~~~~~~~~~~~~~~~~~~~~

The voltage that the ibias pin needs with 20 uA flowing in (supply bench), the currents in power-down that the vcm source must take, and the wake-up sequence at each corner, from the extracted and power-down runs above:

.. include:: corners.rst

Typical curves
--------------

Gain against frequency at every code, extracted, from the extracted run above (tt solid, the other three corners dotted):

.. image:: plots/gain.png

Input-referred noise density at code 3, extracted, from the same run:

.. image:: plots/noise.png

Code changes with the controller in the loop (function bench at tt, extracted): the code steps from 0 to 3 with settle_cycles of 40 under a 50 mVpp 1 MHz tone, after the power-up hold. fast closes the fast-settle branch for 1 us after each change:

.. image:: plots/code_change.png

These three curves are drawn by doc/plots/datasheet.py from the extracted run of ``make datasheet`` on commit d91d5b3. The overload curve in the application notes is drawn by the same script from the ``make overload`` run on the current design.

Real-number model
-----------------

rtl/vga_channel_model.sv models the channel from its block parameters, with the controller's enables, fast and pd as its inputs, so code changes, the hold and power-down behave as they do on silicon. It runs in Icarus Verilog and in Verilator (with --timing), on its own 50 ps step. On each side the connected input capacitance Cc is C1A plus C1B, C2 and C4 as en1, en2 and en4 connect them, and the parked segments stay on the input behind the park switches. The model follows these equations.

- The input node holds C_INPUT, every unit and its wiring, behind the source's R_SOURCE (500 ohm a side). Each connected unit reaches the summing node through R_CONNECT, and each parked unit reaches vcm through R_PARK.
- The OTA is A0 / ((1 + s/wa)(1 + s/wp2)), with wa = 2 pi F_UNITY / A0 and wp2 = 2 pi F_P2. CF is everything that couples the summing node to the output besides Rf, and CP is everything else on the summing node.
- The loop of input node, segments, summing node and OTA is solved as one closed-loop filter, so the in-band gain is Cc over CF, and the bandwidth and the 1 MHz phase carry the source's pole and the switches.
- Rf is a ladder of RF_PIECES equal pieces with half of each piece's share of RF_BODY at either end, and C_TAP from its node RF_TAP (counted from the summing node) to the output. The ladder's nodes move by the trapezoidal rule, and Rfast joins the summing node to the output while fast is high, which gives both high-pass corners and the shape of the response around them.
- A segment that connects brings the charge of its top plate, parked at vcm, so the OTA's offset steps the output by the segment's capacitance over CF times that offset, and the hold removes the step.
- The outputs sit at vcm plus CM_ERROR, and at DC the differential output is OFFSET. While pd is high both outputs sit exactly at vcm and the summing nodes float on their charge, which Rfast carries to the outputs while fast is held, so the model wakes as the channel does.

The model bench (benches/model.py) runs five plain decks of the blocks at the corner that it is given, and each deck prints its figures. benches/model_ota.sp runs the OTA open loop inside its channel load and gives A0, the 1 MHz gain, the frequency at which the gain is 9 with its phase, the input capacitance and the output common mode. model_array.sp gives each segment's capacitance and the direct coupling from the input to the summing node, model_summing.sp the summing node's coupling to the output and to everything else and the input node's capacitance, model_feedback.sp Rf, Rf in parallel with Rfast, and the feedback block's capacitance at 10 Hz and 100 MHz driven from its summing-node end, and model_switch.sp the switches' resistances. Each model parameter then follows from these figures by one equation in the script.

- F_UNITY is A0 times the first pole, and the first pole is 1 MHz divided by the square root of one less than the square of A0 over the 1 MHz gain.
- F_P2 is the frequency at which the gain is 9, divided by the tangent of the phase lag there less the first pole's lag.
- RF_BODY and C_TAP follow from the feedback block's capacitance at its two ends and two frequencies, for the drawn ladder of 8 pieces with the tap on its second node, so nothing is fitted.
- RFAST is found from the measured parallel resistance of Rf and Rfast, with Rf taken back out.
- CF is the summing node's coupling to the output plus Rf's high-frequency share, and CP is the rest of the summing node together with the OTA's input.

The bench then runs the transistor channel in ngspice (benches/model_channel.sp, which includes circuits/vga_channel.spice itself) at every code with fast low and with fast held, and the model in one Icarus run, in which each code plays one period of tones, 40 a decade, in three sweeps (1 to 200 MHz, 2 kHz to 1 MHz, and 0.2 to 10 MHz with fast held). The model's gain at each tone comes from a least-squares fit, and its -3 dB points are interpolated in dB against log frequency between tones at most 15 % apart, which errs by under 0.5 % on a one- or two-pole corner. The two are compared on the 1 MHz gain and phase, the -3 dB bandwidth and both high-pass corners at every code.

The parameters below come from the model run of ``make datasheet`` above (build/datasheet_model) and are written into the table by doc/characteristics.py.

.. include:: model_parameters.rst

OFFSET is below 0.3 uV at every corner, because the runs have no mismatch. The model's distance from the transistors on each compared figure is in the electrical characteristics above, every one within its row.

Drawn blocks
------------

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Block
     - Outline
     - Area
   * - vga_ota
     - 113.6 x 94.5 um
     - 10,735 um2
   * - vga_cmfb
     - 69.0 x 78.1 um
     - 5,385 um2
   * - vga_array (one side, used twice)
     - 125.2 x 112.2 um
     - 14,047 um2

The outlines are those of the GDS that ``make layout`` builds on commit d91d5b3. Each block is drawn by a klayout.db script under layout/, and its own configuration (``signoff run signoff/vga_ota.toml`` and its two siblings) checks it in the kit's DRC and LVS decks. vga_ota and vga_cmfb, with their power-down devices mirrored about the block's axis, were clean in ``signoff run`` of their configurations at commit 7d7271a, and vga_array, whose layout has not changed since, in the CI run on commit 1c84898. The pictures are rendered from the built GDS by doc/plots/layouts.py.

.. image:: plots/vga_ota.png

.. image:: plots/vga_cmfb.png

.. image:: plots/vga_array.png

Application notes
-----------------

Input common-mode steps without a reset
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The array couples an input common-mode step onto the summing nodes, about 0.6 of the step at code 3, and in normal mode only Rf brings them back (about 1 ms at slow_cold). At slow_cold the channel keeps its 1 MHz gain within 0.5 dB 10 us after a step of +0.15 V or -0.3 V. A larger rising step takes the input pair out of headroom. The mixer's common mode must therefore stay within +0.15 V and -0.3 V of its level at the last reset, wake-up or code change (``signoff sim signoff/ladrix.toml cm_step --corner slow_cold --at step=0.15,0.2,0.25,0.3,0.35``, extracted, recorded in the design notes). That sweep was run at commit defa195, and the design has changed since by the Rf tap capacitor and the power-down devices. The cm_step row, rerun on the current design in the table above, holds +0.15 V and -0.15 V at every corner.

Reset after the mixer turns on
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

When the mixer turns on, the input common mode steps from 0 to 0.6 V. At code 3 and 1.08 V this lifts the summing nodes far enough to turn the input pair off and latch the outputs. A reset of 1 us closes the fast-settle branch and frees the channel, which is back in its start-up bands within the time of the recovery row in the table above, counted from the start of the reset. The system should assert rst_n for at least 1 us after the mixer is turned on, or change the code, which closes the branch for settle_cycles.

Powering down between packets
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

802.11a allows 16 us (SIFS) between the end of a transmission and the next reception. The receive channels can be powered down while the station transmits, by holding enable low, and woken by raising enable when the transmission ends. The wake-up row allows 8 us from enable rising until the outputs and summing nodes have settled and fast has fallen. The channel wakes in about 4 us, the hold and the two synchroniser edges, which leaves three quarters of the 16 us to the rest of the receiver. The gain code for the next reception can be set while the channel is powered down.

The clock may stop once enable is low, and must run from the rise of enable until the 160-cycle hold has ended. The chip reference can stay on, because pd opens the ibias path. The vcm source must sink the current given in the table of conditions at each corner, which the off output sources leak through the output hold. The mixer's common mode must reach its receive level before enable rises. The hold takes up a +0.15 V common-mode step that arrives as enable rises at every corner, but at slow_cold a +0.3 V step is not taken up within it, and a +0.6 V step (a mixer turned on with the channel) latches the outputs at 0.6 V until the next power-down or reset (design notes). The power-down current is set by leakage. Its rows hold it to 1 uA at tt and 10 uA at every corner, and the measured figures are in the table above.

Recovery from overload
~~~~~~~~~~~~~~~~~~~~~~

At code 3 an input tone of four times full scale (0.4 Vpp differential at 1 MHz, for ten cycles) drives both outputs into clipping. When the overload ends, the differential output is left with an error that peaks about 2 to 3 us later and decays with Rf times Cf:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Time after the overload ends
     - 2 us
     - 5 us
     - 10 us
   * - Output error (mV)
     - 18.4
     - 14.7
     - 6.1

From ``make overload`` (``signoff sim benches/records.toml overload --corner fast_hot --schematic``), schematic, fast_hot, on commit d91d5b3 with the Rf tap capacitor, the power-down devices and the widened ibias gate. At commit f9c8e85, before both, the same run gave 22.7, 19.6 and 6.6 mV. A code change or a reset after an overload closes the fast-settle branch, whose time constant with Cf is about 0.1 us (RFAST times CF in the model's parameters), in place of the 6 us of Rf times Cf at fast_hot. This was not simulated.

.. image:: plots/overload.png

Long records
------------

These runs are too long for CI and are make targets. Their results are recorded here, failures included, each with the commit of its run. The offset300 and crossed records were made on an earlier design, before the Rf tap capacitor and the power-down devices were added. The power-down and start-up benches were run at the six crossings for the hold's length, and those results are in the design notes.

.. list-table::
   :header-rows: 1
   :widths: 22 38 40

   * - Target
     - Run
     - Result
   * - ``make offset300``
     - ``signoff sim signoff/ladrix.toml offset --corner tt,fast_hot --samples 300``, extracted, at commit f9c8e85
     - every code within 15 mV at 3 sigma: worst 2.67 mV at fast_hot (code 3), 1.97 mV at tt. Single samples from -2.44 to +2.48 mV. Gate current into the summing node at most 1.36 nA at fast_hot. Output common mode against vcm from -40.9 to +21.8 mV. Nothing failed.
   * - ``make crossed``
     - six crossings of process, supply, temperature and passives on the extracted blocks, without mismatch (benches/crossed.toml), at commit dabeb5b
     - every row run was met. Worst bandwidth 18.2 MHz, noise 33.8 uVrms, common-mode phase margin 59.4 deg, HD3 -71.8 dBc. Offset, settle and function were not run there. The results are in the design notes.
   * - ``make overload``
     - ``signoff sim benches/records.toml overload --corner fast_hot --schematic``, at commit d91d5b3
     - 18.4 mV 2 us and 14.7 mV 5 us after a 4x overload at code 3 (see above). No limit applies.

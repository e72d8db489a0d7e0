Ladrix baseband VGA channel
===========================

Ladrix is one channel of a baseband variable-gain amplifier for a direct-conversion IEEE 802.11a receiver. One channel follows each quadrature mixer. It gives 0, 6, 12 or 18 dB from a two-bit code, blocks the mixer's DC offset, and drives a 1 pF ADC sampling capacitor on each output. It is built on the sg13_lv devices of IHP SG13G2 and runs from 1.08 to 1.32 V over -40 to 125 C.

The channel is a capacitive-feedback amplifier around a fully differential two-stage Miller OTA with a PMOS input pair. On each side a cap_cmim array of 1, 1, 2 and 4 units of 0.5 pF couples the input to the summing node, and one unit (Cf) closes the loop, so the gain is a capacitor ratio and the array itself blocks the input's DC. An rhigh resistor of 22 Mohm (Rf) across each Cf sets the high-pass corner and holds the OTA at unity gain at DC, so the OTA's offset reaches the output unamplified at every code. A 200 kohm rppd branch (Rfast) with a series switch can be closed across each Cf to raise the corner about 100 times while the channel settles. A resistive-sense common-mode loop holds the output common mode at vcm.

Segments are switched at their top plates. A connected segment ties its top plate to the summing node, and a parked one ties it to vcm, so the input sees eight units at every code and a code change moves none of the mixer's DC onto the summing node. The controller decodes the code into segment enables and closes the fast-settle branch during reset, for 255 cycles of the 40 MHz clock after reset, and for a programmed number of cycles after every code change.

Block diagram
-------------

::

                    +------------- Rf (rhigh) --------------+
                    +-- sw -- Rfast (rppd) -----------------+
                    +------------- Cf (1 unit) -------------+
                    |                                       |
    inp --+-[1]-x1a-+ connect                               |
          +-[1]-x1b-+ (to sum_p)    sum_p --> OTA --> outn -+--- 1 pF
          +-[2]-x2 -+ park          sum_n --> OTA --> outp ----- 1 pF
          +-[4]-x4 -+ (to vcm)      CMFB: outp, outn sensed, held at vcm
    inn --  the same array and feedback on the n side, from sum_n to outp

          gain_code[1:0], settle_cycles[7:0], clk, rst_n
                    |
               vga_control --> en1, en2, en4, fast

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
     - output common-mode reference and park level, driven through 100 ohm
   * - ibias
     - input
     - 20 uA into the pin
     - bias current
   * - en1, en2, en4
     - input
     - CMOS, vdd
     - connect the second single unit, the two-unit and the four-unit segments
   * - fast
     - input
     - CMOS, vdd
     - closes the fast-settle branch

Controller
----------

vga_control runs on the 40 MHz clock. gain_code and settle_cycles are synchronous to it. rst_n asserts asynchronously and releases through a two-stage synchroniser.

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
     - hold length in clock cycles, pin-programmed
   * - en1, en2, en4
     - output
     - 000, 100, 110 and 111 for codes 0 to 3
   * - fast
     - output
     - high during reset and while the hold counter runs

The code register takes gain_code on every edge, and the enables follow on the next edge. On the edge where the enables change, the hold counter loads the larger of settle_cycles and its remaining count, and fast stays high until the count reaches zero. A change during a hold therefore extends it and never cuts it short, and a count of zero gives no hold. Reset parks every segment (code 0) and holds fast. When reset releases, the counter loads 255 cycles (6.4 us) whatever settle_cycles holds.

The controller is taken through the kit's OpenROAD flow by benches/flow.sh with flow/config.mk and flow/constraint.sdc (40 MHz clock, 5 ns input and output delays, 50 fF on each output). The routed block has 172 cells besides fill, 16 of them flip-flops, on a die of 100.8 by 100.8 um. It is timed on the flow's own extraction at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners, each loaded alone, with a derate of 5 % early and late on cells and nets.

.. list-table::
   :header-rows: 1
   :widths: 50 20 30

   * - Check
     - Limit
     - Result
   * - worst setup slack, slow and fast
     - at least 0 ns
     - 17.29 ns (slow)
   * - worst hold slack, slow and fast
     - at least 0 ns
     - 0.106 ns (fast)
   * - detailed-route violations
     - none
     - 0
   * - failed checks of the testbench around the model, Icarus and Verilator
     - none
     - 0 of 13,075 in each
   * - outputs unknown after reset, Icarus
     - none
     - 0 in 8,909 samples

The testbench (tb/vga_channel_tb.sv) drives the controller and the model together. It steps every ordered pair of codes at settle_cycles of 0, 1, 40 and 255, changes the code just before and after a clock edge, during a hold and during reset, and checks the enables and fast against a reference on every cycle, the hold length of each change, and the model's output when fast falls. The reset test (tb/vga_reset_tb.sv) asserts reset at power-up with every input unknown, during a hold, at and near clock edges and at fixed-seed random times, and counts unknown outputs on both clock edges. These figures come from ``signoff sim signoff/ladrix.toml logic flow``.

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

Rows without a note come from these runs of the current design, at the four corners:

- extracted: ``signoff sim signoff/ladrix.toml ac noise hd3 supply stability function startup recovery cm_step --corner tt,slow_cold,slow_hot,fast_hot --out build/datasheet``
- schematic: ``signoff sim signoff/ladrix.toml ac noise hd3 supply stability --schematic --corner tt,slow_cold,slow_hot,fast_hot --out build/datasheet_schematic``
- model: ``signoff sim signoff/ladrix.toml model --corner tt,slow_cold,slow_hot,fast_hot --out build/datasheet_model``

These are the three steps of ``make datasheet``. The offset and settle rows run over mismatch samples and come from ``signoff run signoff/ladrix.toml`` in the CI run on commit f9c8e85. Every figure that both runs print agrees.

.. list-table::
   :header-rows: 1
   :widths: 26 22 11 9 11 9 12

   * - Parameter
     - Conditions
     - Source
     - Min
     - Typ
     - Max
     - Limit
   * - Gain, code 0 (dB)
     - 1 MHz
     - extracted
     - -0.087
     - -0.041
     - -0.029
     -
   * -
     -
     - schematic
     - -0.095
     - -0.051
     - -0.039
     -
   * -
     -
     - model
     - -0.060
     - -0.027
     - -0.015
     -
   * - Gain, code 1 (dB)
     - 1 MHz
     - extracted
     - 5.912
     - 5.962
     - 5.977
     -
   * -
     -
     - schematic
     - 5.912
     - 5.961
     - 5.974
     -
   * -
     -
     - model
     - 5.941
     - 5.979
     - 5.994
     -
   * - Gain, code 2 (dB)
     - 1 MHz
     - extracted
     - 11.893
     - 11.954
     - 11.973
     -
   * -
     -
     - schematic
     - 11.907
     - 11.964
     - 11.981
     -
   * -
     -
     - model
     - 11.933
     - 11.981
     - 11.999
     -
   * - Gain, code 3 (dB)
     - 1 MHz
     - extracted
     - 17.855
     - 17.933
     - 17.960
     -
   * -
     -
     - schematic
     - 17.875
     - 17.948
     - 17.972
     -
   * -
     -
     - model
     - 17.899
     - 17.965
     - 17.992
     -
   * - Gain step between adjacent codes (dB)
     - 1 MHz, three steps
     - extracted
     - 5.962
     - 5.979 to 6.004
     - 6.006
     - 5.77 to 6.27
   * -
     -
     - schematic
     - 5.968
     - 5.984 to 6.012
     - 6.014
     -
   * - Model gain error (dB)
     - 1 MHz, every code, model against extracted
     - model
     - 0.015
     - 0.015 to 0.033
     - 0.044
     - at most 0.3
   * - -3 dB bandwidth (MHz)
     - code 3 lowest, code 0 highest
     - extracted
     - 16.4
     - 22.6 to 45.1
     - 50.7
     - at least 10
   * -
     -
     - schematic
     - 16.7
     - 22.9 to 44.7
     - 50.7
     -
   * - High-pass corner, normal mode (kHz)
     - every code
     - extracted
     - 7.6
     - 11.9 to 12.0
     - 21.9
     - at most 30 (stretch)
   * -
     -
     - schematic
     - 7.6
     - 12.0
     - 21.9
     -
   * - Input-referred noise (uVrms)
     - code 3, 100 kHz to 10 MHz, source excluded
     - extracted
     - 22.9
     - 25.0
     - 31.5
     - at most 45 (stretch 35)
   * -
     -
     - schematic
     - 22.5
     - 24.5
     - 30.9
     -
   * - HD3 (dBc)
     - code 3, 1 MHz, 0.8 Vpp differential out
     - extracted
     - -83.4
     - -79.9
     - -71.9
     - at most -50
   * -
     -
     - schematic
     - -84.3
     - -80.8
     - -72.9
     -
   * - Output offset, mean and 3 sigma (mV)
     - 30 samples, worst code
     - extracted
     -
     - 1.99
     - 2.68
     - within 15
   * - Settle error 2 us after a code change (mV)
     - 20 mV DC in, code 0 to 3 and back, 10 samples
     - extracted
     -
     - 0.17
     - 0.97
     - at most 2
   * - Supply current (mA)
     - code 3
     - extracted
     - 0.932
     - 1.022
     - 1.082
     - at most 2.4 at tt
   * - Gain error with the controller (dB)
     - 50 mVpp, 1 MHz, codes 0 to 3
     - extracted
     - 0.036
     - 0.065
     - 0.148
     - at most 0.5
   * - Differential phase margin (deg)
     - every code, both modes
     - extracted
     - 69.3
     - 72.7 to 95.9
     - 106.7
     - at least 45
   * -
     -
     - schematic
     - 71.6
     - 75.5 to 98.1
     - 109.6
     -
   * - Common-mode phase margin (deg)
     - every code, both modes
     - extracted
     - 61.4
     - 70.2 to 71.1
     - 74.7
     - at least 45
   * -
     -
     - schematic
     - 62.8
     - 71.3 to 71.8
     - 75.7
     -
   * - Start-up from 0 V (us)
     - from vdd at 90 %
     - extracted
     - 0.72
     - 0.75
     - 0.75
     - at most 20
   * - Recovery by a 1 us reset (us)
     - code 3, after a 0 to 0.6 V input common-mode step
     - extracted
     - 0.60
     - 0.90
     - 1.90
     - at most 20
   * - Gain change after an input common-mode step (dB)
     - code 3, 1 MHz, 10 us after a step of +0.15 and -0.15 V
     - extracted
     - 0.028
     - 0.028 to 0.062
     - 0.142
     - within 0.5

The supply current is the same in both sources, because extraction adds only capacitance.

Typical curves
--------------

Gain against frequency at every code, extracted, from the extracted run above (tt solid, the other three corners dotted):

.. image:: plots/gain.png

Input-referred noise density at code 3, extracted, from the same run:

.. image:: plots/noise.png

Code changes with the controller in the loop (function bench at tt, extracted): the code steps from 0 to 3 with settle_cycles of 40 under a 50 mVpp 1 MHz tone, after the power-up hold. fast closes the fast-settle branch for 1 us after each change:

.. image:: plots/code_change.png

The curves are drawn by doc/plots/datasheet.py from the runs of ``make datasheet`` and ``make overload``.

Real-number model
-----------------

rtl/vga_channel_model.sv models the channel from its block parameters, with the controller's enables and fast as its inputs, so code changes and the hold behave as they do on silicon. It runs in Icarus Verilog and in Verilator (with --timing), on its own 50 ps step. Per side, the connected input capacitance Cin is C1A plus C1B, C2 and C4 as en1, en2 and en4 connect them. The model then follows these equations:

- the summing node's charge relaxes through Rf, or Rf in parallel with Rfast while fast is high, with the time constant R times CF, which gives the high-pass corner;
- the ideal output balances that charge against Cin times the input over CF, so the in-band gain is Cin over CF;
- the feedback factor is beta = CF / (CF + Cin + CP), and the closed loop is A0 beta / ((1 + s/wa)(1 + s/wp2) + A0 beta), with wa = 2 pi F_UNITY / A0 and wp2 = 2 pi F_P2;
- a segment that connects brings the charge of its top plate, parked at vcm, so the OTA's offset steps the output by the segment's capacitance over CF times that offset, and the hold removes the step;
- the outputs sit at vcm plus CM_ERROR, and at DC the differential output is OFFSET.

The model bench (benches/model.py) simulates the blocks at the corner it is given and writes the model's parameters: the OTA's DC gain, gain-bandwidth product and second pole with its channel load, each segment's capacitance and Cf from the drawn array, Cp from the summing node with every other block on it, and Rf and Rfast from DC runs of the feedback block. It then runs the model at 1 MHz at each code in Icarus and compares it with the same bench's run of the transistor channel.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Parameter
     - tt
     - slow_cold
     - slow_hot
     - fast_hot
   * - C1A, C1B (fF)
     - 502.3, 501.6
     - 551.9, 551.2
     - 552.2, 551.5
     - 452.8, 452.1
   * - C2, C4 (fF)
     - 1003.4, 2006.9
     - 1102.5, 2205.1
     - 1103.2, 2206.4
     - 904.4, 1808.8
   * - CF (fF)
     - 501.0
     - 550.6
     - 550.9
     - 451.5
   * - CP (fF)
     - 1926
     - 1905
     - 1809
     - 1939
   * - A0 (dB)
     - 60.6
     - 63.0
     - 58.6
     - 56.7
   * - F_UNITY (MHz)
     - 339
     - 343
     - 238
     - 315
   * - F_P2 (MHz)
     - 266
     - 407
     - 218
     - 188
   * - RF (Mohm)
     - 22.0
     - 32.0
     - 21.9
     - 13.1
   * - RFAST (kohm)
     - 199
     - 218
     - 225
     - 183
   * - CM_ERROR (mV)
     - -2.5
     - 7.4
     - -11.3
     - -16.5

OFFSET is below 0.1 uV at every corner, because the runs have no mismatch. The model reads 0.015 to 0.044 dB high at every code and corner. Two effects that it leaves out account for most of this: the coupling from the output to the connected segments' top plates, which adds to Cf (about 0.02 dB at code 3), and the OTA's input conductance and Rf's distributed loss on the summing node (about 0.01 dB at every code). These shares come from a trial of the model bench at tt with both effects added to the loop equation, which left 0.002 to 0.007 dB. The trial's script was not kept.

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
     - 70.3 x 78.1 um
     - 5,486 um2
   * - vga_array (one side, used twice)
     - 125.2 x 112.2 um
     - 14,047 um2

The outlines are those of the GDS that ``make layout`` builds. Each block is drawn by a klayout.db script under layout/ and is clean in the kit's DRC and LVS decks (``signoff run signoff/vga_ota.toml`` and its two siblings). The pictures are rendered from the built GDS by doc/plots/layouts.py.

.. image:: plots/vga_ota.png

.. image:: plots/vga_cmfb.png

.. image:: plots/vga_array.png

Application notes
-----------------

Input common-mode steps without a reset
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The array couples an input common-mode step onto the summing nodes, about 0.6 of the step at code 3, and in normal mode only Rf brings them back (about 1 ms at slow_cold). At slow_cold the channel keeps its 1 MHz gain within 0.5 dB 10 us after a step of +0.15 V or -0.3 V. A larger rising step takes the input pair out of headroom. The mixer's common mode must therefore stay within +0.15 V and -0.3 V of its level at the last reset or code change (``signoff sim signoff/ladrix.toml cm_step --corner slow_cold --at step=0.15,0.2,0.25,0.3,0.35``, extracted, recorded in the design notes). The cm_step row holds +0.15 V and -0.15 V at every corner.

Reset after the mixer turns on
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

When the mixer turns on, the input common mode steps from 0 to 0.6 V. At code 3 and 1.08 V this lifts the summing nodes far enough to turn the input pair off and latch the outputs. A reset of 1 us closes the fast-settle branch and frees the channel, which is back in its start-up bands 0.6 to 1.9 us after the reset begins (recovery row in the table above). The system should assert rst_n for at least 1 us after the mixer is turned on, or change the code, which closes the branch for settle_cycles.

Recovery from overload
~~~~~~~~~~~~~~~~~~~~~~

At code 3 an input tone of four times full scale (0.4 Vpp differential at 1 MHz, for ten cycles) drives both outputs into clipping. When the overload ends, the differential output is left with an error that peaks about 3 us later and decays with Rf times Cf:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Time after the overload ends
     - 2 us
     - 5 us
     - 10 us
   * - Output error (mV)
     - 22.7
     - 19.6
     - 6.6

From ``make overload`` (``signoff sim benches/records.toml overload --corner fast_hot --schematic``), schematic, fast_hot. A code change or a reset after an overload closes the fast-settle branch, whose time constant with Cf is about 0.1 us (RFAST times CF in the model's parameters), in place of the 6 us of Rf times Cf at fast_hot. This was not simulated.

.. image:: plots/overload.png

Long records
------------

These runs are too long for CI and are make targets. Their results are recorded here, failures included.

.. list-table::
   :header-rows: 1
   :widths: 22 38 40

   * - Target
     - Run
     - Result
   * - ``make offset300``
     - ``signoff sim signoff/ladrix.toml offset --corner tt,fast_hot --samples 300``, extracted
     - every code within 15 mV at 3 sigma: worst 2.67 mV at fast_hot (code 3), 1.97 mV at tt. Single samples from -2.44 to +2.48 mV. Gate current into the summing node at most 1.36 nA at fast_hot. Output common mode against vcm from -40.9 to +21.8 mV. Nothing failed.
   * - ``make crossed``
     - six crossings of process, supply, temperature and passives on the extracted blocks, without mismatch (benches/crossed.toml)
     - every row run was met. Worst bandwidth 18.2 MHz, noise 33.8 uVrms, common-mode phase margin 59.4 deg, HD3 -71.8 dBc. Offset, settle and function were not run there. The results are in the design notes.
   * - ``make overload``
     - ``signoff sim benches/records.toml overload --corner fast_hot --schematic``
     - 22.7 mV 2 us and 19.6 mV 5 us after a 4x overload at code 3 (see above). No limit applies.

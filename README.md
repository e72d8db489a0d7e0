# Ladrix

Ladrix is one channel of a baseband variable-gain amplifier for a direct-conversion IEEE 802.11a receiver, built on the sg13_lv devices of IHP SG13G2. One channel follows each quadrature mixer. It gives 0, 6, 12 or 18 dB from a two-bit code, removes the mixer's DC offset, and drives a 1 pF ADC sampling capacitor on each output, from 1.08 to 1.32 V over -40 to 125 C.

The channel is a capacitive-feedback amplifier around a fully differential two-stage Miller OTA with a PMOS input pair. On each side a cap_cmim array of 1, 1, 2 and 4 units couples the input to the summing node, and one unit closes the loop, so the gain is a capacitor ratio and the same array blocks the mixer's DC. An rhigh resistor of 22 Mohm across each feedback capacitor sets the high-pass corner (13.5 kHz at tt in the results below) and holds the OTA at unity gain at DC, so the OTA's offset leaves the chip unamplified. A 0.14 pF capacitor from a quarter of the way along each Rf to the output cancels the lag of Rf's body capacitance, which would otherwise make the response peak about 1.4 dB above the in-band gain just above the corner. An rppd branch of 200 kohm can be switched across the feedback to raise the corner about 100 times while the channel settles. A small controller decodes the code into segment enables and holds the fast-settle branch for a programmed number of 40 MHz cycles after every code change, and for 255 cycles after reset.

The channel can be powered down between packets. While the controller's enable input is low, its pd output turns off every current in the channel, holds both outputs on vcm and opens the ibias path, so a chip reference that stays on is not sunk. On the first clock edge with enable high, pd falls and the fast-settle branch is held for the same 255 cycles (6.4 us) as after reset, so wake-up, start-up and recovery are one sequence. The clock must run for the hold to end.

```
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
```

In band, v(outp) - v(outn) = +G (v(inp) - v(inn)).

## Results

The channel's figures below come from `signoff run signoff/ladrix.toml` in `.ci/run` on a fresh clone of commit c385073, at the four corners of the limits file. The channel ends SIGNOFF PASS there, with every row met and the four planted faults caught. signoff/pending lists what is not built yet: the narrow-channel mode, the I/Q pair and the blocks that the whole-channel release draws. vga_ota, vga_cmfb and both vga_array instances are simulated from their drawn layouts (Magic's extraction, capacitance only, with parallel fingers merged), and vga_switch, vga_feedback and vga_bias from their SPICE netlists with the kit's junction areas and estimated wire loads. The typical column is the tt corner alone. The worst column is over tt, slow_cold (ss, 1.08 V, -40 C), slow_hot (ss, 1.08 V, 125 C) and fast_hot (ff, 1.32 V, 125 C), with the kit's worst or best passives, and over the fixed-seed mismatch samples where the row has them. The schematic column is the worst over the same corners with every block from its netlist, from the schematic run of `make datasheet` that doc/datasheet.rst names. The model rows compare the real-number model with the transistor channel in the same run.

| Row | Limit | Schematic, worst | Extracted, typical (tt) | Extracted, worst | Worst at |
|---|---|---|---|---|---|
| gain step between adjacent codes at 1 MHz | 5.77 to 6.27 dB | 5.973 dB | 5.981 to 6.004 dB | 5.967 dB | fast_hot |
| -3 dB bandwidth, every code | at least 10 MHz | 16.4 MHz | 22.3 MHz (code 3) | 16.2 MHz | slow_hot, code 3 |
| high-pass corner, normal mode (stretch) | at most 30 kHz | 24.4 kHz | 13.6 kHz | 24.3 kHz | fast_hot |
| in-band flatness, 312.5 kHz to 8.125 MHz, every code (the channel's own row) | at most 1.0 dB | 0.935 dB | 0.556 dB (code 3) | 0.955 dB | slow_hot, code 3 |
| high-pass peak over the 1 MHz gain, every code (the channel's own row) | at most 0.5 dB | 0.09 dB | 0.00 dB | 0.09 dB | fast_hot |
| input-referred noise, 100 kHz to 10 MHz, 18 dB | at most 45 uVrms (stretch 35) | 31.3 uVrms | 25.2 uVrms | 31.9 uVrms | fast_hot |
| HD3, 0.8 Vpp differential out, 1 MHz, 18 dB | at most -50 dBc | -73.5 dBc | -80.8 dBc | -72.2 dBc | fast_hot |
| output offset, mean and 3 sigma of 30 samples, worst code | within 15 mV | | 2.39 mV | 3.05 mV | fast_hot, code 3 |
| settle error 2 us after a code change, 10 samples | at most 2 mV | | 0.16 mV | 0.72 mV | fast_hot |
| supply current, 1.2 V, 27 C | at most 2.4 mA | 1.022 mA | 1.022 mA | | tt only |
| function: gain error over the four codes, controller in the loop | at most 0.5 dB | | 0.030 dB | 0.147 dB | fast_hot |
| differential phase margin, every code, both modes | at least 45 deg | 71.3 deg | 72.3 deg | 68.9 deg | fast_hot |
| common-mode phase margin | at least 45 deg | 62.7 deg | 70.1 deg | 61.4 deg | fast_hot |
| start-up from 0 V | at most 20 us | | 1.75 us | 2.55 us | slow_cold |
| recovery from the latched state by a 1 us reset (the channel's own row) | at most 20 us | | 1.75 us | 2.02 us | slow_hot |
| 1 MHz gain 10 us after an input common-mode step of 0.15 V, code 3 (the channel's own row) | within 0.5 dB | | 0.061 dB | 0.139 dB | slow_hot |
| supply current in power-down, vdd and vcm together (the channel's own row) | at most 1 uA at tt, 10 uA everywhere | | 0.0165 uA | 2.99 uA | fast_hot |
| wake-up from enable rising (the channel's own row) | at most 8 us | | 6.36 us | 6.36 us | every corner |
| 1 MHz gain 2 us after the wake-up hold against the steady gain (the channel's own row) | within 0.5 dB | | -0.0004 dB | -0.0004 dB | tt |

The model rows are the channel's own, all at every corner and code, each the model's distance from the transistor channel that the model bench runs at the same corner:

| Row | Limit | Typical (tt) | Worst | Worst at |
|---|---|---|---|---|
| model against transistors, gain at 1 MHz | at most 0.3 dB | 0.021 dB | 0.024 dB | fast_hot, code 3 |
| model against transistors, -3 dB bandwidth | within 10 % | 2.1 % | 4.8 % | fast_hot, code 0 |
| model against transistors, high-pass corner, normal mode | within 10 % | 0.11 % | 0.14 % | slow_hot, code 3 |
| model against transistors, high-pass corner, fast mode | within 10 % | 2.9 % | 3.9 % | slow_cold, code 0 |
| model against transistors, phase at 1 MHz | within 2 deg | 0.03 deg | 0.04 deg | slow_hot |

The controller's rows come from the same run. The logic bench runs the controller's RTL around the model in Icarus and again in Verilator, and the reset test in Icarus. The flow bench takes the controller through the kit's OpenROAD flow and times the routed block at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners with a 5 % derate. It fails on a constraint that matches nothing and on an unconstrained endpoint.

| Row | Limit | Result |
|---|---|---|
| failed checks of the controller's testbench around the model | none | 0 (46,862 checks in Icarus and in Verilator) |
| outputs unknown after reset | none | 0 (9,833 samples) |
| worst setup slack, routed, slow and fast | at least 0 ns | 17.06 ns at slow |
| worst hold slack, routed, slow and fast | at least 0 ns | 0.101 ns at fast |
| detailed-route violations | none | 0 |
| antenna violations (the channel's own row) | none | 0 |

Each drawn block also has a configuration of its own, which checks its layout and judges one row of the channel with only that block extracted. All three end SIGNOFF PASS in the same run.

| Block | Outline | DRC, LVS | Row with only this block extracted | Worst |
|---|---|---|---|---|
| vga_ota | 113.6 x 94.5 um, 10,735 um2 | clean, match | bandwidth, at least 10 MHz | 16.5 MHz at slow_hot |
| vga_cmfb | 69.0 x 78.1 um, 5,385 um2 | clean, match | common-mode phase margin, at least 45 deg | 63.9 deg at fast_hot |
| vga_array | 125.2 x 112.2 um, 14,047 um2 | clean, match | gain step, 5.77 to 6.27 dB | 5.967 dB at fast_hot |

The offset bench also prints figures that no row judges. The summing node's DC current through Rf (gate_current_na, the input pair's and the connected switches' gate tunnelling) is at most 1.28 nA at fast_hot, about 17 mV through Rf there. The output common mode against vcm (output_cm_error_mv) runs from -32.6 mV (fast_hot) to +38.0 mV (slow_cold) over the four corners, mostly the CMFB pair's own offset; HD3 at slow_hot with vcm moved by either extreme is recorded in the design notes. The shift of the DC output between code 0 and code 3 (code_shift_mv) is at most 1.29 mV at fast_hot. These come from the mismatch run of `make datasheet` on the same design.

The drawn blocks are shown in doc/plots/ (vga_ota.png, vga_cmfb.png, vga_array.png), rendered from the built GDS by doc/plots/layouts.py (`make plots`).

`.ci/run` on a fresh clone of commit c385073, with an empty HOME, took 1,946 s (32.4 minutes) on 8 cores and exited 0: 5.5 minutes for the project's tests, 1 minute for the controller's own testbench and the three drawn blocks' configurations, 18.2 minutes for the channel's rows and 7.4 minutes for its four planted faults. The whole run cost about 168 CPU-minutes. The hold fault now aims at the logic bench, which the same slip fails, so the settle row's 40 samples run once. After that run the project's tests were spread over every core (pytest-xdist), which took them from 328 s to 110 s in a separate run of the same tests on the same machine, so a whole run is expected near 29 minutes; that has not been measured in one run.

## Layout of the repository

| Folder | Holds |
|---|---|
| circuits/ | one SPICE subcircuit a block: vga_ota, vga_cmfb, vga_array, vga_switch, vga_feedback, vga_bias, and the top level vga_channel |
| layout/ | one klayout.db script a drawn block: vga_ota.py, vga_cmfb.py, vga_array.py |
| rtl/ | vga_control.sv, the controller, and vga_channel_model.sv, the real-number model |
| tb/ | the controller's own testbench, the testbench of the controller around the model, the reset test, and the model's 1 MHz testbench |
| benches/ | one ngspice deck a bench, the command benches (model.py, logic.sh, flow.sh), the controller's co-simulation harness, the measurement scripts, merge_fingers.py for the extracted netlists, and the configurations of the crossed corners and the long records |
| flow/ | the controller's OpenROAD configuration, constraints and track set-up |
| signoff/ | the channel's configuration, one configuration a drawn block, the copies of the locked limits files (those of vga_switch, vga_feedback, vga_bias and the whole-channel macro too, whose blocks are not drawn yet), and the pending list |
| tests/ | tests of the project's own measurement code, netlists and built layouts; tests/faults/ holds the planted faults |
| doc/ | datasheet, design review, design notes, characteristics.py with the two tables that it generates for the datasheet (characteristics.rst, model_parameters.rst), and plots/ with the datasheet's curves, the pictures of the drawn blocks and their generators |

## Commands

`make` builds the controller and the three layouts from source, extracts them, and runs every bench at the typical corner, then prints the results table. `make test` runs the project's own tests, the controller's own testbench, and `signoff run` on every configuration in signoff/ (the three drawn blocks, then the channel), then prints signoff/pending. `.ci/run` installs the Python packages that the tests use and calls `make test`.

| Target | Does |
|---|---|
| `make layout` | runs the layout scripts into build/gds/ |
| `make extracted` | extracts each drawn block with `signoff extract` and merges its parallel fingers into build/merged/, the netlists that the channel simulates |
| `make plots` | renders doc/plots/vga_ota.png, vga_cmfb.png and vga_array.png from the built GDS with doc/plots/layouts.py |
| `make crossed` | runs the shorter benches outside CI at six crossings of process, supply, temperature and passives (benches/crossed.toml) |
| `make datasheet` | runs the datasheet's benches at the four corners on the extracted channel, the schematic and the model, the power-down bench, `make mismatch` and `make overload`, draws doc/plots/gain.png, noise.png, code_change.png and overload.png with doc/plots/datasheet.py, and writes the datasheet's tables with doc/characteristics.py |
| `make mismatch` | the offset and settle benches over their fixed-seed mismatch samples at the four corners, extracted |
| `make overload` | the recovery after a 4x overload at code 3, fast_hot, schematic (benches/records.toml) |
| `make offset300` | the offset bench over 300 mismatch samples at tt and fast_hot |

The project needs these tools of the machine: ngspice 45 with its XSPICE code models and Icarus Verilog's ivlng bridge, Icarus Verilog, Verilator, OpenROAD with Yosys and the OpenROAD flow scripts under `$FLOW_HOME`, Python 3 with numpy, pytest and pytest-xdist (and matplotlib for `make datasheet`), KLayout's Python module (in `$PYTHON_EXE` for the layout scripts, and from PyPI for the layout tests), the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off command installed on the machine. `signoff run` judges the channel against the specification's limits at every corner, and the drawn blocks for DRC, LVS and extraction, and its last line is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending with its reason. The reference manual of the channel, with its electrical characteristics, curves and application notes, is doc/datasheet.rst.

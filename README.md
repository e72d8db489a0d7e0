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

The channel's figures below come from `signoff run signoff/ladrix.toml` in `.ci/run` on a fresh clone of commit 1c84898, with an empty HOME, took 1,418 s (23.6 minutes) on 8 cores and exited 0: 1.3 minutes for the project's tests on every core (pytest-xdist), under 1 minute for the controller's own testbench and the three drawn blocks' configurations, 15.1 minutes for the channel's rows and 6.2 minutes for its four planted faults. The whole run cost about 141 CPU-minutes. The hold fault aims at the logic bench, which the same slip fails, so the settle row's 40 runs are made once. Every figure of that run equals the run on c385073 that the tables above name.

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

# Ladrix

Ladrix is one channel of a baseband variable-gain amplifier for a direct-conversion IEEE 802.11a receiver, built on the sg13_lv devices of IHP SG13G2. One channel follows each quadrature mixer. It gives 0, 6, 12 or 18 dB from a two-bit code, removes the mixer's DC offset, and drives a 1 pF ADC sampling capacitor on each output, from 1.08 to 1.32 V over -40 to 125 C.

The channel is a capacitive-feedback amplifier around a fully differential two-stage Miller OTA with a PMOS input pair. On each side a cap_cmim array of 1, 1, 2 and 4 units couples the input to the summing node, and one unit closes the loop, so the gain is a capacitor ratio and the same array blocks the mixer's DC. An rhigh resistor of 22 Mohm across each feedback capacitor sets the high-pass corner (12 kHz at tt in the results below) and holds the OTA at unity gain at DC, so the OTA's offset leaves the chip unamplified. An rppd branch of 200 kohm can be switched across the feedback to raise the corner about 100 times while the channel settles. A small controller decodes the code into segment enables and holds the fast-settle branch for a programmed number of 40 MHz cycles after every code change, and for 255 cycles after reset.

```
                 +------------- Rf (rhigh) --------------+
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

Every figure below is from the schematic (SPICE netlists with the kit's junction areas and estimated wire loads; no block is drawn yet), made by `signoff run signoff/ladrix.toml` at the four corners of the limits file. The typical column is the tt corner alone. The worst column is over tt, slow_cold (ss, 1.08 V, -40 C), slow_hot (ss, 1.08 V, 125 C) and fast_hot (ff, 1.32 V, 125 C), with the kit's worst or best passives, and over the fixed-seed mismatch samples where the row has them.

| Row | Limit | Typical (tt) | Worst | Worst at |
|---|---|---|---|---|
| gain step between adjacent codes at 1 MHz | 5.77 to 6.27 dB | 5.984 to 6.012 dB | 5.970 dB | fast_hot |
| -3 dB bandwidth, every code | at least 10 MHz | 23.2 MHz (code 3) | 17.3 MHz | slow_hot, code 3 |
| high-pass corner, normal mode (stretch) | at most 30 kHz | 12.0 kHz | 22.0 kHz | fast_hot |
| input-referred noise, 100 kHz to 10 MHz, 18 dB | at most 45 uVrms (stretch 35) | 24.4 uVrms | 31.2 uVrms | fast_hot |
| HD3, 0.8 Vpp differential out, 1 MHz, 18 dB | at most -50 dBc | -82.7 dBc | -75.0 dBc | slow_hot |
| output offset, mean and 3 sigma of 30 samples, worst code | within 15 mV | 2.23 mV | 3.07 mV | fast_hot, code 3 |
| settle error 2 us after a code change, 10 samples | at most 2 mV | 0.16 mV | 0.54 mV | fast_hot |
| supply current, 1.2 V, 27 C | at most 2.4 mA | 0.995 mA | | tt only |
| function: gain error over the four codes, controller in the loop | at most 0.5 dB | 0.053 dB | 0.128 dB | fast_hot |
| differential phase margin, every code, both modes | at least 45 deg | 76.0 deg | 72.5 deg | fast_hot |
| common-mode phase margin | at least 45 deg | 72.6 deg | 65.4 deg | fast_hot |
| start-up from 0 V | at most 20 us | 0.74 us | 0.74 us | tt |
| recovery from the latched state by a 1 us reset (the channel's own row) | at most 20 us | 0.92 us | 1.97 us | slow_cold |
| model against transistors, controller bench, reset test, flow | | not built | | signoff/pending |

The offset bench also prints the summing node's DC current through Rf (gate_current_na: the input pair's gate tunnelling plus the segment switches'). The largest sample reads 0.30 nA at tt, 0.06 nA at slow_cold, 0.08 nA at slow_hot and 2.04 nA at fast_hot, which lifts the summing nodes by about 26 mV at fast_hot, where Rf is 0.6 times its typical value. That is 1 mV over the 25 mV that the design review budgeted, and it costs no row: the start-up band for the summing nodes is 50 mV.

## Layout of the repository

| Folder | Holds |
|---|---|
| circuits/ | one SPICE subcircuit a block: vga_ota, vga_cmfb, vga_array, vga_switch, vga_feedback, vga_bias, and the top level vga_channel |
| layout/ | one klayout.db script a drawn block: vga_ota.py, vga_cmfb.py, vga_array.py |
| rtl/ | vga_control.sv, the controller |
| tb/ | the controller's self-checking Icarus testbench |
| benches/ | one ngspice deck a bench, the controller's co-simulation harness, the measurement scripts, merge_fingers.py for the extracted netlists, and the crossed-corner configuration |
| signoff/ | the channel's configuration, one configuration a drawn block, the copies of the specification's limits, and the pending list |
| tests/ | tests of the project's own measurement code, netlists and built layouts; tests/faults/ holds the planted faults |
| doc/ | design review, design notes, and plots/ with the pictures of the drawn blocks and their generator |

## Commands

`make` builds the controller and the three layouts from source, extracts them, and runs every bench at the typical corner, then prints the results table. `make test` runs the project's own tests, the controller's testbench, and `signoff run` on every configuration in signoff/ (the three drawn blocks, then the channel), then prints signoff/pending. `.ci/run` installs the Python packages that the tests use and calls `make test`.

| Target | Does |
|---|---|
| `make layout` | runs the layout scripts into build/gds/ |
| `make extracted` | extracts each drawn block with `signoff extract` and merges its parallel fingers into build/merged/, the netlists that the channel simulates |
| `make plots` | renders doc/plots/vga_ota.png, vga_cmfb.png and vga_array.png from the built GDS with doc/plots/layouts.py |
| `make crossed` | runs the shorter benches outside CI at six crossings of process, supply, temperature and passives (benches/crossed.toml) |

The project needs these tools of the machine: ngspice 45 with its XSPICE code models and Icarus Verilog's ivlng bridge, Icarus Verilog, Python 3 with numpy and pytest, KLayout's Python module (in `$PYTHON_EXE` for the layout scripts, and from PyPI for the layout tests), the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off command installed on the machine. `signoff run` judges the channel against the specification's limits at every corner, and the drawn blocks for DRC, LVS and extraction, and its last line is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending with its reason, and that is how the channel stands until every part of the specification is built.

#!/usr/bin/env python3
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
CIRCUITS = ROOT / "circuits"
MODEL = ROOT / "rtl" / "vga_channel_model.sv"
TESTBENCH = ROOT / "tb" / "vga_model_ac_tb.sv"
AC_BENCH = ROOT / "benches" / "ac.sp"
PARAMETER_FILE = "model_params.svh"

CHANNEL_CELLS = ("vga_bias", "vga_ota", "vga_cmfb", "vga_array", "vga_switch", "vga_feedback")
CODES = (0, 1, 2, 3)
SEGMENTS = ("x1a", "x1b", "x2", "x4")
FREQUENCY = 1e6
OMEGA = 2 * math.pi * FREQUENCY
INPUT_CM = 0.6
VCM = 0.4
DC_STEP = 0.01
NGSPICE_MINUTES = 10
ICARUS_MINUTES = 5

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PRINTED = re.compile(rf"^\s*([a-z_][a-z0-9_]*)\s*=\s*({NUMBER})\s*$", re.IGNORECASE)
ERROR = re.compile(r"\berror\b|\bfatal\b|\babort|timestep too small|no convergence", re.IGNORECASE)


class BenchError(Exception):
    pass


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
    values = {name: os.environ.get(name, "") for name in names}
    missing = [name for name, value in values.items() if not value]
    if missing:
        raise BenchError(f"not set: {' '.join(missing)}")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(values[name]).is_file():
            raise BenchError(f"{name} names no file: {values[name]}")
    folder = Path(values["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    try:
        vdd = float(values["SIGNOFF_VDD"])
    except ValueError:
        raise BenchError(f"SIGNOFF_VDD is not a number: {values['SIGNOFF_VDD']}") from None
    return Path(values["SIGNOFF_HEADER"]), Path(values["SIGNOFF_NETLIST"]), folder, vdd


# netlist reading

def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def subcircuits(text):
    """{name: (pins, body lines, text)} of every .subckt in a netlist."""
    cells = {}
    current = None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            pins = [word for word in words[2:] if "=" not in word]
            current = (words[1].lower(), pins, [line])
        elif keyword == ".ends" and current:
            name, pins, lines = current
            lines.append(".ends")
            cells[name] = (pins, lines[1:-1], "\n".join(lines))
            current = None
        elif current:
            current[2].append(line)
    return cells


def element_nodes(line):
    """(name, nodes, cell) of an x, c or r line; cell is None for c and r."""
    words = line.split()
    name = words[0].lower()
    if name[0] == "x":
        positional = [word for word in words[1:] if "=" not in word]
        return name, positional[:-1], positional[-1].lower()
    if name[0] in "cr":
        return name, words[1:3], None
    raise BenchError(f"vga_channel holds an element this bench does not read: {line}")


def rename_nodes(line, names):
    words = line.split()
    return " ".join([words[0]] + [names.get(word, word) if "=" not in word else word for word in words[1:]])


def cell_library(netlist, folder):
    """The channel's cells: those of the netlist, and the schematic for the rest."""
    held = subcircuits(netlist.read_text())
    added = []
    for cell in CHANNEL_CELLS:
        if cell in held:
            continue
        schematic = subcircuits((CIRCUITS / f"{cell}.spice").read_text())
        if cell not in schematic:
            raise BenchError(f"circuits/{cell}.spice does not define {cell}")
        added.append(cell)
        held[cell] = schematic[cell]
    path = folder / "schematic_cells.spice"
    path.write_text("".join(held[cell][2] + "\n\n" for cell in added))
    return held, added, path


def channel_parts(cells):
    """vga_channel from the schematic, its p side and its ota under test."""
    channel = subcircuits((CIRCUITS / "vga_channel.spice").read_text())
    if "vga_channel" not in channel:
        raise BenchError("circuits/vga_channel.spice does not define vga_channel")
    channel_pins, body, channel_text = channel["vga_channel"]

    # the p side: the array fed from inp, its x leads and summing node, and
    # every element on them but the ota
    array_pins = cells["vga_array"][0]
    side_array = [line for line in body
                  if element_nodes(line)[2] == "vga_array" and element_nodes(line)[1][array_pins.index("in")] == "inp"]
    if len(side_array) != 1:
        raise BenchError("vga_channel has no single array fed from inp")
    array_nodes = dict(zip(array_pins, element_nodes(side_array[0])[1]))
    names = {array_nodes[pin]: pin for pin in ("in", "sum", "out") + SEGMENTS}
    side_lines = []
    for line in body:
        _, nodes, cell = element_nodes(line)
        if cell != "vga_ota" and any(names.get(node) in ("sum",) + SEGMENTS for node in nodes):
            side_lines.append(rename_nodes(line, names))
    side_pins = ["in", "sum", "out", "vdd", "vss", "vcm", "en1", "en2", "en4", "fast"]
    for line in side_lines:
        for node in element_nodes(line)[1]:
            if node not in side_pins + list(SEGMENTS):
                raise BenchError(f"the summing node's network reaches {node}: {line}")
    side = "\n".join([".subckt side " + " ".join(side_pins)] + side_lines + [".ends side"])

    # the whole channel with the ota's inputs brought out behind the summing nodes
    ota_pins = cells["vga_ota"][0]
    open_lines = []
    summing = None
    for line in body:
        _, nodes, cell = element_nodes(line)
        if cell == "vga_ota":
            ota_nodes = dict(zip(ota_pins, nodes))
            line = rename_nodes(line, {ota_nodes["inp"]: "ota_inp", ota_nodes["inn"]: "ota_inn"})
            summing = (ota_nodes["inp"], ota_nodes["inn"])
        open_lines.append(line)
    if summing is None:
        raise BenchError("vga_channel holds no vga_ota")
    open_pins = channel_pins + ["ota_inp", "ota_inn", summing[0], summing[1]]
    opened = "\n".join([".subckt channel_open " + " ".join(open_pins)] + open_lines + [".ends channel_open"])
    return channel_text, channel_pins, side, opened, open_pins


# simulation

def write_spiceinit(header, folder):
    models = None
    for line in header.read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".lib" and "cornerMOSlv" in line:
            models = Path(words[1]).parent
    if models is None:
        raise BenchError(f"{header} loads no sg13_lv model library")
    osdi = models.parent / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    for model in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"):
        if not (osdi / model).is_file():
            raise BenchError(f"no {osdi / model}")
        lines.append(f"osdi {osdi / model}")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def ngspice(folder, name, deck, wanted):
    """Run a deck and return its printed figures; wanted must all be there."""
    for stale in (folder / f"{name}.log", folder / f"{name}.txt"):
        stale.unlink(missing_ok=True)
    (folder / f"{name}.sp").write_text(deck)
    try:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=subprocess.PIPE,
                                stderr=subprocess.STDOUT, text=True, timeout=NGSPICE_MINUTES * 60)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name}: ngspice ran past {NGSPICE_MINUTES} minutes") from None
    log = result.stdout
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {result.returncode}; see {name}.log")
    errors = [line for line in log.splitlines() if ERROR.search(line)]
    if errors:
        raise BenchError(f"{name}: {errors[0].strip()}; see {name}.log")
    figures = {}
    for line in log.splitlines():
        match = PRINTED.match(line)
        if match:
            figures[match.group(1).lower()] = float(match.group(2))
    missing = [key for key in wanted if key not in figures]
    if missing:
        raise BenchError(f"{name}: no {', '.join(missing)} in {name}.log")
    for key in wanted:
        if not math.isfinite(figures[key]):
            raise BenchError(f"{name}: {key} is not finite")
    return figures


def read_columns(path, count):
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    try:
        data = np.array([[float(word) for word in row] for row in rows[1:]])
    except ValueError:
        raise BenchError(f"{path.name}: a row is not numeric") from None
    if data.ndim != 2 or data.shape[1] != count or len(data) < 20:
        raise BenchError(f"{path.name}: expected {count} columns and at least 20 rows")
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{path.name}: a value is not finite")
    return data


def deck_head(title, header, netlist, library):
    return "\n".join([title, f".include {header}", f".include {netlist}", f".include {library}", ""])


# ota

def ota_deck(head, opened, open_pins, vdd):
    # code 0: the segments' leads add under 1 fF to the output load at any code
    pins = {pin: pin for pin in open_pins}
    pins.update({"vss": "0", "en1": "0", "en2": "0", "en4": "0", "fast": "0", "pd": "0"})
    return head + f"""{opened}

vsupply vdd 0 {vdd}
iref vdd ibias 20u
vref ref 0 {VCM}
rref ref vcm 100
vsource source 0 {INPUT_CM}
rsource_p source inp 500
rsource_n source inn 500
cload_p outp 0 1p
cload_n outn 0 1p
xdut {" ".join(pins[pin] for pin in open_pins)} channel_open

* the summing nodes driven, their dc left to rf
vdrive_p drive_p 0 dc 0 ac 0.5
vdrive_n drive_n 0 dc 0 ac -0.5
ccouple_p drive_p {open_pins[-2]} 1
ccouple_n drive_n {open_pins[-1]} 1
vprobe_p {open_pins[-2]} ota_inp 0
vprobe_n {open_pins[-1]} ota_inn 0

.control
set wr_singlescale
set wr_vecnames
op
let sum_p_v = v({open_pins[-2]})
let sum_n_v = v({open_pins[-1]})
let outp_v = v(outp)
let outn_v = v(outn)
print sum_p_v sum_n_v outp_v outn_v
ac dec 40 10 10g
let gain = (v(outp) - v(outn)) / (v({open_pins[-2]}) - v({open_pins[-1]}))
let admittance = (i(vprobe_p) - i(vprobe_n)) / (v({open_pins[-2]}) - v({open_pins[-1]}))
let gain_re = real(gain)
let gain_im = imag(gain)
let admittance_re = real(admittance)
let admittance_im = imag(admittance)
wrdata ota.txt gain_re gain_im admittance_re admittance_im
.endc
.end
"""


def interpolate(frequency, values, at):
    return np.interp(math.log10(at), np.log10(frequency), values)


def crossing(frequency, magnitude, level):
    below = np.nonzero(magnitude < level)[0]
    if len(below) == 0 or below[0] == 0:
        raise BenchError(f"the ota's gain never falls through {level:g}")
    k = below[0]
    x = np.log10(frequency[k - 1:k + 1])
    y = np.log10(magnitude[k - 1:k + 1])
    return 10 ** (x[0] + (math.log10(level) - y[0]) * (x[1] - x[0]) / (y[1] - y[0]))


def ota_figures(folder):
    data = read_columns(folder / "ota.txt", 5)
    frequency = data[:, 0]
    gain = data[:, 1] + 1j * data[:, 2]
    admittance = data[:, 3] + 1j * data[:, 4]
    magnitude = np.abs(gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))

    gain_dc = magnitude[0]
    if gain_dc < 10:
        raise BenchError(f"the ota's gain at {frequency[0]:g} Hz is {gain_dc:g}")
    crossover = crossing(frequency, magnitude, 1.0)
    phase_crossover = interpolate(frequency, phase, crossover)
    gain_at = 10 ** interpolate(frequency, np.log10(magnitude), FREQUENCY)

    # Both poles of the model are fitted to the gain at the bench's frequency
    # and to the unity-gain crossover. The model's F_UNITY is A0 times its
    # first pole, so it lies above the crossover when the second pole is near.
    pole2 = math.inf
    for _ in range(50):
        ratio = (gain_dc / gain_at) ** 2 / (1 + (FREQUENCY / pole2) ** 2)
        if ratio <= 1:
            raise BenchError("the ota's gain at 1 MHz is no lower than at dc")
        pole1 = FREQUENCY / math.sqrt(ratio - 1)
        ratio = gain_dc ** 2 / (1 + (crossover / pole1) ** 2)
        if ratio <= 1:
            raise BenchError("the ota falls faster than two poles allow before its crossover")
        pole2 = crossover / math.sqrt(ratio - 1)

    input_admittance = complex(np.interp(math.log10(FREQUENCY), np.log10(frequency), admittance.real),
                               np.interp(math.log10(FREQUENCY), np.log10(frequency), admittance.imag))
    return {
        "gain_dc": gain_dc,
        "gain_unity": gain_dc * pole1,
        "pole2": pole2,
        "crossover": crossover,
        "phase_crossover": phase_crossover,
        "gain_1mhz": gain_at,
        "phase_1mhz": interpolate(frequency, phase, FREQUENCY),
        "input_capacitance": input_admittance.imag / OMEGA,
        "input_conductance": input_admittance.real,
    }


# array

def one_point_deck(head, lines, prints, names):
    deck = head + "\n".join(lines) + f"""

.control
ac lin 1 {FREQUENCY} {FREQUENCY}
{chr(10).join(prints)}
print {' '.join(names)}
.endc
.end
"""
    return deck, names


def array_deck(head, array_pins, sum_voltage, out_voltage):
    bias = {"in": INPUT_CM, "sum": sum_voltage, "out": out_voltage, "vss": 0.0}
    bias.update({segment: sum_voltage for segment in SEGMENTS})

    # one copy for each lead driven; the current that the lead's partner takes
    # is the capacitance between them
    runs = {segment: (segment, "in") for segment in SEGMENTS}
    runs.update({"cf": ("out", "sum"), "direct": ("in", "sum")})
    lines = []
    prints = []
    for run, (driven, sensed) in runs.items():
        nodes = []
        for pin in array_pins:
            node = f"{run}_{pin}" if pin != "vss" else "0"
            nodes.append(node)
            if pin == "vss":
                continue
            alternating = " ac 1" if pin == driven else ""
            lines.append(f"v{run}_{pin} {node} 0 dc {bias[pin]}{alternating}")
        lines.append(f"x{run} {' '.join(nodes)} vga_array")
        prints.append(f"let {run}_c = imag(i(v{run}_{sensed})) / {OMEGA}")
    return one_point_deck(head, lines, prints, [f"{run}_c" for run in runs])


# summing node

def side_deck(head, side, vdd, sum_voltage, out_voltage):
    lines = [side, "", f"vsupply vdd 0 {vdd}", f"vcm vcm 0 {VCM}"]
    prints = []
    for code in CODES:
        levels = ["vdd" if code >= k else "0" for k in (1, 2, 3)]
        lines.append(f"vsum{code} sum{code} 0 dc {sum_voltage} ac 1")
        lines.append(f"vin{code} in{code} 0 dc {INPUT_CM}")
        lines.append(f"vout{code} out{code} 0 dc {out_voltage}")
        lines.append(f"xside{code} in{code} sum{code} out{code} vdd 0 vcm {' '.join(levels)} 0 side")
        # what the driven node loses, less the input and feedback paths
        prints.append(f"let other{code}_c = imag(-i(vsum{code}) - i(vin{code}) - i(vout{code})) / {OMEGA}")
    return one_point_deck(head, lines, prints, [f"other{code}_c" for code in CODES])


# feedback

def feedback_deck(head, feedback_pins, vdd, sum_voltage, out_voltage):
    # Each resistance is the slope between two points either side of the
    # operating point, so the fast switch's gate current cancels.
    lines = [f"vsupply vdd 0 {vdd}"]
    for mode, gate in (("normal", "0"), ("fast", "vdd")):
        for sign, step in (("up", DC_STEP), ("down", -DC_STEP)):
            run = f"{mode}_{sign}"
            nodes = {"vss": "0", "sum": f"{run}_sum", "out": f"{run}_out", "fast": gate}
            lines.append(f"v{run}_sum {run}_sum 0 {sum_voltage}")
            lines.append(f"v{run}_out {run}_out 0 {out_voltage + step}")
            lines.append(f"x{run} {' '.join(nodes[pin] for pin in feedback_pins)} vga_feedback")
    deck = head + "\n".join(lines) + f"""

.control
op
let normal_r = {2 * DC_STEP} / (i(vnormal_down_out) - i(vnormal_up_out))
let fast_r = {2 * DC_STEP} / (i(vfast_down_out) - i(vfast_up_out))
print normal_r fast_r
.endc
.end
"""
    return deck, ["normal_r", "fast_r"]


# transistor channel at 1 mhz, as the ac bench runs it

def channel_deck(head, channel_text, vdd):
    # the ac bench's own lane, so that both benches load the channel alike
    lanes = subcircuits(AC_BENCH.read_text())
    if "ac_lane" not in lanes:
        raise BenchError(f"{AC_BENCH.name} defines no ac_lane")
    lane_pins = lanes["ac_lane"][0]
    if lane_pins != ["vdd", "en1", "en2", "en4", "outp", "outn"]:
        raise BenchError(f"ac_lane's pins are not those this bench drives: {' '.join(lane_pins)}")
    rows = []
    for code in CODES:
        levels = ["vdd" if code >= k else "0" for k in (1, 2, 3)]
        rows.append(f"xlane{code} vdd {' '.join(levels)} out{code}p out{code}n ac_lane")
    prints = "\n".join(f"let channel{code}_db = vdb(out{code}p, out{code}n)" for code in CODES)
    names = " ".join(f"channel{code}_db" for code in CODES)
    deck = head + f"""{channel_text}

vsupply vdd 0 {vdd}

{lanes["ac_lane"][2]}

{chr(10).join(rows)}

.control
ac lin 1 {FREQUENCY} {FREQUENCY}
{prints}
print {names}
.endc
.end
"""
    return deck, [f"channel{code}_db" for code in CODES]


# model

def write_parameters(folder, parameters):
    lines = [f"localparam real {name} = {value:.9e};" for name, value in parameters.items()]
    (folder / PARAMETER_FILE).write_text("\n".join(lines) + "\n")


def model_gains(folder):
    program = folder / "vga_model_ac_tb.vvp"
    compile_command = ["iverilog", "-g2012", "-Wall", "-I", str(folder), "-o", str(program),
                       str(TESTBENCH), str(MODEL)]
    for command in (compile_command, ["vvp", "-n", str(program)]):
        try:
            result = subprocess.run(command, capture_output=True, text=True, timeout=ICARUS_MINUTES * 60)
        except subprocess.TimeoutExpired:
            raise BenchError(f"{command[0]} ran past {ICARUS_MINUTES} minutes") from None
        log = result.stdout + result.stderr
        (folder / f"{command[0]}.log").write_text(log)
        if result.returncode != 0:
            raise BenchError(f"{command[0]} exited with {result.returncode}; see {command[0]}.log")
    gains = {}
    for line in log.splitlines():
        match = re.match(rf"^model_gain_db_code(\d) = ({NUMBER})$", line.strip())
        if match:
            gains[int(match.group(1))] = float(match.group(2))
    if sorted(gains) != list(CODES) or not all(math.isfinite(value) for value in gains.values()):
        raise BenchError("the model's bench did not print a gain for every code; see vvp.log")
    return [gains[code] for code in CODES]


def main():
    header, netlist, folder, vdd = environment()
    write_spiceinit(header, folder)
    cells, added, library = cell_library(netlist, folder)
    channel_text, _, side, opened, open_pins = channel_parts(cells)
    head = deck_head("Ladrix model: {}", header, netlist, library)
    if added:
        print(f"from the schematic: {' '.join(added)}")

    # ota open loop in the channel, at its operating point
    operating = ngspice(folder, "ota", ota_deck(head.format("ota with its channel load"), opened, open_pins, vdd),
                        ["sum_p_v", "sum_n_v", "outp_v", "outn_v"])
    sum_voltage = 0.5 * (operating["sum_p_v"] + operating["sum_n_v"])
    out_voltage = 0.5 * (operating["outp_v"] + operating["outn_v"])
    ota = ota_figures(folder)

    deck, wanted = array_deck(head.format("array capacitances"), cells["vga_array"][0], sum_voltage, out_voltage)
    array = ngspice(folder, "array", deck, wanted)

    deck, wanted = side_deck(head.format("summing node"), side, vdd, sum_voltage, out_voltage)
    summing = ngspice(folder, "summing", deck, wanted)

    deck, wanted = feedback_deck(head.format("feedback resistors"), cells["vga_feedback"][0], vdd,
                                 sum_voltage, out_voltage)
    feedback = ngspice(folder, "feedback", deck, wanted)

    deck, wanted = channel_deck(head.format("channel at 1 MHz"), channel_text, vdd)
    channel = ngspice(folder, "channel", deck, wanted)
    channel_gains = [channel[f"channel{code}_db"] for code in CODES]

    # parameters
    cp_codes = [summing[f"other{code}_c"] + ota["input_capacitance"] for code in CODES]
    rf = feedback["normal_r"]
    fast = feedback["fast_r"]
    if not 0 < fast < rf:
        raise BenchError(f"the fast branch does not lower the feedback resistance: {fast:g} against {rf:g}")
    parameters = {
        # the direct coupling from in to sum is always connected, so it goes with the first unit
        "C1A": array["x1a_c"] + array["direct_c"],
        "C1B": array["x1b_c"],
        "C2": array["x2_c"],
        "C4": array["x4_c"],
        "CF": array["cf_c"],
        "CP": sum(cp_codes) / len(cp_codes),
        "A0": ota["gain_dc"],
        "F_UNITY": ota["gain_unity"],
        "F_P2": ota["pole2"],
        "RF": rf,
        "RFAST": rf * fast / (rf - fast),
        "OFFSET": operating["outp_v"] - operating["outn_v"],
        "CM_ERROR": out_voltage - VCM,
    }
    for name in ("C1A", "C1B", "C2", "C4", "CF", "CP"):
        if parameters[name] <= 0:
            raise BenchError(f"{name} measured as {parameters[name]:g} F")
    write_parameters(folder, parameters)
    model = model_gains(folder)

    figures = [
        ("ota_gain_db", 20 * math.log10(ota["gain_dc"])),
        ("ota_unity_mhz", ota["gain_unity"] / 1e6),
        ("ota_p2_mhz", ota["pole2"] / 1e6),
        ("ota_crossover_mhz", ota["crossover"] / 1e6),
        ("ota_crossover_phase_deg", ota["phase_crossover"]),
        ("ota_gain_1mhz_db", 20 * math.log10(ota["gain_1mhz"])),
        ("ota_phase_1mhz_deg", ota["phase_1mhz"]),
        ("ota_input_ff", ota["input_capacitance"] * 1e15),
        ("ota_input_conductance_us", ota["input_conductance"] * 1e6),
        ("c1a_ff", parameters["C1A"] * 1e15),
        ("c1b_ff", parameters["C1B"] * 1e15),
        ("c2_ff", parameters["C2"] * 1e15),
        ("c4_ff", parameters["C4"] * 1e15),
        ("cf_ff", parameters["CF"] * 1e15),
        ("cp_ff", parameters["CP"] * 1e15),
    ]
    figures += [(f"cp_code{code}_ff", cp_codes[code] * 1e15) for code in CODES]
    figures += [
        ("rf_mohm", rf / 1e6),
        ("rfast_kohm", parameters["RFAST"] / 1e3),
        ("sum_v", sum_voltage),
        ("offset_mv", parameters["OFFSET"] * 1e3),
        ("cm_error_mv", parameters["CM_ERROR"] * 1e3),
    ]
    figures += [("model_gain_db", value) for value in model]
    figures += [("channel_gain_db", value) for value in channel_gains]
    figures += [("model_error_db", abs(a - b)) for a, b in zip(model, channel_gains)]
    for name, value in figures:
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, subprocess.SubprocessError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)

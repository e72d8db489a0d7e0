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
BENCHES = ROOT / "benches"
AC_BENCH = BENCHES / "ac.sp"
PARAMETER_FILE = "model_params.svh"

CHANNEL_CELLS = ("vga_bias", "vga_ota", "vga_cmfb", "vga_array", "vga_switch", "vga_feedback")
CHANNEL_PINS = ["vdd", "vss", "inp", "inn", "outp", "outn", "vcm", "ibias", "en1", "en2", "en4", "fast", "pd"]
ARRAY_PINS = ["in", "sum", "out", "x1a", "x1b", "x2", "x4", "vss"]
FEEDBACK_PINS = ["vss", "sum", "out", "fast"]
SWITCH_PINS = ["vdd", "vss", "en", "x", "sum", "vcm"]
LANE_PINS = ["vdd", "en1", "en2", "en4", "outp", "outn"]
CODES = (0, 1, 2, 3)
SEGMENTS = ("x1a", "x1b", "x2", "x4")
FREQUENCY = 1e6
SOURCE_RESISTANCE = 500.0
VCM = 0.4
BAND_GAIN = 9.0
NGSPICE_MINUTES = 10
ICARUS_MINUTES = 5

# The model runs at its own step, and the normal-mode corner, whose runs last
# hundreds of microseconds, at a coarse one that the bench checks at 1 MHz.
STEP_NS = 0.05
COARSE_STEP_NS = 4.0
COARSE_AGREEMENT_DB = 0.01
CROSSING_TOLERANCE_DB = 0.005
CROSSING_RUNS = 8

# rf's fit: the most pieces tried, the smallest tap that counts as one (against
# the body capacitance), and the largest misfit against the block's admittances
MAX_PIECES = 24
TAP_LEAST = 1e-3
LADDER_TOLERANCE = 0.01
FIT_STEPS = 3
REFINED = 6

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
    """vga_channel from the schematic, its p side, and the channel with its ota opened."""
    channel = subcircuits((CIRCUITS / "vga_channel.spice").read_text())
    if "vga_channel" not in channel:
        raise BenchError("circuits/vga_channel.spice does not define vga_channel")
    channel_pins, body, channel_text = channel["vga_channel"]
    if channel_pins != CHANNEL_PINS:
        raise BenchError(f"vga_channel's pins are not those the model decks drive: {' '.join(channel_pins)}")
    for cell, pins in (("vga_array", ARRAY_PINS), ("vga_feedback", FEEDBACK_PINS), ("vga_switch", SWITCH_PINS)):
        if cells[cell][0] != pins:
            raise BenchError(f"{cell}'s pins are not those the model decks drive: {' '.join(cells[cell][0])}")

    # the p side: the array fed from inp, its input, leads and summing node, and
    # every element on them but the ota
    side_array = [line for line in body
                  if element_nodes(line)[2] == "vga_array" and element_nodes(line)[1][ARRAY_PINS.index("in")] == "inp"]
    if len(side_array) != 1:
        raise BenchError("vga_channel has no single array fed from inp")
    array_nodes = dict(zip(ARRAY_PINS, element_nodes(side_array[0])[1]))
    names = {array_nodes[pin]: pin for pin in ("in", "sum", "out") + SEGMENTS}
    side_lines = []
    for line in body:
        _, nodes, cell = element_nodes(line)
        if cell != "vga_ota" and any(names.get(node) in ("in", "sum") + SEGMENTS for node in nodes):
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
    return channel_text, side, opened


def lanes():
    """The ac bench's lane, and the same lane with fast held high."""
    held = subcircuits(AC_BENCH.read_text())
    if "ac_lane" not in held:
        raise BenchError(f"{AC_BENCH.name} defines no ac_lane")
    pins, body, text = held["ac_lane"]
    if pins != LANE_PINS:
        raise BenchError(f"ac_lane's pins are not those this bench drives: {' '.join(pins)}")
    channels = [line for line in body if line.lower().startswith("x") and element_nodes(line)[2] == "vga_channel"]
    if len(channels) != 1:
        raise BenchError("ac_lane holds no single vga_channel")
    nodes = element_nodes(channels[0])[1]
    if len(nodes) != len(CHANNEL_PINS):
        raise BenchError(f"ac_lane's vga_channel has {len(nodes)} nodes")
    nodes[CHANNEL_PINS.index("fast")] = "vdd"
    words = channels[0].split()
    held_high = " ".join([words[0]] + nodes + words[len(nodes) + 1:])
    fast = "\n".join([".subckt ac_lane_fast " + " ".join(pins)]
                     + [held_high if line == channels[0] else line for line in body] + [".ends"])
    return text, fast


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


def write_includes(folder, header, netlist, library, parts):
    """The files that every model deck includes: the corner, the channel's parts."""
    (folder / "corner.spice").write_text(f".include {header}\n.include {netlist}\n.include {library}\n")
    (folder / "parts.spice").write_text("\n\n".join(parts) + "\n")


def write_operating(folder, vdd, sum_voltage=None, out_voltage=None):
    lines = [f".param vdd={vdd}"]
    if sum_voltage is not None:
        lines.append(f".param vsum={sum_voltage:.6f} vout={out_voltage:.6f}")
    (folder / "operating.spice").write_text("\n".join(lines) + "\n")


def ngspice(folder, name, wanted):
    """Run benches/model_NAME.sp and return its printed figures; wanted must all be there."""
    deck = BENCHES / f"model_{name}.sp"
    for stale in (folder / f"{name}.log", folder / f"{name}.txt"):
        stale.unlink(missing_ok=True)
    (folder / deck.name).write_text(deck.read_text())
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=subprocess.PIPE,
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


def read_columns(path, count, least=20):
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    try:
        data = np.array([[float(word) for word in row] for row in rows[1:]])
    except ValueError:
        raise BenchError(f"{path.name}: a row is not numeric") from None
    if data.ndim != 2 or data.shape[1] != count or len(data) < least:
        raise BenchError(f"{path.name}: expected {count} columns and at least {least} rows")
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{path.name}: a value is not finite")
    return data


# ota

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

    # The loop crosses over where the ota's gain is 1 / beta, 6 at code 0 to 13
    # at code 3, so the second pole is fitted to the phase in the middle of that
    # band and the first to the gain at the bench's frequency. The model's
    # F_UNITY is A0 times its first pole.
    band = crossing(frequency, magnitude, BAND_GAIN)
    band_phase = -math.radians(interpolate(frequency, phase, band))
    pole2 = math.inf
    for _ in range(50):
        ratio = (gain_dc / gain_at) ** 2 / (1 + (FREQUENCY / pole2) ** 2)
        if ratio <= 1:
            raise BenchError("the ota's gain at 1 MHz is no lower than at dc")
        pole1 = FREQUENCY / math.sqrt(ratio - 1)
        rest = band_phase - math.atan(band / pole1)
        if not 0 < rest < math.pi / 2:
            raise BenchError(f"the ota's phase at {band / 1e6:.3g} MHz fits no second pole")
        pole2 = band / math.tan(rest)

    input_admittance = complex(np.interp(math.log10(FREQUENCY), np.log10(frequency), admittance.real),
                               np.interp(math.log10(FREQUENCY), np.log10(frequency), admittance.imag))
    return {
        "gain_dc": gain_dc,
        "gain_unity": gain_dc * pole1,
        "pole2": pole2,
        "crossover": crossover,
        "band": band,
        "phase_crossover": phase_crossover,
        "gain_1mhz": gain_at,
        "phase_1mhz": interpolate(frequency, phase, FREQUENCY),
        "input_capacitance": input_admittance.imag / (2 * math.pi * FREQUENCY),
        "input_conductance": input_admittance.real,
    }


# feedback

def ladder_two_port(resistance, body, pieces, tap_capacitance, tap, frequency, sum_capacitance=0.0,
                    out_capacitance=0.0, fast_resistance=None, fast_capacitance=0.0):
    """Admittances of rf as a ladder, with a tap capacitor from one of its nodes to the output.

    The ladder has pieces pieces of resistance / pieces, with half of each
    piece's share of body at either end of it, and its nodes are numbered from
    the summing-node end (0) to the output end (pieces). The open fast branch,
    where there is one, leaves fast_capacitance behind fast_resistance on the
    output end. Returns an array of 2 x 2 matrices, one a frequency: the
    currents into the summing-node end and the output end for 1 V at either end
    with the other held.
    """
    frequency = np.atleast_1d(np.asarray(frequency, float))
    s = 2j * math.pi * frequency[:, None, None]
    nodes = pieces + (2 if fast_resistance else 1)
    conductance = np.zeros((nodes, nodes))
    capacitance = np.zeros((nodes, nodes))

    def branch(matrix, a, b, value):
        matrix[a, a] += value
        matrix[b, b] += value
        matrix[a, b] -= value
        matrix[b, a] -= value

    for k in range(pieces):
        branch(conductance, k, k + 1, pieces / resistance)
        capacitance[k, k] += body / (2 * pieces)
        capacitance[k + 1, k + 1] += body / (2 * pieces)
    capacitance[0, 0] += sum_capacitance
    capacitance[pieces, pieces] += out_capacitance
    if tap_capacitance:
        branch(capacitance, tap, pieces, tap_capacitance)
    if fast_resistance:
        branch(conductance, pieces, pieces + 1, 1 / fast_resistance)
        capacitance[pieces + 1, pieces + 1] += fast_capacitance

    matrix = conductance + s * capacitance
    ends = [0, pieces]
    inner = [k for k in range(1, nodes) if k != pieces]
    held = np.linalg.solve(matrix[:, inner][:, :, inner], matrix[:, inner][:, :, ends])
    return matrix[:, ends][:, :, ends] - matrix[:, ends][:, :, inner] @ held


def feedback_admittances(path):
    """Frequency and the block's 2 x 2 admittance matrices from the feedback run's table."""
    if not path.is_file():
        raise BenchError(f"no {path.name}")
    data = read_columns(path, 9)
    frequency = data[:, 0]
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise BenchError(f"{path.name}: frequency does not rise from above zero")
    admittance = np.empty((len(frequency), 2, 2), complex)
    admittance[:, 0, 0] = data[:, 1] + 1j * data[:, 2]
    admittance[:, 1, 0] = data[:, 3] + 1j * data[:, 4]
    admittance[:, 0, 1] = data[:, 5] + 1j * data[:, 6]
    admittance[:, 1, 1] = data[:, 7] + 1j * data[:, 8]
    return frequency, admittance


def fit_ladder(frequency, admittance, fast_resistance):
    """Rf's ladder and tap from the block's admittances, driven from either end.

    Far below the whole line's corner a ladder of n pieces driven at one end and
    held at the other takes body (1/3 + 1/(6 n^2)) on the driven end and passes
    body (1 - 1/n^2) / 6 to the held end, and a tap capacitor Ct at a fraction
    x of the way from the summing node adds Ct (1 - x)^2 to both ends' own and
    takes as much from the transfer. Far above a piece's corner the summing-node
    end keeps body / (2 n). Each count of pieces and place of the tap then gives
    a first guess of every value, which Gauss-Newton steps bring onto the whole
    sweep, and the one that lies nearest the block is kept. The open fast
    branch's far end, behind Rfast, is fitted with them because it turns the
    output end's own admittance lossy in the top decade.
    """
    if len(frequency) < 20 or frequency[-1] < 1e4 * frequency[0]:
        raise BenchError("rf's admittances need a sweep of at least four decades")
    if not np.all(np.isfinite(admittance)):
        raise BenchError("rf's admittances are not finite")
    low, high = admittance[0], admittance[-1]
    conductance = -low[1, 0].real
    if not conductance > 0 or not abs(low[0, 1].real / low[1, 0].real - 1) < 1e-3:
        raise BenchError(f"rf's admittances fit no ladder: transfer conductances {low[1, 0].real:g} "
                         f"and {low[0, 1].real:g} S")
    driven_low = low[0, 0].imag / (2 * math.pi * frequency[0])
    out_low = low[1, 1].imag / (2 * math.pi * frequency[0])
    transfer_low = low[1, 0].imag / (2 * math.pi * frequency[0])
    sum_high = high[0, 0].imag / (2 * math.pi * frequency[-1])
    scale = np.sqrt(np.abs(admittance[:, 0, 0]) * np.abs(admittance[:, 1, 1]))[:, None, None]

    def misfit(values, pieces, tap):
        fitted = ladder_two_port(1 / conductance, values[0], pieces, values[1], tap, frequency, values[2], values[3],
                                 fast_resistance, values[4])
        error = (fitted - admittance) / scale
        return np.concatenate([error.real.ravel(), error.imag.ravel()])

    guesses = []
    for pieces in range(2, MAX_PIECES + 1):
        body = 2 * pieces / (pieces - 1) * (driven_low - sum_high + transfer_low)
        if not body > 0:
            continue
        lag = body * (1 - 1 / pieces ** 2) / 6 - transfer_low
        for tap in range(pieces):
            # tap 0 stands for no tap at all
            tap_capacitance = lag / (1 - tap / pieces) ** 2 if tap else 0.0
            if tap and tap_capacitance < TAP_LEAST * body:
                continue
            end = body * (1 / 3 + 1 / (6 * pieces ** 2)) + tap_capacitance * (1 - tap / pieces) ** 2
            values = np.array([body, tap_capacitance, driven_low - end, out_low - end, 0.0])

            # the fast branch's far end from the output end's loss at the top,
            # since a guess of zero leaves it no slope to start from
            top = ladder_two_port(1 / conductance, body, pieces, tap_capacitance, tap, frequency[-1:],
                                  values[2], values[3], fast_resistance)
            loss = (admittance[-1, 1, 1] - top[0, 1, 1]).real
            values[4] = max(math.sqrt(max(loss, 0.0) / fast_resistance) / (2 * math.pi * frequency[-1]),
                            TAP_LEAST * body)
            values[3] -= values[4]
            guesses.append((float(np.max(np.abs(misfit(values, pieces, tap)))), pieces, tap, values))
    if not guesses:
        raise BenchError(f"rf's admittances fit no ladder: body from the two ends "
                         f"{driven_low - sum_high + transfer_low:g} F, transfer {transfer_low:g} F")

    # only the nearest guesses are worth the steps
    best = None
    for _, pieces, tap, values in sorted(guesses, key=lambda guess: guess[0])[:REFINED]:
        body = values[0]
        free = [0, 2, 3, 4] + ([1] if tap else [])
        for _ in range(FIT_STEPS):
            residual = misfit(values, pieces, tap)
            jacobian = np.empty((len(residual), len(free)))
            for column, index in enumerate(free):
                moved = values.copy()
                moved[index] += 1e-6 * body
                jacobian[:, column] = (misfit(moved, pieces, tap) - residual) / (1e-6 * body)
            values[free] -= np.linalg.lstsq(jacobian, residual, rcond=None)[0]
        error = float(np.max(np.abs(misfit(values, pieces, tap))))
        if not math.isfinite(error) or values[0] <= 0 or min(values[2:]) < -TAP_LEAST * values[0]:
            continue
        if tap and values[1] < TAP_LEAST * values[0]:
            continue
        if best is None or error < best["misfit"]:
            best = {"resistance": 1 / conductance, "body": values[0], "pieces": pieces,
                    "tap_capacitance": values[1], "tap": tap, "sum_capacitance": values[2],
                    "out_capacitance": values[3], "fast_capacitance": values[4], "misfit": error}
    if best is None:
        raise BenchError("rf's admittances fit no ladder with a tap: every fit needs a negative capacitance")
    if best["misfit"] > LADDER_TOLERANCE:
        raise BenchError(f"rf's admittances fit no ladder with a tap: {100 * best['misfit']:.3g} % off at best, "
                         f"{best['pieces']} pieces with {best['tap_capacitance']:g} F at node {best['tap']}")
    return best


# response reading

def response_at(frequency, response, at):
    """Gain in dB and phase in degrees of a complex response, between its points."""
    magnitude = 20 * np.log10(np.abs(response))
    phase = np.degrees(np.unwrap(np.angle(response)))
    if not frequency[0] <= at <= frequency[-1]:
        raise BenchError(f"{at:g} Hz lies outside the response")
    return interpolate(frequency, magnitude, at), interpolate(frequency, phase, at)


def falling_through(frequency, magnitude, level, after):
    """First frequency above after where the gain falls through level."""
    for k in range(1, len(frequency)):
        if frequency[k] > after and magnitude[k - 1] >= level > magnitude[k]:
            x = np.log10(frequency[k - 1:k + 1])
            return 10 ** np.interp(level, magnitude[k - 1:k + 1][::-1], x[::-1])
    raise BenchError(f"the gain never falls through {level:.3f} dB above {after:g} Hz")


def rising_through(frequency, magnitude, level, before):
    """Last frequency below before where the gain rises through level."""
    for k in range(len(frequency) - 1, 0, -1):
        if frequency[k] <= before and magnitude[k - 1] < level <= magnitude[k]:
            x = np.log10(frequency[k - 1:k + 1])
            return 10 ** np.interp(level, magnitude[k - 1:k + 1], x)
    raise BenchError(f"the gain never rises through {level:.3f} dB below {before:g} Hz")


def channel_figures(folder):
    """Gain and phase at 1 MHz, bandwidth and both corners of the transistor channel at every code.

    The bandwidth and the normal corner are where the gain is 3 dB below its 1 MHz
    value, as the ac bench takes them. In fast mode the 1 MHz gain lies on the
    high-pass skirt, so the fast corner is where the fast-mode gain rises through
    3 dB below the normal 1 MHz gain, under the fast-mode response's peak.
    """
    data = read_columns(folder / "channel.txt", 17)
    frequency = data[:, 0]
    if np.any(np.diff(frequency) <= 0):
        raise BenchError("channel.txt: frequency does not rise")
    figures = {"gain": [], "phase": [], "bandwidth": [], "highpass": [], "highpass_fast": []}
    for code in CODES:
        normal = data[:, 1 + 2 * code] + 1j * data[:, 2 + 2 * code]
        fast = data[:, 9 + 2 * code] + 1j * data[:, 10 + 2 * code]
        if np.any(np.abs(normal) == 0) or np.any(np.abs(fast) == 0):
            raise BenchError(f"channel.txt: code {code} has a zero gain")
        gain, phase = response_at(frequency, normal, FREQUENCY)
        magnitude = 20 * np.log10(np.abs(normal))
        fast_magnitude = 20 * np.log10(np.abs(fast))
        figures["gain"].append(gain)
        figures["phase"].append(phase)
        figures["bandwidth"].append(falling_through(frequency, magnitude, gain - 3, FREQUENCY))
        figures["highpass"].append(rising_through(frequency, magnitude, gain - 3, FREQUENCY))
        peak = frequency[np.argmax(fast_magnitude)]
        figures["highpass_fast"].append(rising_through(frequency, fast_magnitude, gain - 3, peak))
    return figures


# model

def write_parameters(folder, parameters):
    lines = []
    for name, value in parameters.items():
        if name in ("RF_PIECES", "RF_TAP"):
            lines.append(f"localparam int {name} = {int(value)};")
        else:
            lines.append(f"localparam real {name} = {value:.9e};")
    (folder / PARAMETER_FILE).write_text("\n".join(lines) + "\n")


def fit_tone(path):
    """Complex gain of a lane's record: sine, cosine, offset and slope fitted to its input and output."""
    lines = path.read_text().splitlines() if path.is_file() else []
    if not lines or not lines[0].startswith("frequency "):
        raise BenchError(f"{path.name}: no frequency line")
    try:
        frequency = float(lines[0].split()[1])
    except (IndexError, ValueError):
        raise BenchError(f"{path.name}: the frequency line is garbled") from None
    rows = [line.split() for line in lines[1:] if line.strip()]
    try:
        data = np.array([[float(word) for word in row] for row in rows])
    except ValueError:
        raise BenchError(f"{path.name}: a row is not numeric") from None
    if data.ndim != 2 or data.shape[1] != 3 or len(data) < 40:
        raise BenchError(f"{path.name}: expected 3 columns and at least 40 rows")
    if not np.all(np.isfinite(data)) or not frequency > 0 or np.any(np.diff(data[:, 0]) <= 0):
        raise BenchError(f"{path.name}: a value is not finite or time does not rise")
    time = data[:, 0]
    if (time[-1] - time[0]) * frequency < 0.9:
        raise BenchError(f"{path.name}: the record holds less than a cycle")
    angle = 2 * math.pi * frequency * time
    middle = 0.5 * (time[0] + time[-1])
    basis = np.column_stack([np.cos(angle), np.sin(angle), np.ones_like(time), (time - middle) * frequency])
    phasors = []
    for column in (1, 2):
        solution = np.linalg.lstsq(basis, data[:, column], rcond=None)[0]
        phasors.append(complex(solution[0], -solution[1]))
    if abs(phasors[0]) == 0:
        raise BenchError(f"{path.name}: the input holds no tone")
    return frequency, phasors[1] / phasors[0]


class Model:
    """The model in Icarus at its own step and at the coarse one."""

    def __init__(self, folder):
        self.folder = folder
        self.programs = {}
        for step in (STEP_NS, COARSE_STEP_NS):
            program = folder / f"vga_model_ac_tb_{step:g}ns.vvp"
            self.command(["iverilog", "-g2012", "-Wall", f"-DSTEP_NS={step!r}", "-I", str(folder),
                          "-o", str(program), str(TESTBENCH), str(MODEL)], "iverilog")
            self.programs[step] = program

    def command(self, command, name):
        try:
            result = subprocess.run(command, cwd=self.folder, capture_output=True, text=True,
                                    timeout=ICARUS_MINUTES * 60)
        except subprocess.TimeoutExpired:
            raise BenchError(f"{command[0]} ran past {ICARUS_MINUTES} minutes") from None
        log = result.stdout + result.stderr
        (self.folder / f"{name}.log").write_text(log)
        if result.returncode != 0 or "error" in log.lower() or "fatal" in log.lower():
            raise BenchError(f"{command[0]} failed; see {name}.log")

    def gains(self, frequencies, fast=False, step=STEP_NS, settle_ns=3000.0, cycles=6):
        """Complex gain of every code, each at its own frequency."""
        for code in CODES:
            (self.folder / f"lane{code}.txt").unlink(missing_ok=True)
        arguments = [f"+frequency{code}={float(frequency)!r}" for code, frequency in zip(CODES, frequencies)]
        arguments += [f"+fast={int(fast)}", f"+settle_ns={float(settle_ns)!r}", f"+cycles={int(cycles)}"]
        self.command(["vvp", "-n", str(self.programs[step])] + arguments, "vvp")
        gains = []
        for code, frequency in zip(CODES, frequencies):
            measured, gain = fit_tone(self.folder / f"lane{code}.txt")
            if not math.isclose(measured, frequency, rel_tol=1e-9):
                raise BenchError(f"lane {code} ran at {measured:g} Hz, not {frequency:g} Hz")
            gains.append(gain)
        return gains


def find_crossings(measure, guesses, levels, rising):
    """Frequencies where each code's gain in dB passes its level, by secant steps in log frequency.

    rising says whether the gain rises with frequency there (a high-pass corner)
    or falls (a bandwidth).
    """
    direction = 1.0 if rising else -1.0
    points = [[] for _ in CODES]
    frequencies = list(guesses)
    for _ in range(CROSSING_RUNS):
        gains = measure(frequencies)
        done = True
        for code in CODES:
            error = 20 * math.log10(abs(gains[code])) - levels[code]
            points[code].append((math.log10(frequencies[code]), error))
            if abs(error) > CROSSING_TOLERANCE_DB:
                done = False
        if done:
            return frequencies
        for code in CODES:
            x, error = points[code][-1]
            if abs(error) <= CROSSING_TOLERANCE_DB:
                continue
            # 10 dB a decade, a first-order section at its corner, until two
            # points give a slope of the right sign
            slope = 10 * direction
            if len(points[code]) > 1:
                x0, error0 = points[code][-2]
                if x != x0 and (error - error0) / (x - x0) * direction > 1:
                    slope = (error - error0) / (x - x0)
            frequencies[code] = 10 ** (x + max(-0.5, min(0.5, -error / slope)))
    raise BenchError(f"no crossing within {CROSSING_RUNS} runs of the model: {points}")


def model_figures(model, parameters):
    """The model's figures at every code, each from its own runs."""
    connected = [parameters["C1A"], parameters["C1A"] + parameters["C1B"],
                 parameters["C1A"] + parameters["C1B"] + parameters["C2"],
                 parameters["C1A"] + parameters["C1B"] + parameters["C2"] + parameters["C4"]]
    reference = model.gains([FREQUENCY] * 4)
    gain = [20 * math.log10(abs(value)) for value in reference]
    phase = [math.degrees(np.angle(value)) for value in reference]

    coarse = model.gains([FREQUENCY] * 4, step=COARSE_STEP_NS)
    coarse_error = max(abs(20 * math.log10(abs(value)) - g) for value, g in zip(coarse, gain))
    if coarse_error > COARSE_AGREEMENT_DB:
        raise BenchError(f"the model at {COARSE_STEP_NS} ns is {coarse_error:.4f} dB off its own step at 1 MHz")

    # starting points from the model's own loop and feedback, refined on its runs
    levels = [g - 3 for g in gain]
    loop = [parameters["F_UNITY"] * parameters["CF"] / (parameters["CF"] + c + parameters["CP"]) for c in connected]
    bandwidth = find_crossings(lambda f: model.gains(f, settle_ns=300.0, cycles=20), loop, levels, False)

    rc = parameters["RF"] * parameters["CF"]
    fast_rc = parameters["RFAST"] * parameters["CF"]
    highpass_fast = find_crossings(
        lambda f: model.gains(f, fast=True, settle_ns=20e9 * fast_rc, cycles=5),
        [1 / (2 * math.pi * fast_rc)] * 4, levels, True)
    highpass = find_crossings(
        lambda f: model.gains(f, step=COARSE_STEP_NS, settle_ns=8e9 * rc, cycles=2),
        [1 / (2 * math.pi * rc)] * 4, levels, True)
    return {"gain": gain, "phase": phase, "bandwidth": bandwidth, "highpass": highpass,
            "highpass_fast": highpass_fast, "coarse_error": coarse_error}


def main():
    header, netlist, folder, vdd = environment()
    write_spiceinit(header, folder)
    cells, added, library = cell_library(netlist, folder)
    channel_text, side, opened = channel_parts(cells)
    lane, fast_lane = lanes()
    write_includes(folder, header, netlist, library, [channel_text, side, opened, lane, fast_lane])
    write_operating(folder, vdd)
    if added:
        print(f"from the schematic: {' '.join(added)}")

    # ota open loop in the channel, at its operating point
    operating = ngspice(folder, "ota", ["sum_p_v", "sum_n_v", "outp_v", "outn_v"])
    sum_voltage = 0.5 * (operating["sum_p_v"] + operating["sum_n_v"])
    out_voltage = 0.5 * (operating["outp_v"] + operating["outn_v"])
    write_operating(folder, vdd, sum_voltage, out_voltage)
    ota = ota_figures(folder)

    array = ngspice(folder, "array", [f"{run}_c" for run in SEGMENTS + ("direct",)])
    summing = ngspice(folder, "summing", [f"{kind}{code}_c" for kind in ("other", "feedback") for code in CODES]
                      + ["input0_c", "input3_c"])
    feedback = ngspice(folder, "feedback", ["normal_r", "fast_r", "points"])
    switch = ngspice(folder, "switch", ["connect_r", "park_r"])
    ngspice(folder, "channel", ["points"])
    channel = channel_figures(folder)

    # rf's ladder and tap
    rf = feedback["normal_r"]
    fast = feedback["fast_r"]
    if not 0 < fast < rf:
        raise BenchError(f"the fast branch does not lower the feedback resistance: {fast:g} against {rf:g}")
    rfast = rf * fast / (rf - fast)
    ladder = fit_ladder(*feedback_admittances(folder / "feedback.txt"), rfast)
    body, pieces = ladder["body"], ladder["pieces"]

    # The summing run's couplings at 1 MHz include the ladder's own, which the
    # model's ladder carries itself. Its transfer is taken out of Cf, and what
    # it holds at the summing node beyond its end share out of Cp.
    carried = ladder_two_port(ladder["resistance"], body, pieces, ladder["tap_capacitance"], ladder["tap"],
                              FREQUENCY)[0] / (2j * math.pi * FREQUENCY)
    ladder_transfer = -carried[1, 0].real
    ladder_own = (carried[0, 0] + carried[1, 0]).real - body / (2 * pieces)

    # parameters
    cp_codes = [summing[f"other{code}_c"] + ota["input_capacitance"] - ladder_own for code in CODES]
    cf_codes = [summing[f"feedback{code}_c"] - ladder_transfer for code in CODES]
    parameters = {
        # the direct coupling from in to sum is always connected, so it goes with the first unit
        "C1A": array["x1a_c"] + array["direct_c"],
        "C1B": array["x1b_c"],
        "C2": array["x2_c"],
        "C4": array["x4_c"],
        "CF": sum(cf_codes) / len(cf_codes),
        "CP": sum(cp_codes) / len(cp_codes),
        "C_INPUT": 0.5 * (summing["input0_c"] + summing["input3_c"]),
        "R_SOURCE": SOURCE_RESISTANCE,
        "R_CONNECT": switch["connect_r"],
        "R_PARK": switch["park_r"],
        "A0": ota["gain_dc"],
        "F_UNITY": ota["gain_unity"],
        "F_P2": ota["pole2"],
        "RF": rf,
        "RF_BODY": body,
        "RF_PIECES": pieces,
        "C_TAP": ladder["tap_capacitance"],
        "RF_TAP": ladder["tap"],
        "RFAST": rfast,
        "OFFSET": operating["outp_v"] - operating["outn_v"],
        "CM_ERROR": out_voltage - VCM,
    }
    for name in ("C1A", "C1B", "C2", "C4", "CF", "CP", "C_INPUT", "R_CONNECT", "R_PARK"):
        if parameters[name] <= 0:
            raise BenchError(f"{name} measured as {parameters[name]:g}")
    units = sum(parameters[name] for name in ("C1A", "C1B", "C2", "C4"))
    if parameters["C_INPUT"] < units:
        raise BenchError(f"the input node holds less than its units: {parameters['C_INPUT']:g} F")
    write_parameters(folder, parameters)
    model = model_figures(Model(folder), parameters)

    figures = [
        ("ota_gain_db", 20 * math.log10(ota["gain_dc"])),
        ("ota_unity_mhz", ota["gain_unity"] / 1e6),
        ("ota_p2_mhz", ota["pole2"] / 1e6),
        ("ota_crossover_mhz", ota["crossover"] / 1e6),
        ("ota_crossover_phase_deg", ota["phase_crossover"]),
        ("ota_band_mhz", ota["band"] / 1e6),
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
        ("c_input_ff", parameters["C_INPUT"] * 1e15),
    ]
    figures += [(f"cf_code{code}_ff", cf_codes[code] * 1e15) for code in CODES]
    figures += [(f"cp_code{code}_ff", cp_codes[code] * 1e15) for code in CODES]
    figures += [
        ("rf_mohm", rf / 1e6),
        ("rf_body_ff", body * 1e15),
        ("rf_end_ff", body / (2 * pieces) * 1e15),
        ("rf_pieces", pieces),
        ("rf_tap_ff", ladder["tap_capacitance"] * 1e15),
        ("rf_tap_node", ladder["tap"]),
        ("rf_sum_end_ff", ladder["sum_capacitance"] * 1e15),
        ("rf_out_end_ff", ladder["out_capacitance"] * 1e15),
        ("rf_fast_end_ff", ladder["fast_capacitance"] * 1e15),
        ("rf_misfit_pct", ladder["misfit"] * 100),
        ("rf_transfer_1mhz_ff", ladder_transfer * 1e15),
        ("rf_own_1mhz_ff", ladder_own * 1e15),
        ("rfast_kohm", parameters["RFAST"] / 1e3),
        ("connect_kohm", parameters["R_CONNECT"] / 1e3),
        ("park_kohm", parameters["R_PARK"] / 1e3),
        ("sum_v", sum_voltage),
        ("offset_mv", parameters["OFFSET"] * 1e3),
        ("cm_error_mv", parameters["CM_ERROR"] * 1e3),
        ("coarse_step_error_db", model["coarse_error"]),
    ]
    for name, scale, unit in (("gain", 1, "db"), ("phase", 1, "deg"), ("bandwidth", 1e-6, "mhz"),
                              ("highpass", 1e-3, "khz"), ("highpass_fast", 1e-3, "khz")):
        figures += [(f"model_{name}_{unit}", value * scale) for value in model[name]]
        figures += [(f"channel_{name}_{unit}", value * scale) for value in channel[name]]
    figures += [("model_error_db", abs(a - b)) for a, b in zip(model["gain"], channel["gain"])]
    figures += [("model_phase_error_deg", abs(a - b)) for a, b in zip(model["phase"], channel["phase"])]
    for name in ("bandwidth", "highpass", "highpass_fast"):
        figures += [(f"model_{name}_error_pct", abs(a / b - 1) * 100) for a, b in zip(model[name], channel[name])]
    for name, value in figures:
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, subprocess.SubprocessError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)

#!/usr/bin/env python3
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
MODEL = ROOT / "rtl" / "vga_channel_model.sv"
TESTBENCH = ROOT / "tb" / "vga_model_ac_tb.sv"
CELLS = ("vga_bias", "vga_ota", "vga_cmfb", "vga_array", "vga_switch", "vga_feedback")
CODES = range(4)
VCM = 0.4
SOURCE_RESISTANCE = 500.0
MINUTES = 10

# rf as vga_feedback draws it: eight rhigh pieces, the tap capacitor on the
# second node from the summing-node end
PIECES = 8
TAP = 2

# Each sweep plays one period of tones at every code, 40 a decade rounded onto
# multiples of its base frequency (1 / period), with fast high in the fast sweep
# only. From 7 times the base up no two tones lie more than SPACING apart, and
# linear interpolation in dB against log frequency then errs by under 0.5 % on a
# one- or two-pole corner.
SPACING = 1.15
TONE = 1e-3
SWEEPS = {
    # name: step (s), base, lowest and highest tone (Hz), settling (s, None for LOW_SETTLING Rf Cf), stride
    "band": (50e-12, 1e6, 1e6, 200e6, 3e-6, 20),
    "low": (10e-9, 1e3, 2e3, 1e6, None, 20),
    "fast": (250e-12, 100e3, 200e3, 10e6, 10e-6, 40),
}
LOW_SETTLING = 12
STEP_AGREEMENT_DB = 0.01

FIGURE = re.compile(r"^([a-z][a-z0-9_]*)\s*=\s*(\S+)$", re.IGNORECASE)
ERROR = re.compile(r"\berror\b|\bfatal\b|\babort|\bsorry\b|timestep too small|no convergence", re.IGNORECASE)


class BenchError(Exception):
    pass


def printed(text, counts):
    """Figures printed as 'name = number', each exactly as often as counts says; one printed once is a number."""
    found = {name: [] for name in counts}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1) in counts:
            try:
                found[match.group(1)].append(float(match.group(2)))
            except ValueError:
                raise BenchError(f"{match.group(1)} is not a number: {match.group(2)}") from None
    for name, values in found.items():
        if len(values) != counts[name] or not all(map(math.isfinite, values)):
            raise BenchError(f"{name} printed as {values}, not {counts[name]} finite numbers")
    return {name: values[0] if counts[name] == 1 else values for name, values in found.items()}


def run(command, folder, name):
    try:
        result = subprocess.run(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                timeout=MINUTES * 60)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name}: {command[0]} ran past {MINUTES} minutes") from None
    (folder / f"{name}.log").write_text(result.stdout)
    errors = [line.strip() for line in result.stdout.splitlines() if ERROR.search(line)]
    if result.returncode or errors:
        raise BenchError(f"{name}: {errors[0] if errors else f'exit {result.returncode}'}; see {name}.log")
    return result.stdout


def ngspice(folder, deck, counts):
    return printed(run(["ngspice", "-b", str(BENCHES / f"model_{deck}.sp")], folder, deck), counts)


def netlist_cells(log):
    """The channel deck includes the netlist ahead of vga_channel.spice, so ngspice must have set aside every
    schematic block that the latter includes."""
    for cell in CELLS:
        if f"redefinition of .subckt {cell}, ignored" not in log:
            raise BenchError(f"channel: the schematic's {cell} was not set aside for the netlist's")


# the model's parameters

def ota_poles(a0, gain_1mhz, gain9, gain9_phase):
    """F_UNITY and F_P2: A0 times the first pole, found from A0 and the 1 MHz gain, and the second pole from
    the phase where the gain is 9, amid the loop's crossovers."""
    if not a0 > gain_1mhz > 0:
        raise BenchError(f"the ota's gain at 1 MHz ({gain_1mhz:g}) is not below its dc gain ({a0:g})")
    pole1 = 1e6 / math.sqrt((a0 / gain_1mhz) ** 2 - 1)
    rest = math.radians(-gain9_phase) - math.atan(gain9 / pole1)
    if not 0 < rest < math.pi / 2:
        raise BenchError(f"the ota's phase at {gain9 / 1e6:.3g} MHz fits no second pole: {gain9_phase:g} deg")
    return a0 * pole1, gain9 / math.tan(rest)


def rf_capacitances(sum_low, sum_high, out_low, out_high):
    """RF_BODY and C_TAP from the feedback block driven at its summing-node end, with the output end held.

    Far below the line's corner the driven end takes body (1/3 + 1/(6 n^2)) + Ct (1 - x)^2 and the held end
    returns Ct (1 - x)^2 - body (n^2 - 1) / (6 n^2), for n pieces and a tap x of the way along. Far above a
    piece's own corner the driven end keeps body / (2 n), and the rest of the block is the same at both.
    """
    body = 2 * PIECES / (PIECES - 1) * (sum_low - sum_high - (out_low - out_high))
    tap = (out_low - out_high + body * (PIECES ** 2 - 1) / (6 * PIECES ** 2)) / (1 - TAP / PIECES) ** 2
    return body, tap


def parameters(ota, array, summing, feedback, switch):
    unity, pole2 = ota_poles(ota["gain_dc"], ota["gain_1mhz"], ota["gain9_hz"], ota["gain9_phase_deg"])
    body, tap = rf_capacitances(feedback["sum_low_c"], feedback["sum_high_c"], feedback["out_low_c"],
                                feedback["out_high_c"])
    rf, parallel = feedback["rf"], feedback["rf_fast"]
    if not 0 < parallel < rf:
        raise BenchError(f"the fast branch does not lower the feedback resistance: {parallel:g} against {rf:g}")
    values = {
        # the direct coupling from in to sum is never switched, so it goes with the first unit
        "C1A": array["x1a_c"] + array["direct_c"],
        "C1B": array["x1b_c"], "C2": array["x2_c"], "C4": array["x4_c"],
        # every coupling from the summing node to the output but rf's, which the model's ladder carries
        "CF": np.mean(summing["out_c"]) + feedback["out_high_c"],
        # switches and array, the ota's input, and rf's end half with the fast switch
        "CP": np.mean(summing["other_c"]) + ota["input_c"] + feedback["sum_high_c"] - feedback["out_high_c"],
        "C_INPUT": np.mean(summing["input_c"]), "R_SOURCE": SOURCE_RESISTANCE,
        "R_CONNECT": switch["connect_r"], "R_PARK": switch["park_r"],
        "A0": ota["gain_dc"], "F_UNITY": unity, "F_P2": pole2,
        "RF": rf, "RF_BODY": body, "RF_PIECES": PIECES, "C_TAP": tap, "RF_TAP": TAP,
        "RFAST": rf * parallel / (rf - parallel),
        "OFFSET": ota["offset_v"], "CM_ERROR": ota["out_v"] - VCM,
    }
    for name in ("C1A", "C1B", "C2", "C4", "CF", "CP", "R_CONNECT", "R_PARK", "RF_BODY", "C_TAP"):
        if not values[name] > 0:
            raise BenchError(f"{name} measured as {values[name]:g}")
    if not values["C_INPUT"] > sum(values[name] for name in ("C1A", "C1B", "C2", "C4")):
        raise BenchError(f"the input node holds less than its units: {values['C_INPUT']:g} F")
    return values


# the model's sweeps

def tones(base, lowest, highest):
    steps = np.arange(math.ceil(40 * math.log10(lowest) - 1e-9), math.floor(40 * math.log10(highest) + 1e-9) + 1)
    return base * np.unique(np.round(10 ** (steps / 40) / base))


def settings(values, table=SWEEPS):
    sweeps = {}
    for name, (step, base, lowest, highest, settle, stride) in table.items():
        settle = LOW_SETTLING * values["RF"] * values["CF"] if settle is None else settle
        sweeps[name] = dict(step=step, samples=round(1 / (base * step)), settle=math.ceil(settle / step),
                            stride=stride, tones=tones(base, lowest, highest))
    return sweeps


def write_inputs(folder, values, sweeps):
    """The testbench's include, with the model's parameters and each sweep's step, and a period of its tones."""
    lines = [f"localparam {'int' if name in ('RF_PIECES', 'RF_TAP') else 'real'} {name} = {value:.12g};"
             for name, value in values.items()]
    for name, sweep in sweeps.items():
        lines.append(f"localparam real {name.upper()}_STEP_NS = {sweep['step'] * 1e9:.12g};")
        lines.append(f"localparam int {name.upper()}_SETTLE_STEPS = {sweep['settle']};")
        lines.append(f"localparam int {name.upper()}_STRIDE = {sweep['stride']};")
        time = np.arange(sweep["samples"]) * sweep["step"]
        source = TONE * np.sin(2 * np.pi * np.outer(time, sweep["tones"])).sum(axis=1)
        np.savetxt(folder / f"{name}.txt", source, fmt="%.17e", header=str(sweep["samples"]), comments="")
    (folder / "model_params.svh").write_text("\n".join(lines) + "\n")


def fit_tones(path, frequencies, rows):
    """Complex gain at each tone of a record of time, input and output, fitted with every tone, offset and slope."""
    try:
        data = np.array([[float(word) for word in line.split()] for line in path.read_text().splitlines()])
    except (OSError, ValueError) as error:
        raise BenchError(f"{path.name}: {error}") from None
    if data.shape != (rows, 3) or not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise BenchError(f"{path.name}: not {rows} rows of rising time, input and output")
    time = data[:, 0] - data[0, 0]
    angle = 2 * np.pi * np.outer(time, frequencies)
    basis = np.column_stack([np.cos(angle), np.sin(angle), np.ones_like(time), time - time.mean()])
    solution = np.linalg.lstsq(basis, data[:, 1:], rcond=None)[0]
    phasors = solution[:len(frequencies)] - 1j * solution[len(frequencies):2 * len(frequencies)]
    if np.any(np.abs(phasors[:, 0]) < 0.5 * TONE):
        raise BenchError(f"{path.name}: a tone is missing from the input")
    return phasors[:, 1] / phasors[:, 0]


def crossing(frequency, gain_db, level, rising):
    """The last frequency where the gain rises through level, or the first where it falls through it,
    interpolated in dB against log frequency."""
    above = gain_db >= level
    passes = np.nonzero(above[1:] & ~above[:-1] if rising else above[:-1] & ~above[1:])[0]
    if len(passes) == 0:
        raise BenchError(f"the model's gain never {'rises' if rising else 'falls'} through {level:.3f} dB "
                         f"from {frequency[0]:g} to {frequency[-1]:g} Hz")
    k = passes[-1] if rising else passes[0]
    if frequency[k + 1] / frequency[k] > SPACING:
        raise BenchError(f"tones {frequency[k]:g} and {frequency[k + 1]:g} Hz are too far apart for a corner")
    x, y = np.log10(frequency[k:k + 2]), gain_db[k:k + 2]
    return 10 ** (x[0] + (level - y[0]) * (x[1] - x[0]) / (y[1] - y[0]))


def model_gains(folder, sweeps):
    """The model's complex gain at every tone of every sweep and code, from one run of Icarus."""
    if run(["iverilog", "-g2012", "-Wall", "-I", str(folder), "-o", "ac.vvp", str(TESTBENCH), str(MODEL)], folder,
           "iverilog").strip():
        raise BenchError("iverilog warned; see iverilog.log")
    run(["vvp", "-n", "ac.vvp"], folder, "vvp")
    return {name: [fit_tones(folder / f"{name}_{code}.txt", sweep["tones"], sweep["samples"] // sweep["stride"])
                   for code in CODES] for name, sweep in sweeps.items()}


def model_figures(gains, sweeps):
    """Gain and phase at 1 MHz, bandwidth and both corners, found as the transistor run finds them."""
    figures = {"gain": [], "phase": [], "bandwidth": [], "highpass": [], "highpass_fast": [], "step_error": []}
    for code in CODES:
        band, low, fast = (20 * np.log10(np.abs(gains[name][code])) for name in ("band", "low", "fast"))
        reference = sweeps["band"]["tones"] == 1e6
        level = band[reference][0] - 3
        figures["gain"].append(band[reference][0])
        figures["phase"].append(np.degrees(np.angle(gains["band"][code][reference][0])))
        figures["step_error"].append(abs(low[sweeps["low"]["tones"] == 1e6][0] - band[reference][0]))
        figures["bandwidth"].append(crossing(sweeps["band"]["tones"], band, level, False))
        figures["highpass"].append(crossing(sweeps["low"]["tones"], low, level, True))
        peak = np.argmax(fast) + 1
        figures["highpass_fast"].append(crossing(sweeps["fast"]["tones"][:peak], fast[:peak], level, True))
    if max(figures["step_error"]) > STEP_AGREEMENT_DB:
        raise BenchError(f"the model at {sweeps['low']['step'] * 1e9:g} ns is {max(figures['step_error']):.4f} dB "
                         f"off its 1 MHz gain at {sweeps['band']['step'] * 1e9:g} ns")
    return figures


def main():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    if not all(os.environ.get(name) for name in names):
        raise BenchError(f"{', '.join(names)} must all be set")
    header, netlist, folder = (Path(os.environ[name]) for name in names)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "corner.spice").write_text(f".include {header}\n.include {netlist}\n")

    # block runs
    ota = ngspice(folder, "ota", dict.fromkeys(["sum_v", "out_v", "offset_v", "gain_dc", "gain_1mhz", "input_c",
                                                "gain9_hz", "gain9_phase_deg"], 1))
    (folder / "operating.spice").write_text(f".param vsum={ota['sum_v']:.6f} vout={ota['out_v']:.6f}\n")
    array = ngspice(folder, "array", dict.fromkeys(["x1a_c", "x1b_c", "x2_c", "x4_c", "direct_c"], 1))
    summing = ngspice(folder, "summing", {"other_c": 4, "out_c": 4, "input_c": 2})
    feedback = ngspice(folder, "feedback", dict.fromkeys(["rf", "rf_fast", "sum_low_c", "out_low_c", "sum_high_c",
                                                          "out_high_c"], 1))
    switch = ngspice(folder, "switch", dict.fromkeys(["connect_r", "park_r"], 1))
    values = parameters(ota, array, summing, feedback, switch)

    # transistor channel
    log = run(["ngspice", "-b", str(BENCHES / "model_channel.sp")], folder, "channel")
    netlist_cells(log)
    channel = printed(log, {f"channel_{name}": 4 for name in ("gain_db", "phase_deg", "bandwidth_mhz",
                                                               "highpass_khz", "highpass_fast_khz")})

    # model
    sweeps = settings(values)
    write_inputs(folder, values, sweeps)
    model = model_figures(model_gains(folder, sweeps), sweeps)

    figures = [("ota_gain_db", 20 * math.log10(values["A0"])), ("ota_unity_mhz", values["F_UNITY"] / 1e6),
               ("ota_p2_mhz", values["F_P2"] / 1e6), ("ota_input_ff", ota["input_c"] * 1e15)]
    figures += [(f"{name.lower()}_ff", values[name] * 1e15) for name in ("C1A", "C1B", "C2", "C4", "CF", "CP")]
    figures += [("c_input_ff", values["C_INPUT"] * 1e15), ("connect_kohm", values["R_CONNECT"] / 1e3),
                ("park_kohm", values["R_PARK"] / 1e3), ("rf_mohm", values["RF"] / 1e6),
                ("rf_body_ff", values["RF_BODY"] * 1e15), ("rf_pieces", PIECES), ("rf_tap_ff", values["C_TAP"] * 1e15),
                ("rf_tap_node", TAP), ("rfast_kohm", values["RFAST"] / 1e3), ("sum_v", ota["sum_v"]),
                ("offset_mv", values["OFFSET"] * 1e3), ("cm_error_mv", values["CM_ERROR"] * 1e3),
                ("coarse_step_error_db", max(model["step_error"]))]
    for name, unit, scale in (("gain", "db", 1), ("phase", "deg", 1), ("bandwidth", "mhz", 1e-6),
                              ("highpass", "khz", 1e-3), ("highpass_fast", "khz", 1e-3)):
        ours, theirs = [value * scale for value in model[name]], channel[f"channel_{name}_{unit}"]
        figures += [(f"model_{name}_{unit}", value) for value in ours]
        figures += [(f"channel_{name}_{unit}", value) for value in theirs]
        if scale == 1:
            error = "model_error_db" if name == "gain" else "model_phase_error_deg"
            figures += [(error, abs(a - b)) for a, b in zip(ours, theirs)]
        else:
            figures += [(f"model_{name}_error_pct", abs(a / b - 1) * 100) for a, b in zip(ours, theirs)]
    for name, value in figures:
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, subprocess.SubprocessError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)

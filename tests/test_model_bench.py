import cmath
import importlib.util
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "model.py"
KIT_MODELS = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"

specification = importlib.util.spec_from_file_location("model_bench", SCRIPT)
model_bench = importlib.util.module_from_spec(specification)
specification.loader.exec_module(model_bench)
BenchError = model_bench.BenchError


def bisect(function, low, high, steps=200):
    """Root of function between low and high, in log frequency."""
    for _ in range(steps):
        middle = math.sqrt(low * high)
        if (function(middle) > 0) == (function(low) > 0):
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


# printed figures

def test_printed_figures_are_read_by_name_and_count():
    text = "Circuit: deck\ngain_dc             =  1.070874e+03\nother_c = 1e-15\nnoise = 3\nother_c = 2.5e-15\n"
    found = model_bench.printed(text, {"gain_dc": 1, "other_c": 2})
    assert found == {"gain_dc": pytest.approx(1070.874), "other_c": [1e-15, 2.5e-15]}


@pytest.mark.parametrize("text", ["", "gain_dc = 1.07e3x", "gain_dc = nan", "gain_dc = 1\ngain_dc = 2",
                                  "gain_dc =\n", "gain_dc = 1 with= 2"])
def test_missing_or_garbled_figure_fails(text):
    with pytest.raises(BenchError):
        model_bench.printed(text, {"gain_dc": 1})


def test_channel_must_use_the_netlists_blocks():
    log = "".join(f"Warning: redefinition of .subckt {cell}, ignored\n" for cell in model_bench.CELLS)
    model_bench.netlist_cells(log)
    with pytest.raises(BenchError, match="vga_feedback"):
        model_bench.netlist_cells(log.replace(".subckt vga_feedback", ".subckt vga_other"))


# the equations

def two_pole(frequency, a0, pole1, pole2):
    return a0 / ((1 + 1j * frequency / pole1) * (1 + 1j * frequency / pole2))


@pytest.mark.parametrize("a0, pole1, pole2", [(1071.0, 316e3, 160e6), (1400.0, 150e3, 120e6)])
def test_ota_poles_of_a_two_pole_amplifier(a0, pole1, pole2):
    gain_1mhz = abs(two_pole(1e6, a0, pole1, pole2))
    band = bisect(lambda f: abs(two_pole(f, a0, pole1, pole2)) - 9, 1e6, 1e9)
    phase = math.degrees(cmath.phase(two_pole(band, a0, pole1, pole2)))
    unity, second = model_bench.ota_poles(a0, gain_1mhz, band, phase)
    assert unity == pytest.approx(a0 * pole1, rel=1e-4)
    assert second == pytest.approx(pole2, rel=1e-4)
    # not the open loop's crossover, which the second pole pulls well below A0 times the first
    crossover = bisect(lambda f: abs(two_pole(f, a0, pole1, pole2)) - 1, 1e6, 1e10)
    assert unity > 1.2 * crossover


@pytest.mark.parametrize("figures", [(1071.0, 1100.0, 37e6, -102.4), (1071.0, 323.0, 37e6, 102.4),
                                     (1071.0, 323.0, 37e6, -89.0)])
def test_ota_poles_refuse_what_no_two_pole_amplifier_gives(figures):
    with pytest.raises(BenchError):
        model_bench.ota_poles(*figures)


def feedback_block(frequency, resistance, body, tap_capacitance, tap=2, pieces=8, switch=1.85e-15, direct=0.1e-15):
    """Capacitance at the summing-node end and to the output end, the first driven at 1 V and the second held."""
    count = pieces + 1
    s = 2j * math.pi * frequency
    matrix = np.zeros((count, count), complex)

    def connect(a, b, admittance):
        matrix[a, a] += admittance
        matrix[b, b] += admittance
        matrix[a, b] -= admittance
        matrix[b, a] -= admittance

    for k in range(pieces):
        connect(k, k + 1, pieces / resistance)
        matrix[k, k] += s * body / (2 * pieces)
        matrix[k + 1, k + 1] += s * body / (2 * pieces)
    connect(tap, pieces, s * tap_capacitance)
    connect(0, pieces, s * direct)
    matrix[0, 0] += s * switch
    voltages = np.zeros(count, complex)
    voltages[0] = 1.0
    inner = list(range(1, pieces))
    voltages[inner] = np.linalg.solve(matrix[np.ix_(inner, inner)], -matrix[inner, 0])
    injected = matrix @ voltages
    return (injected[0] / s).real, (-injected[pieces] / s).real


@pytest.mark.parametrize("resistance, body, tap_capacitance", [(22e6, 646.5e-15, 137e-15), (13.1e6, 646.5e-15, 123e-15),
                                                                (32e6, 500e-15, 0.0)])
def test_rf_capacitances_of_the_drawn_ladder(resistance, body, tap_capacitance):
    sum_low, out_low = feedback_block(10.0, resistance, body, tap_capacitance)
    sum_high, out_high = feedback_block(100e6, resistance, body, tap_capacitance)
    found_body, found_tap = model_bench.rf_capacitances(sum_low, sum_high, out_low, out_high)
    assert found_body == pytest.approx(body, rel=1e-3)
    assert found_tap == pytest.approx(tap_capacitance, rel=1e-3, abs=0.1e-15)
    # the summing-node end keeps its half piece and the switch, and the direct coupling
    assert sum_high - out_high == pytest.approx(body / 16 + 1.85e-15, rel=1e-3)
    assert out_high == pytest.approx(0.1e-15, rel=1e-2)


FIGURES = {
    "ota": {"sum_v": 0.4015, "out_v": 0.3975, "offset_v": 2e-5, "gain_dc": 1071.0, "gain_1mhz": 323.0,
            "input_c": 1764e-15, "gain9_hz": 37e6, "gain9_phase_deg": -102.4},
    "array": {"x1a_c": 502e-15, "x1b_c": 501e-15, "x2_c": 1003e-15, "x4_c": 2007e-15, "direct_c": 0.5e-15},
    "summing": {"other_c": [35e-15, 40e-15, 75e-15, 90e-15], "out_c": [501e-15, 501.5e-15, 502e-15, 502.5e-15],
                "input_c": [4077e-15, 4079e-15]},
    "feedback": {"rf": 22e6, "rf_fast": 197.5e3, "sum_low_c": 296e-15, "out_low_c": -29e-15, "sum_high_c": 42e-15,
                 "out_high_c": 0.2e-15},
    "switch": {"connect_r": 980.0, "park_r": 2160.0},
}


def test_parameters_follow_their_equations():
    values = model_bench.parameters(**FIGURES)
    assert values["C1A"] == pytest.approx(502.5e-15)
    assert values["C4"] == pytest.approx(2007e-15)
    assert values["CF"] == pytest.approx(501.75e-15 + 0.2e-15)
    assert values["CP"] == pytest.approx(60e-15 + 1764e-15 + 42e-15 - 0.2e-15)
    assert values["C_INPUT"] == pytest.approx(4078e-15)
    assert values["RFAST"] == pytest.approx(22e6 * 197.5e3 / (22e6 - 197.5e3))
    assert values["A0"] == 1071.0
    assert values["F_UNITY"] == pytest.approx(1071.0 * 1e6 / math.sqrt((1071.0 / 323.0) ** 2 - 1))
    assert values["RF_BODY"] == pytest.approx(16 / 7 * (296e-15 - 42e-15 + 29e-15 + 0.2e-15))
    assert (values["RF_PIECES"], values["RF_TAP"], values["R_SOURCE"]) == (8, 2, 500.0)
    assert values["R_CONNECT"] == 980.0 and values["R_PARK"] == 2160.0
    assert values["OFFSET"] == 2e-5
    assert values["CM_ERROR"] == pytest.approx(-2.5e-3)


@pytest.mark.parametrize("block, name, value", [("feedback", "rf_fast", 23e6), ("summing", "input_c", [3e-12] * 2),
                                                ("feedback", "sum_low_c", 20e-15), ("array", "x2_c", -1e-15)])
def test_parameters_refuse_what_no_channel_gives(block, name, value):
    figures = {key: dict(entry) for key, entry in FIGURES.items()}
    figures[block][name] = value
    with pytest.raises(BenchError):
        model_bench.parameters(**figures)


# the sweeps

@pytest.mark.parametrize("name", list(model_bench.SWEEPS))
def test_sweep_tones_are_close_enough_for_the_corners(name):
    step, base, lowest, highest, settle, stride = model_bench.SWEEPS[name]
    tones = model_bench.tones(base, lowest, highest)
    assert tones[0] == pytest.approx(lowest) and tones[-1] == pytest.approx(highest)
    assert np.allclose(tones / base, np.round(tones / base))
    fine = tones[tones >= 7 * base]
    assert np.all(fine[1:] / fine[:-1] <= model_bench.SPACING)
    assert round(1 / (base * step)) % stride == 0


def test_the_1mhz_tone_is_in_both_normal_sweeps():
    for name in ("band", "low"):
        assert 1e6 in model_bench.tones(*model_bench.SWEEPS[name][1:4])


def write_record(path, frequencies, gains, rows=2000, period=1e-6, offset=0.02, slope=3e3, tone=1e-3):
    time = 4e-6 + np.arange(rows) * period / rows
    angle = 2 * np.pi * np.outer(time, frequencies)
    source = (tone * np.sin(angle)).sum(axis=1)
    output = (tone * np.abs(gains) * np.sin(angle + np.angle(gains))).sum(axis=1) + offset + slope * (time - time[0])
    path.write_text("".join(f"{t:.15e} {a:.15e} {b:.15e}\n" for t, a, b in zip(time, source, output)))


def test_fit_returns_every_tones_gain(tmp_path):
    frequencies = np.array([1e6, 2e6, 5e6, 13e6, 40e6])
    gains = np.array([cmath.rect(8.0, -0.03), cmath.rect(7.9, -0.1), cmath.rect(7.5, -0.5), cmath.rect(5.0, -1.2),
                      cmath.rect(0.5, 2.8)])
    write_record(tmp_path / "band_0.txt", frequencies, gains)
    found = model_bench.fit_tones(tmp_path / "band_0.txt", frequencies, 2000)
    assert np.allclose(found, gains, rtol=1e-7, atol=0)


@pytest.mark.parametrize("damage", ["missing", "text", "nan", "short", "two columns", "time backwards", "no tone"])
def test_fit_refuses_a_garbled_record(tmp_path, damage):
    path = tmp_path / "band_0.txt"
    frequencies = np.array([1e6, 2e6])
    if damage != "missing":
        write_record(path, frequencies, np.array([2.0, 1.5]), tone=0.0 if damage == "no tone" else 1e-3)
        lines = path.read_text().splitlines()
        if damage == "text":
            lines[50] = lines[50].replace("e", "x", 1)
        elif damage == "nan":
            lines[50] = "nan nan nan"
        elif damage == "short":
            lines = lines[:-1]
        elif damage == "two columns":
            lines[50] = " ".join(lines[50].split()[:2])
        elif damage == "time backwards":
            lines[50], lines[60] = lines[60], lines[50]
        path.write_text("\n".join(lines) + "\n")
    with pytest.raises(BenchError):
        model_bench.fit_tones(path, frequencies, 2000)


def highpass_db(frequency, corner):
    ratio = frequency / corner
    return 20 * np.log10(ratio / np.sqrt(1 + ratio ** 2))


def lowpass_db(frequency, pole1, pole2):
    return 20 * np.log10(np.abs(1 / ((1 + 1j * frequency / pole1) * (1 + 1j * frequency / pole2))))


@pytest.mark.parametrize("corner", [8.6e3, 13.6e3, 24.3e3])
def test_rising_crossing_of_a_highpass_corner(corner):
    tones = model_bench.tones(*model_bench.SWEEPS["low"][1:4])
    found = model_bench.crossing(tones, highpass_db(tones, corner), -10 * math.log10(2), True)
    assert found == pytest.approx(corner, rel=3e-3)


@pytest.mark.parametrize("pole1, pole2", [(16e6, 300e6), (45e6, 160e6), (60e6, 60e6)])
def test_falling_crossing_of_a_two_pole_bandwidth(pole1, pole2):
    tones = model_bench.tones(*model_bench.SWEEPS["band"][1:4])
    exact = bisect(lambda f: lowpass_db(f, pole1, pole2) + 3, 1e6, 1e9)
    found = model_bench.crossing(tones, lowpass_db(tones, pole1, pole2), -3.0, False)
    assert found == pytest.approx(exact, rel=5e-3)


def test_crossing_takes_the_last_rise_and_the_first_fall():
    frequency = np.array([1.0, 1.1, 1.2, 1.3, 1.4, 1.5, 1.6])
    gain = np.array([-6.0, 0.0, -6.0, 0.0, -6.0, 0.0, -6.0])
    assert model_bench.crossing(frequency, gain, -3.0, True) == pytest.approx(math.sqrt(1.4 * 1.5))
    assert model_bench.crossing(frequency, gain, -3.0, False) == pytest.approx(math.sqrt(1.1 * 1.2))


def test_crossing_that_never_comes_or_falls_between_distant_tones_fails():
    tones = model_bench.tones(*model_bench.SWEEPS["band"][1:4])
    with pytest.raises(BenchError):
        model_bench.crossing(tones, lowpass_db(tones, 30e6, 200e6), -3.0, True)
    with pytest.raises(BenchError):
        model_bench.crossing(np.array([1e3, 2e3]), np.array([-6.0, 0.0]), -3.0, True)


def band_gains(sweeps, gains, corners, bandwidths, fast_corners, low_shift_db=0.0):
    result = {}
    for name, sweep in sweeps.items():
        corner = fast_corners if name == "fast" else corners
        s = 1j * sweep["tones"]
        result[name] = [gains[code] * (s / corner[code]) / (1 + s / corner[code]) / (1 + s / bandwidths[code])
                        * (10 ** (low_shift_db / 20) if name == "low" else 1) for code in model_bench.CODES]
    return result


def test_model_figures_of_known_responses():
    sweeps = {name: {"tones": model_bench.tones(*fields[1:4]), "step": fields[0]}
              for name, fields in model_bench.SWEEPS.items()}
    gains, corners, bandwidths = [1, 2, 4, 8], [8.6e3, 13e3, 14e3, 24e3], [45e6, 40e6, 32e6, 16e6]
    fast_corners = [1.3e6, 1.5e6, 1.6e6, 1.9e6]
    figures = model_bench.model_figures(band_gains(sweeps, gains, corners, bandwidths, fast_corners), sweeps)
    for code in model_bench.CODES:
        response = lambda f, corner: 20 * math.log10(abs(gains[code] * (1j * f / corner) / (1 + 1j * f / corner)
                                                         / (1 + 1j * f / bandwidths[code])))
        level = response(1e6, corners[code]) - 3
        assert figures["gain"][code] == pytest.approx(level + 3, abs=1e-9)
        assert figures["bandwidth"][code] == pytest.approx(
            bisect(lambda f: response(f, corners[code]) - level, 1e6, 1e9), rel=5e-3)
        assert figures["highpass"][code] == pytest.approx(
            bisect(lambda f: response(f, corners[code]) - level, 1e3, 1e6), rel=5e-3)
        assert figures["highpass_fast"][code] == pytest.approx(
            bisect(lambda f: response(f, fast_corners[code]) - level, 1e5, 5e6), rel=5e-3)
    with pytest.raises(BenchError, match="off its 1 MHz gain"):
        model_bench.model_figures(band_gains(sweeps, gains, corners, bandwidths, fast_corners, 0.02), sweeps)


# the model in icarus

PARAMETERS = {
    "C1A": 0.5e-12, "C1B": 0.5e-12, "C2": 1e-12, "C4": 2e-12, "CF": 0.5e-12, "CP": 0.0,
    "C_INPUT": 4e-12, "R_SOURCE": 0.0, "R_CONNECT": 0.0, "R_PARK": 0.0,
    "A0": 1e9, "F_UNITY": 1e15, "F_P2": 1e15,
    "RF": 1e12, "RF_BODY": 0.0, "RF_PIECES": 1, "C_TAP": 0.0, "RF_TAP": 0, "RFAST": 200e3, "OFFSET": 0.0,
    "CM_ERROR": 0.0,
}

# short sweeps for the tests: tones from 1 to 30 MHz, and one-tone sweeps that finish at once
SWEEPS = {
    "band": (50e-12, 1e6, 1e6, 30e6, 1.5e-6, 20),
    "low": (50e-12, 10e6, 10e6, 10e6, 0.0, 20),
    "fast": (50e-12, 10e6, 10e6, 10e6, 0.0, 20),
}


def run_model(folder, changes):
    if not shutil.which("iverilog"):
        pytest.fail("iverilog is needed for this test")
    values = dict(PARAMETERS, **changes)
    sweeps = model_bench.settings(values, SWEEPS)
    model_bench.write_inputs(folder, values, sweeps)
    return sweeps["band"]["tones"], model_bench.model_gains(folder, sweeps)["band"]


def connected(code):
    return [0.5e-12, 1e-12, 2e-12, 4e-12][code]


def test_model_returns_capacitor_ratios(tmp_path):
    tones, gains = run_model(tmp_path, {})
    for code in model_bench.CODES:
        assert 20 * np.log10(np.abs(gains[code])) == pytest.approx(20 * math.log10(connected(code) / 0.5e-12),
                                                                    abs=2e-3)
        assert np.degrees(np.angle(gains[code])) == pytest.approx(0.0, abs=0.05)


def closed_loop(frequency, code, parameters):
    """The channel's gain from the nodes of its half circuit with an ota of two poles."""
    s = 2j * math.pi * frequency
    p = parameters
    amplifier = p["A0"] / ((1 + s * p["A0"] / (2 * math.pi * p["F_UNITY"])) * (1 + s / (2 * math.pi * p["F_P2"])))
    linked = connected(code)
    units = [1, 2, 4, 8][code]
    parked = 4e-12 - linked
    # input, connected plates, parked plates and summing node; a zero resistance
    # is a conductance too large to matter
    source = 1 / max(p["R_SOURCE"], 1e-6)
    connect = units / max(p["R_CONNECT"], 1e-6)
    park = (8 - units) / max(p["R_PARK"], 1e-6) if units < 8 else 1.0
    matrix = np.array([
        [source + s * (p["C_INPUT"] - 4e-12) + s * linked + s * parked, -s * linked, -s * parked, 0],
        [-s * linked, s * linked + connect, 0, -connect],
        [-s * parked, 0, s * parked + park, 0],
        [0, -connect, 0, connect + s * p["CF"] * (1 + amplifier) + s * p["CP"]],
    ])
    nodes = np.linalg.solve(matrix, np.array([source, 0, 0, 0]))
    return amplifier * nodes[3]


FINITE = {"A0": 40.0, "F_UNITY": 80e6, "F_P2": 60e6, "CP": 0.5e-12}


@pytest.mark.parametrize("changes", [FINITE, dict(FINITE, R_SOURCE=2e3),
                                     dict(FINITE, R_SOURCE=2e3, R_CONNECT=6e3, R_PARK=12e3)])
def test_model_with_finite_gain_follows_the_closed_loop(tmp_path, changes):
    parameters = dict(PARAMETERS, **changes)
    tones, gains = run_model(tmp_path, changes)
    for code in model_bench.CODES:
        expected = np.array([closed_loop(f, code, parameters) for f in tones])
        assert 20 * np.log10(np.abs(gains[code] / expected)) == pytest.approx(0.0, abs=0.02)
        assert np.degrees(np.angle(gains[code] / expected)) == pytest.approx(0.0, abs=0.3)


def test_closed_loop_formula_tells_a0_and_sign_apart():
    # what the test above must catch: a factor of 2 in A0, and an inverted output
    parameters = dict(PARAMETERS, **FINITE)
    halved = dict(parameters, A0=20.0)
    for code in range(4):
        right = closed_loop(1e6, code, parameters)
        assert abs(20 * math.log10(abs(right / closed_loop(1e6, code, halved)))) > 0.2
        assert abs(math.degrees(cmath.phase(right / -right))) > 90


def ladder_gain(frequency, code, parameters):
    """The ideal channel with rf as its ladder of pieces and its tap, from the ladder's nodes.

    The summing node is a virtual ground, so the output drives the ladder's far
    end and the tap capacitor, and the current of the first piece flows into Cf.
    """
    s = 2j * math.pi * frequency
    p = parameters
    pieces = p["RF_PIECES"]
    conductance = pieces / p["RF"]
    inner = pieces - 1
    matrix = np.zeros((inner, inner), complex)
    for k in range(inner):
        matrix[k, k] = 2 * conductance + s * p["RF_BODY"] / pieces
        if k > 0:
            matrix[k, k - 1] = -conductance
        if k < inner - 1:
            matrix[k, k + 1] = -conductance
    drive = np.zeros(inner, complex)
    drive[-1] = conductance
    if p["C_TAP"]:
        matrix[p["RF_TAP"] - 1, p["RF_TAP"] - 1] += s * p["C_TAP"]
        drive[p["RF_TAP"] - 1] += s * p["C_TAP"]
    nodes = np.linalg.solve(matrix, drive)
    transfer = nodes[0] * conductance
    return connected(code) / p["CF"] / (1 + transfer / (s * p["CF"]))


BODY = {"RF": 0.2e6, "RF_BODY": 0.6e-12, "RF_PIECES": 8}
TAPPED = dict(BODY, C_TAP=0.13e-12, RF_TAP=2)


@pytest.mark.parametrize("changes", [BODY, TAPPED])
def test_model_with_rf_body_and_tap_follows_the_half_circuit(tmp_path, changes):
    parameters = dict(PARAMETERS, **changes)
    tones, gains = run_model(tmp_path, changes)
    for code in model_bench.CODES:
        expected = np.array([ladder_gain(f, code, parameters) for f in tones])
        assert 20 * np.log10(np.abs(gains[code] / expected)) == pytest.approx(0.0, abs=0.02)
        assert np.degrees(np.angle(gains[code] / expected)) == pytest.approx(0.0, abs=0.3)
    # the body makes the peak that a plain resistor lacks
    assert 20 * math.log10(abs(ladder_gain(6e6, 0, dict(PARAMETERS, **BODY)))) > 0.5


def test_tap_moves_the_half_circuit_more_than_the_tolerance():
    # what the test above must catch: the tap left out, doubled, or a node off
    parameters = dict(PARAMETERS, **TAPPED)
    right = [ladder_gain(f, 0, parameters) for f in (1.2e6, 2.5e6, 6e6)]
    for change in ({"C_TAP": 0.0}, {"C_TAP": 0.26e-12}, {"RF_TAP": 3}):
        wrong = [ladder_gain(f, 0, dict(parameters, **change)) for f in (1.2e6, 2.5e6, 6e6)]
        assert max(max(abs(20 * math.log10(abs(a / b))) for a, b in zip(right, wrong)) / 0.02,
                   max(abs(math.degrees(cmath.phase(a / b))) for a, b in zip(right, wrong)) / 0.3) > 3


@pytest.mark.parametrize("changes", [dict(TAPPED, RF_TAP=8), dict(TAPPED, RF_TAP=0), dict(TAPPED, RF_BODY=0.0),
                                     dict(TAPPED, C_TAP=-0.1e-12)])
def test_model_refuses_a_tap_off_the_ladder(tmp_path, changes):
    with pytest.raises(BenchError):
        run_model(tmp_path, changes)


def test_model_refuses_a_missing_stimulus(tmp_path):
    if not shutil.which("iverilog"):
        pytest.fail("iverilog is needed for this test")
    sweeps = model_bench.settings(PARAMETERS, SWEEPS)
    model_bench.write_inputs(tmp_path, PARAMETERS, sweeps)
    (tmp_path / "fast.txt").unlink()
    with pytest.raises(BenchError, match="vvp"):
        model_bench.model_gains(tmp_path, sweeps)


# the whole bench

def test_failed_simulation_prints_no_error_figure(tmp_path):
    if not (KIT_MODELS / "cornerMOSlv.lib").is_file():
        pytest.fail(f"the kit's models are needed for this test: {KIT_MODELS}")
    header = tmp_path / "header.spice"
    header.write_text(f".lib {KIT_MODELS / 'cornerMOSlv.lib'} mos_tt\n.temp 27\n.param vdd=1.2\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt vga_ota vdd vss inp inn outp outn cmfb pbias pd\nxbroken outp inp vss no_such_cell\n"
                       ".ends\n")
    environment = dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist),
                       SIGNOFF_DIR=str(tmp_path / "run"))
    result = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=300)
    assert result.returncode != 0
    assert "model_error_db" not in result.stdout
    assert "error_pct" not in result.stdout
    assert "ota" in result.stderr
